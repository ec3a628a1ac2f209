.subckt navband_lo_buffer vcc gnd lo_p lo_n vb_lo vb_quad lo_enable lo_q_p lo_q_n

* input coupling and 100 ohm termination
xcin_p lo_p in_p cap_cmim w=50e-6 l=50e-6 ; 3.8 pf, 9 ohm at 4.75 ghz
xcin_n lo_n in_n cap_cmim w=50e-6 l=50e-6 ; 3.8 pf, 9 ohm at 4.75 ghz
xrterm_p in_p vb_lo gnd rppd w=20e-6 l=3.5e-6 b=0 ; 49 ohm
xrterm_n in_n vb_lo gnd rppd w=20e-6 l=3.5e-6 b=0 ; 49 ohm

* limiting pair
xqpair_p collector_n in_p tail gnd npn13G2 Nx=1 ; 1 ma, near peak ft
xqpair_n collector_p in_n tail gnd npn13G2 Nx=1 ; 1 ma, near peak ft
xrload_p vcc collector_p gnd rsil w=4e-6 l=82e-6 b=0 ; 145 ohm, centres lo amplitude
xrload_n vcc collector_n gnd rsil w=4e-6 l=82e-6 b=0 ; 145 ohm, centres lo amplitude
xrtail tail tail_switch gnd rsil w=2e-6 l=298e-6 b=0 ; 1.04 kohm, 2 ma
xmtail tail_switch lo_enable gnd gnd sg13_hv_nmos w=80e-6 l=0.45e-6 ng=8 ad=13.6e-12 as=17e-12 pd=85.4e-6 ps=106.8e-6 ; opens the tail without iref, ron about 2% of the tail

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
.ends navband_lo_buffer
