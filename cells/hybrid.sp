* Quadrature hybrid
.include models/coils.sp

.subckt hybrid rfin outi outq gnd

* Coupled windings
* Take I from the coupled port and Q from the through port, so that I leads Q
* by 90 degrees. The through port lags the coupled port in this hybrid.
xwinding rfin outq outi isolated xfmr lp=112p ls=112p k=0.67   $ 3 dB split at 80 GHz into the buffer loads and the widened trim banks

* Coupling caps
xcouple_in rfin outi cap_cmim w=3.27u l=3.27u   $ 16 fF, sets the I to Q phase with the cascode buffer load
xcouple_out outq isolated cap_cmim w=6u l=6u   $ 55 fF, sets the I to Q amplitude

* Shunt caps
* Leave outi and outq without a shunt cap. The buffer input and a mid-code
* varactor bank already exceed the port capacitance the hybrid needs there,
* and the ends were sized with those loads in place.
xshunt_in rfin gnd cap_cmim w=3.2u l=3.2u   $ 16 fF, input match, keeps s11 under -17 dB at fast_cold in the whole shifter
xshunt_isolated isolated gnd cap_cmim w=3.05u l=3.05u   $ 14.5 fF, isolated port match, centres I to Q amplitude over the corners

* Isolated port termination
* Use rppd, not rsil, so that the termination barely moves with temperature.
xterminate isolated gnd gnd rppd w=10u l=1.65u   $ 50 ohm, wide so that width error stays small

* Output DC ties
* Tie both outputs to ground, so each sits at 0 V even with an AC-coupled
* source. The tie on outi is a twin that keeps the two loads equal.
xtie_q outq gnd gnd rppd w=0.5u l=10u   $ 5 kohm, negligible at RF
xtie_i outi gnd gnd rppd w=0.5u l=10u   $ 5 kohm, matches the Q tie

* Wire loads
cw_rfin rfin gnd 2f
cw_outi outi gnd 2f
cw_outq outq gnd 2f
cw_isolated isolated gnd 2f

.ends hybrid
