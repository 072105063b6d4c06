* Gibrot function bench, transient part

* Newton from the zero start never converges on this circuit, so go
* straight to gmin stepping.
.options noopiter

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vload vcc 0 {vdd}
ireference vdd iref dc 100u

* quiet port behind the LNA's blocking capacitor
vsource source 0 dc 0
cblock port rfin 10p

xbench source port rfin outp outn vdd vddd vcc iref
+ l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2 harness

* command sequence, written by the bench into stimulus.txt
astimulus [clk rst_n phase3 phase2 phase1 phase0 strobe load sdi] stimulus
.model stimulus d_source(input_file="stimulus.txt")

* decoder in Icarus, compiled by the bench into decoder.vvp
* The bench also adds vmarks (marks.sp), a source that steps at each rising
* clock edge of the commands and drives only a resistor. Its breakpoints give
* a short analog step just ahead of every decoder output change. A bridge
* output that changed right after a long step stopped the run with
* "timestep too small".
adecoder [clk rst_n phase3 phase2 phase1 phase0 strobe load sdi]
+ [d_ic4 d_ic3 d_ic2 d_ic1 d_ic0 d_qc4 d_qc3 d_qc2 d_qc1 d_qc0 d_ineg d_qneg d_vi2 d_vi1 d_vi0 d_vq2 d_vq1 d_vq0] decoder
.model decoder d_cosim(simulation="ivlng" sim_args=["decoder.vvp"] delay={output_delay})

* decoder outputs into the buffers, with the edges of a flip-flop
* The bridge's default edges are 1 ns long.
abridge [d_ic0 d_ic1 d_ic2 d_ic3 d_ic4 d_qc0 d_qc1 d_qc2 d_qc3 d_qc4 d_ineg d_qneg d_vi0 d_vi1 d_vi2 d_vq0 d_vq1 d_vq2]
+ [l_ic0 l_ic1 l_ic2 l_ic3 l_ic4 l_qc0 l_qc1 l_qc2 l_qc3 l_qc4 l_ineg l_qneg l_vi0 l_vi1 l_vi2 l_vq0 l_vq1 l_vq2] flip_flop
.model flip_flop dac_bridge(out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n)
