* Gibrot mixer transconductor load
.subckt mixer_gm inp inn vcm vcc gnd

* input pair
xgm_p gm_col_p inp gm_emit_p gnd npn13G2 Nx=4       $ 3 mA, as the downstream mixer
xgm_n gm_col_n inn gm_emit_n gnd npn13G2 Nx=4
xdegen_p gm_emit_p gnd gnd rsil w=4u l=10.2u        $ 20 ohm
xdegen_n gm_emit_n gnd gnd rsil w=4u l=10.2u

* cascodes
xcascode_p out_p cascode_base gm_col_p gnd npn13G2 Nx=4
xcascode_n out_n cascode_base gm_col_n gnd npn13G2 Nx=4

* switching quad stand-in
xload_p vcc out_p gnd rsil w=4u l=27.3u             $ 50 ohm
xload_n vcc out_n gnd rsil w=4u l=27.3u

* input bias replica
xbias_feed vcc vcm gnd rppd w=2u l=8.4u             $ 1.1 kohm, sets 0.75 mA
xbias_replica vcm vcm bias_emit gnd npn13G2 Nx=1    $ quarter of an input device
xbias_degen bias_emit gnd gnd rsil w=1u l=10.2u     $ 80 ohm, four times the degeneration
xbias_decap vcm gnd cap_cmim w=30u l=30u

* cascode bias
xcascode_top vcc cascode_base gnd rppd w=1u l=3.6u       $ 1 kohm
xcascode_bottom cascode_base gnd gnd rppd w=1u l=66u     $ 17 kohm, base near 1.69 V
xcascode_decap cascode_base gnd cap_cmim w=20u l=20u
.ends mixer_gm
