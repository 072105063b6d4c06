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
vl_ic0 l_ic0 0 dc 0
vl_ic1 l_ic1 0 dc 0
vl_ic2 l_ic2 0 dc 0
vl_ic3 l_ic3 0 dc 0
vl_ic4 l_ic4 0 dc 0
vl_qc0 l_qc0 0 dc 0
vl_qc1 l_qc1 0 dc 0
vl_qc2 l_qc2 0 dc 0
vl_qc3 l_qc3 0 dc 0
vl_qc4 l_qc4 0 dc 0
vl_ineg l_ineg 0 dc 0
vl_qneg l_qneg 0 dc 0
vl_vi0 l_vi0 0 dc 0
vl_vi1 l_vi1 0 dc 0
vl_vi2 l_vi2 0 dc 0
vl_vq0 l_vq0 0 dc 0
vl_vq1 l_vq1 0 dc 0
vl_vq2 l_vq2 0 dc 0
