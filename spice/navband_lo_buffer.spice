.subckt navband_lo_buffer vcc gnd lo_p lo_n vb_lo vb_quad lo_enable lo_q_p lo_q_n

* input coupling and 100 ohm termination
xcin_p lo_p in_p cap_cmim w=50e-6 l=50e-6 ; 3.8 pf, 9 ohm at 4.75 ghz
xcin_n lo_n in_n cap_cmim w=50e-6 l=50e-6 ; 3.8 pf, 9 ohm at 4.75 ghz
xrterm_p in_p vb_lo gnd rppd w=20e-6 l=3.5e-6 b=0 ; 49 ohm
xrterm_n in_n vb_lo gnd rppd w=20e-6 l=3.5e-6 b=0 ; 49 ohm

* preamplifier, so the output pair is switched hard from -8 dBm up
xqpre_p pre_n in_p pre_tail gnd npn13G2 Nx=1 ; 0.5 ma each
xqpre_n pre_p in_n pre_tail gnd npn13G2 Nx=1 ; 0.5 ma each
xrpre_p pre_top pre_p gnd rsil w=2e-6 l=85e-6 b=0 ; 300 ohm, 0.3 v swing, pole near 10 ghz
xrpre_n pre_top pre_n gnd rsil w=2e-6 l=85e-6 b=0 ; 300 ohm, 0.3 v swing, pole near 10 ghz
xrpre_common vcc pre_top gnd rsil w=2e-6 l=42.5e-6 b=0 ; 150 ohm takes 0.15 V off the preamplifier, which reached 1.48 V while vb_lo lagged a 20 ns supply edge
xrpre_tail pre_tail tail_switch gnd rsil w=1e-6 l=307e-6 b=0 ; 2.15 kohm, 1 ma

* limiting pair
xqpair_p collector_n pre_p tail gnd npn13G2 Nx=1 ; 1 ma, near peak ft
xqpair_n collector_p pre_n tail gnd npn13G2 Nx=1 ; 1 ma, near peak ft
xrload_p vcc collector_p gnd rsil w=4e-6 l=82e-6 b=0 ; 145 ohm, centres lo amplitude
xrload_n vcc collector_n gnd rsil w=4e-6 l=82e-6 b=0 ; 145 ohm, centres lo amplitude
xrtail tail tail_switch gnd rsil w=2e-6 l=331e-6 b=0 ; 1.16 kohm, 1.8 ma, 0.3 v at the quad
xmtail tail_switch lo_enable gnd gnd sg13_hv_nmos w=80e-6 l=0.45e-6 ng=8 ad=13.6e-12 as=17e-12 pd=85.4e-6 ps=106.8e-6 ; opens both tails without iref, ron about 3% of the tail

* coupling to the quad bases
xcout_p collector_p lo_q_p cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pf
xcout_n collector_n lo_q_n cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pf
xrquad_p vb_quad lo_q_p gnd rppd w=1e-6 l=19e-6 b=0 ; 5 kohm, light load
xrquad_n vb_quad lo_q_n gnd rppd w=1e-6 l=19e-6 b=0 ; 5 kohm, light load

* estimated wire loads
cw_in_p in_p gnd 10f
cw_in_n in_n gnd 10f
cw_collector_p collector_p gnd 10f
cw_collector_n collector_n gnd 10f
cw_lo_q_p lo_q_p gnd 15f
cw_lo_q_n lo_q_n gnd 15f
cw_tail tail gnd 5f
cw_pre_p pre_p gnd 10f
cw_pre_n pre_n gnd 10f
cw_pre_tail pre_tail gnd 5f
.ends navband_lo_buffer
