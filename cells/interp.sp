* Gibrot vector interpolator
.subckt interp ip in qp qn outp outn sia sib sqa sqb vb vdd gnd

* I pair
xi_pos i_col_p ip gnd gnd npn13G2 Nx=2   $ 2 mA at the vb_int replica density
xi_neg i_col_n in gnd gnd npn13G2 Nx=2

* I sign quad
xi_ap outp sia i_col_p gnd npn13G2 Nx=2   $ same density as the pair
xi_an outn sia i_col_n gnd npn13G2 Nx=2
xi_bp outn sib i_col_p gnd npn13G2 Nx=2
xi_bn outp sib i_col_n gnd npn13G2 Nx=2

* Q pair
xq_pos q_col_p qp gnd gnd npn13G2 Nx=2
xq_neg q_col_n qn gnd gnd npn13G2 Nx=2

* Q sign quad
xq_ap outp sqa q_col_p gnd npn13G2 Nx=2
xq_an outn sqa q_col_n gnd npn13G2 Nx=2
xq_bp outn sqb q_col_p gnd npn13G2 Nx=2
xq_bn outp sqb q_col_n gnd npn13G2 Nx=2

* quad base pull-ups
xpull_sia vdd sia gnd rppd w=1u l=13.35u   $ 3.5 kohm, 0.35 V at 100 uA
xpull_sib vdd sib gnd rppd w=1u l=13.35u
xpull_sqa vdd sqa gnd rppd w=1u l=13.35u
xpull_sqb vdd sqb gnd rppd w=1u l=13.35u

* quad base bypass
xbypass_sia sia gnd cap_cmim w=16u l=16u   $ 0.38 pF, 5 ohm at 80 GHz, 1.3 ns with the pull-up
xbypass_sib sib gnd cap_cmim w=16u l=16u
xbypass_sqa sqa gnd cap_cmim w=16u l=16u
xbypass_sqb sqb gnd cap_cmim w=16u l=16u

* centre-tap decoupling
xdecap_vb vb gnd cap_cmim w=36u l=36u   $ 1.9 pF, 1 ohm at 80 GHz

* wire loads
cw_outp outp gnd 4f
cw_outn outn gnd 4f
cw_i_col_p i_col_p gnd 2f
cw_i_col_n i_col_n gnd 2f
cw_q_col_p q_col_p gnd 2f
cw_q_col_n q_col_n gnd 2f
.ends interp
