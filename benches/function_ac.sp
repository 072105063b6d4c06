* Gibrot function bench, AC part

* Newton from the zero start never converges on this circuit, so go
* straight to gmin stepping.
.options noopiter

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vload vcc 0 {vdd}
ireference vdd iref dc 100u

* port behind the LNA's blocking capacitor
vsource source 0 dc 0 ac 1
cblock port rfin 10p

xbench source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 harness

* buffer inputs, set by the bench to the levels the transient left
xlogic l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 logic_levels
