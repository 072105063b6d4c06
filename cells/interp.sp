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

* collector damping
xdamp outp outn gnd rppd w=4u l=1.25u   $ 100 ohm at the quad collectors, 1.54 V peak at -15 dBm, 1.98 V and fast_cold

* quad base pull-ups
xpull_sia vdd sia gnd rppd w=1u l=13.35u   $ 3.5 kohm, 0.35 V at 100 uA
xpull_sib vdd sib gnd rppd w=1u l=13.35u
xpull_sqa vdd sqa gnd rppd w=1u l=13.35u
xpull_sqb vdd sqb gnd rppd w=1u l=13.35u

* quad base bypass, one cap over each device of a side
xbypass_sia_p sia gnd cap_cmim w=11.3u l=11.3u   $ 190 fF over each device, 5 ohm a side at 80 GHz
xbypass_sia_n sia gnd cap_cmim w=11.3u l=11.3u
xbypass_sib_p sib gnd cap_cmim w=11.3u l=11.3u
xbypass_sib_n sib gnd cap_cmim w=11.3u l=11.3u
xbypass_sqa_p sqa gnd cap_cmim w=11.3u l=11.3u
xbypass_sqa_n sqa gnd cap_cmim w=11.3u l=11.3u
xbypass_sqb_p sqb gnd cap_cmim w=11.3u l=11.3u
xbypass_sqb_n sqb gnd cap_cmim w=11.3u l=11.3u

* centre-tap decoupling, one strip along each outer edge
xdecap_vb_i vb gnd cap_cmim w=52.9u l=10u   $ 0.8 pF each, 1.6 pF together, 1.2 ohm at 80 GHz
xdecap_vb_q vb gnd cap_cmim w=52.9u l=10u

.ends interp
