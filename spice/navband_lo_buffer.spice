.subckt navband_lo_buffer vcc gnd lo_p lo_n vb_lo vb_quad lo_enable lo_q_p lo_q_n

* input coupling and 100 ohm termination
xcin_p lo_p in_p cap_cmim w=50e-6 l=50e-6 ; 3.8 pF, 9 ohm at 4.75 GHz
xcin_n lo_n in_n cap_cmim w=50e-6 l=50e-6 ; 3.8 pF, 9 ohm at 4.75 GHz
xrterm_p in_p vb_lo gnd rppd w=20e-6 l=3.5e-6 b=0 ; 49 ohm
xrterm_n in_n vb_lo gnd rppd w=20e-6 l=3.5e-6 b=0 ; 49 ohm

* preamplifier, so the output pair is switched hard from -8 dBm up
xqpre_p pre_n in_p pre_tail gnd npn13G2 Nx=1 ; 0.5 mA each
xqpre_n pre_p in_n pre_tail gnd npn13G2 Nx=1 ; 0.5 mA each
xrpre_p1 pre_top pre_p_fold gnd rsil w=2e-6 l=41.85e-6 b=0 ; with xrpre_p2 300 ohm, 0.3 V swing, two segments interdigitated with xrpre_n
xrpre_p2 pre_p_fold pre_p gnd rsil w=2e-6 l=41.85e-6 b=0 ; second half of xrpre_p1, 0.65 um shorter than half of 85 um for the extra heads
xrpre_n1 pre_top pre_n_fold gnd rsil w=2e-6 l=41.85e-6 b=0 ; matched to xrpre_p1
xrpre_n2 pre_n_fold pre_n gnd rsil w=2e-6 l=41.85e-6 b=0 ; matched to xrpre_p2
xrpre_common vcc pre_top gnd rsil w=2e-6 l=42.5e-6 b=0 ; 150 ohm takes 0.15 V off the preamplifier, which reached 1.48 V while vb_lo lagged a 20 ns supply edge
xrpre_tail1 pre_tail pre_tail_1 gnd rsil w=2e-6 l=45.67e-6 b=0 ; 2.12 kohm in 13 segments, 1 mA at tt; 2 um wide because its heads carry 1.57 mA at ff and -40 C
xrpre_tail2 pre_tail_1 pre_tail_2 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail3 pre_tail_2 pre_tail_3 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail4 pre_tail_3 pre_tail_4 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail5 pre_tail_4 pre_tail_5 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail6 pre_tail_5 pre_tail_6 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail7 pre_tail_6 pre_tail_7 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail8 pre_tail_7 pre_tail_8 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail9 pre_tail_8 pre_tail_9 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail10 pre_tail_9 pre_tail_10 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail11 pre_tail_10 pre_tail_11 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail12 pre_tail_11 pre_tail_12 gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1
xrpre_tail13 pre_tail_12 tail_switch gnd rsil w=2e-6 l=45.67e-6 b=0 ; segment of xrpre_tail1

* limiting pair
xqpair_p collector_n pre_p tail gnd npn13G2 Nx=2 ; 3.1 mA tail at tt and up to 4.3 mA, Nx=2 keeps the switched side near peak ft
xqpair_n collector_p pre_n tail gnd npn13G2 Nx=2 ; 3.1 mA tail at tt and up to 4.3 mA, Nx=2 keeps the switched side near peak ft
xrload_p vcc collector_p gnd rsil w=4e-6 l=49e-6 b=0 ; 88 ohm, low so that route capacitance on the collectors costs little swing
xrload_n vcc collector_n gnd rsil w=4e-6 l=49e-6 b=0 ; 88 ohm, low so that route capacitance on the collectors costs little swing

* tail current from the vbe of xqref across xrref and xrref_sil
* the tail does not follow vcc, so the swing holds from 3.0 to 3.6 V. The rsil share of the
* vbe resistor tracks the rsil loads over process and sets the temperature trend of the swing.
xrdrop1 tail drop_1 gnd rsil w=6e-6 l=47.775e-6 b=0 ; with xrdrop2 and xrdrop3 170 ohm takes 0.53 V off xqsource, which read 1.79 V without it at 3.6 V and 105 C; 6 um wide for 14 head cuts at 4.27 mA
xrdrop2 drop_1 drop_2 gnd rsil w=6e-6 l=47.775e-6 b=0 ; segment of xrdrop1
xrdrop3 drop_2 source gnd rsil w=6e-6 l=47.775e-6 b=0 ; segment of xrdrop1
xqsource source ref_base ref_emitter gnd npn13G2 Nx=2 ; 2.2 to 4.3 mA, Nx=2 for a low current density
xrref ref_emitter ref_mid gnd rppd w=6e-6 l=2.455e-6 b=0 ; 118 ohm, temperature-flat part
xrref_sil1 ref_mid ref_sil_1 gnd rsil w=6e-6 l=29.145e-6 b=0 ; with the three below 142 ohm, 55 % rsil holds the swing flat from -40 to 105 C; 6 um wide, as xrdrop1, for the tail current
xrref_sil2 ref_sil_1 ref_sil_2 gnd rsil w=6e-6 l=29.145e-6 b=0 ; segment of xrref_sil1
xrref_sil3 ref_sil_2 ref_sil_3 gnd rsil w=6e-6 l=29.145e-6 b=0 ; segment of xrref_sil1
xrref_sil4 ref_sil_3 tail_switch gnd rsil w=6e-6 l=29.145e-6 b=0 ; segment of xrref_sil1
xqref ref_collector ref_emitter tail_switch gnd npn13G2 Nx=1 ; 0.13 to 0.3 mA from xrref_top
xrref_top vcc ref_base gnd rppd w=1e-6 l=27e-6 b=0 ; 7 kohm, so the tail current moves with vcc only through the log of this one
xqclamp ref_base ref_base ref_collector gnd npn13G2 Nx=1 ; diode holds xqref near one vbe, since wired to ref_base it carries two (1.86 V at -40 C)
xmtail tail_switch lo_enable gnd gnd sg13_hv_nmos w=80e-6 l=0.45e-6 ng=8 ad=13.6e-12 as=17e-12 pd=85.4e-6 ps=106.8e-6 ; the top level ties its gate to vcc_on, so it is on whenever the buffer has supply; its drop is common to xqref and xrref_sil

* coupling to the quad bases, bottom plates on the collectors
xcout_p lo_q_p collector_p cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pF, since 1 pF coupled twice the charge of a supply edge into vb_quad and took the input stage to 1.53 V
xcout_n lo_q_n collector_n cap_cmim w=18.3e-6 l=18.3e-6 ; 0.5 pF, since 1 pF coupled twice the charge of a supply edge into vb_quad and took the input stage to 1.53 V
xrquad_p vb_quad lo_q_p gnd rppd w=1e-6 l=19e-6 b=0 ; 5 kohm, light load
xrquad_n vb_quad lo_q_n gnd rppd w=1e-6 l=19e-6 b=0 ; 5 kohm, light load

.ends navband_lo_buffer
