* Quadrature hybrid
.include models/coils.sp

.subckt hybrid rfin outi outq gnd

* coupled coils
* The primary runs rfin to outq and the secondary runs outi to the isolated
* port, so outi takes the coupled wave and leads outq by 90 degrees.
xcoils rfin outq outi iso xfmr lp=131p ls=131p k=0.624

* coupling capacitors between the windings
xnear rfin outi cap_cmim w=3.78u l=3.78u   $ 22 fF
xfar outq iso cap_cmim w=4.92u l=4.92u   $ 37.1 fF

* port shunts
* The outputs get none. The buffer input and the trim bank already carry more
* than the coupler needs there.
xshunt_rfin rfin gnd cap_cmim w=3.03u l=3.03u   $ 14.2 fF
xshunt_iso iso gnd cap_cmim w=4.88u l=4.88u   $ 36.5 fF

* isolated port termination
* Use rppd here and not rsil, whose temperature coefficient would move the I/Q
* balance between corners.
xterm iso gnd gnd rppd w=10u l=1.65u b=0   $ 50 ohm

* DC return for outq
* outq reaches rfin through the primary and would float when rfin is AC-coupled.
xreturn outq gnd gnd rppd w=0.5u l=18u b=0   $ 9.6 kohm

cw_rfin rfin gnd 2f
cw_outi outi gnd 2f
cw_outq outq gnd 2f
cw_iso iso gnd 2f
.ends hybrid
