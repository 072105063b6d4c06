* Gibrot bit driver
.subckt bitdrv d vddd ntail ona onb gnd

* invert data
xinvert_p data_bar d vddd vddd sg13_lv_pmos w=1u l=0.13u     $ drives one steering gate
xinvert_n data_bar d gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* steering pair
* d high turns on the onb side, so ona stays at vdd.
xsteer_b onb d tail gnd sg13_hv_nmos w=40u l=0.45u          $ low VGS keeps 0.2 V tail at vddd 1.08 V
xsteer_a ona data_bar tail gnd sg13_hv_nmos w=40u l=0.45u

* tail sink
xsink tail ntail gnd gnd sg13_hv_nmos w=80u l=1u            $ copy of the bias reference device
.ends bitdrv
