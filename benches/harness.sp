* Gibrot bench harness

* The deck drives source, joins port to rfin (directly or through the LNA's
* blocking capacitor) and drives the buffer inputs l_* at 0 V or vddd.
.subckt harness source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2

* 50 ohm port
rsource source port 50

* shifter and mixer transconductor
xdut rfin outp outn outct vdd vddd iref 0
+ ic0 ic1 ic2 ic3 ic4 qc0 qc1 qc2 qc3 qc4 ineg qneg vi0 vi1 vi2 vq0 vq1 vq2 shifter
xload outp outn outct vcc 0 mixer_gm

* logic inputs from kit buffers at vddd
xl_ic0 ic0 l_ic0 vddd 0 sg13g2_buf_1
xl_ic1 ic1 l_ic1 vddd 0 sg13g2_buf_1
xl_ic2 ic2 l_ic2 vddd 0 sg13g2_buf_1
xl_ic3 ic3 l_ic3 vddd 0 sg13g2_buf_1
xl_ic4 ic4 l_ic4 vddd 0 sg13g2_buf_1
xl_qc0 qc0 l_qc0 vddd 0 sg13g2_buf_1
xl_qc1 qc1 l_qc1 vddd 0 sg13g2_buf_1
xl_qc2 qc2 l_qc2 vddd 0 sg13g2_buf_1
xl_qc3 qc3 l_qc3 vddd 0 sg13g2_buf_1
xl_qc4 qc4 l_qc4 vddd 0 sg13g2_buf_1
xl_ineg ineg l_ineg vddd 0 sg13g2_buf_1
xl_qneg qneg l_qneg vddd 0 sg13g2_buf_1
xl_vi0 vi0 l_vi0 vddd 0 sg13g2_buf_1
xl_vi1 vi1 l_vi1 vddd 0 sg13g2_buf_1
xl_vi2 vi2 l_vi2 vddd 0 sg13g2_buf_1
xl_vq0 vq0 l_vq0 vddd 0 sg13g2_buf_1
xl_vq1 vq1 l_vq1 vddd 0 sg13g2_buf_1
xl_vq2 vq2 l_vq2 vddd 0 sg13g2_buf_1

.ends harness

* harness for decks whose logic inputs stay put
* The bit drivers' gates draw no DC current, so static levels behind a driver's
* output resistance are what the kit buffers give, at a third of the solver's
* work, which their PSP devices take.
.subckt harness_static source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2

* 50 ohm port
rsource source port 50

* shifter and mixer transconductor
xdut rfin outp outn outct vdd vddd iref 0
+ ic0 ic1 ic2 ic3 ic4 qc0 qc1 qc2 qc3 qc4 ineg qneg vi0 vi1 vi2 vq0 vq1 vq2 shifter
xload outp outn outct vcc 0 mixer_gm

* logic inputs through a driver's output resistance
rl_ic0 l_ic0 ic0 1k
rl_ic1 l_ic1 ic1 1k
rl_ic2 l_ic2 ic2 1k
rl_ic3 l_ic3 ic3 1k
rl_ic4 l_ic4 ic4 1k
rl_qc0 l_qc0 qc0 1k
rl_qc1 l_qc1 qc1 1k
rl_qc2 l_qc2 qc2 1k
rl_qc3 l_qc3 qc3 1k
rl_qc4 l_qc4 qc4 1k
rl_ineg l_ineg ineg 1k
rl_qneg l_qneg qneg 1k
rl_vi0 l_vi0 vi0 1k
rl_vi1 l_vi1 vi1 1k
rl_vi2 l_vi2 vi2 1k
rl_vq0 l_vq0 vq0 1k
rl_vq1 l_vq1 vq1 1k
rl_vq2 l_vq2 vq2 1k

.ends harness_static

* buffer inputs for the decks that set a row from the control section
* benches/state.ctl alters these sources.
.subckt logic_levels l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2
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
.ends logic_levels
