.subckt navband_bias vcc gnd iref lowgain vb_cb vb_quad vb_lo vcc_on standby absent

* standby: iref absent is standby. One decision, a sense of the current at the iref pin, opens a
* pmos header between vcc and vcc_on, the supply of the bias core, the LO buffer, the quad and the
* IF buffer, so in standby every one of them is unpowered and the mixer is never half on. The sense
* and the decision run from vcc, take their only bias from iref itself and draw no current in
* standby.

* header
xm_header vcc_on standby vcc vcc sg13_hv_pmos w=2000e-6 l=0.45e-6 ng=100 ad=380e-12 as=386e-12 pd=2038e-6 ps=2078.6e-6 ; 3.2 ohm at tt, 3.8 ohm at slow_cold and 2.9 ohm at fast_hot with the gate at gnd, 27 to 34 mV at 9 mA

* reference input: iref flows through an nmos diode into the npn reference diode, so the iref pin
* sits one vgs above the reference and can bias the sense cascode without any supply current
xm_ref_diode iref iref ref_b gnd sg13_hv_nmos w=40e-6 l=0.5e-6 ng=4 ad=6.8e-12 as=8.5e-12 pd=47e-6 ps=58e-6 ; about 1.0 V at 200 uA, so the iref pin sits at 1.8 to 2.2 V, and 0 V without iref

* sense: a half-scale copy of the reference diode pulls sense_x down from vcc
xr_sense_base ref_b sense_b gnd rppd w=1e-6 l=3.4e-6 b=0 ; 1 kohm base stopper: without it a 10 ns iref step from standby stopped ngspice (timestep too small) at fast_hot
xq_sense sense_c sense_b sense_e gnd npn13G2 Nx=1 ; half of xq_ref, 100 uA with iref
xr_sense sense_e gnd gnd rppd w=2e-6 l=14.8e-6 b=0 ; 2 kohm, twice xr_ref, so the copy is linear
xm_sense_cascode sense_x iref sense_c gnd sg13_hv_nmos w=20e-6 l=0.5e-6 ng=2 ad=3.8e-12 as=6.8e-12 pd=21.6e-6 ps=43.2e-6 ; gate on the iref pin: holds xq_sense at one vbe, and is off without iref
xr_sense_hold_1 sense_c sense_hold_1 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; 2 Mohm holds xq_sense's collector at gnd in standby; 16 segments of 44.905 um keep the 720 um total with the extra heads
xr_sense_hold_2 sense_hold_1 sense_hold_2 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 2 of 16
xr_sense_hold_3 sense_hold_2 sense_hold_3 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 3 of 16
xr_sense_hold_4 sense_hold_3 sense_hold_4 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 4 of 16
xr_sense_hold_5 sense_hold_4 sense_hold_5 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 5 of 16
xr_sense_hold_6 sense_hold_5 sense_hold_6 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 6 of 16
xr_sense_hold_7 sense_hold_6 sense_hold_7 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 7 of 16
xr_sense_hold_8 sense_hold_7 sense_hold_8 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 8 of 16
xr_sense_hold_9 sense_hold_8 sense_hold_9 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 9 of 16
xr_sense_hold_10 sense_hold_9 sense_hold_10 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 10 of 16
xr_sense_hold_11 sense_hold_10 sense_hold_11 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 11 of 16
xr_sense_hold_12 sense_hold_11 sense_hold_12 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 12 of 16
xr_sense_hold_13 sense_hold_12 sense_hold_13 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 13 of 16
xr_sense_hold_14 sense_hold_13 sense_hold_14 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 14 of 16
xr_sense_hold_15 sense_hold_14 sense_hold_15 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 15 of 16
xr_sense_hold_16 sense_hold_15 gnd gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 16 of 16
xr_sense_x vcc sense_xm gnd rppd w=0.5e-6 l=14.2e-6 b=0 ; 7.4 kohm rppd and 8.3 kohm rhigh in series: the detector turns on at 48 to 66 % of iref, above the range where vb_cb has fallen with iref and vb_quad has not
xr_sense_xh sense_xm sense_x gnd rhigh w=0.5e-6 l=3.05e-6 b=0 ; rhigh's falling resistance tracks the detector's falling threshold, so the trip moves less than 1 % from -40 to 105 C at tt
xm_clamp_a clamp_m clamp_m vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; two diodes hold sense_x at most two thresholds below vcc
xm_clamp_b sense_x sense_x clamp_m vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; second clamp diode

* detector: a pmos from vcc against a long nmos, so it needs no bias
xm_detect sensed sense_x vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; turns on about one threshold below vcc
xm_detect_load sensed vcc gnd gnd sg13_hv_nmos w=0.5e-6 l=8e-6 ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 ; weak load, which the detector must beat
xm_absent_p absent sensed vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; restores cmos levels
xm_absent_n absent sensed gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; restores cmos levels
xm_present_p present absent vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; drives the header drivers
xm_present_n present absent gnd gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; drives the header drivers

* hysteresis: with the decision at present, a further sink on sense_x holds it there
xm_hyst hyst present gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; switch
xr_hyst_1 sense_x hyst_1 gnd rhigh w=0.5e-6 l=45.925e-6 b=0 ; 500 kohm adds about 4 uA, so the decision falls back only at 42 to 59 % of iref; 4 segments of 45.925 um keep the 184 um total with the extra heads
xr_hyst_2 hyst_1 hyst_2 gnd rhigh w=0.5e-6 l=45.925e-6 b=0 ; segment 2 of 4
xr_hyst_3 hyst_2 hyst_3 gnd rhigh w=0.5e-6 l=45.925e-6 b=0 ; segment 3 of 4
xr_hyst_4 hyst_3 hyst gnd rhigh w=0.5e-6 l=45.925e-6 b=0 ; segment 4 of 4

* header gate: opened at once, closed slowly so that vcc_on rises in 20 to 45 ns (10 to 90 %)
xm_open standby present vcc vcc sg13_hv_pmos w=60e-6 l=0.45e-6 ng=6 ad=11.4e-12 as=13.6e-12 pd=64.8e-6 ps=86.4e-6 ; strong, so the core loses its supply within a few ns of the decision
xm_close standby present gnd gnd sg13_hv_nmos w=0.5e-6 l=3e-6 ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 ; weak, so the header turns on slowly and the core wakes as from a supply ramp

* reference mirror input
xq_ref ref_b ref_b ref_e gnd npn13G2 Nx=2 ; 200 uA
xr_ref ref_e gnd gnd rppd w=2e-6 l=7.4e-6 b=0 ; 1 kohm, 0.22 V degeneration

* pmos mirror reference
xr_pref_base ref_b pref_b gnd rppd w=1e-6 l=3.4e-6 b=0 ; 1 kohm base stopper, as the sense's, against the step of iref while the core supply is off
xq_pref pref_c pref_b pref_e gnd npn13G2 Nx=1 ; 50 uA sink
xr_pref pref_e gnd gnd rppd w=1e-6 l=18.5e-6 b=0 ; 4.8 kohm degeneration, 50 uA from 200 uA
xm_pref_cascode pgate vb_cb pref_c gnd sg13_hv_nmos w=4e-6 l=1e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; takes the pmos gate spread, and is off in standby
xr_pref_hold_1 pref_c pref_hold_1 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; 2 Mohm, 0.4 uA: in standby xq_pref's collector sits at gnd and cannot pull iref down through its base-collector junction; 16 segments of 44.905 um keep the 720 um total with the extra heads
xr_pref_hold_2 pref_hold_1 pref_hold_2 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 2 of 16
xr_pref_hold_3 pref_hold_2 pref_hold_3 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 3 of 16
xr_pref_hold_4 pref_hold_3 pref_hold_4 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 4 of 16
xr_pref_hold_5 pref_hold_4 pref_hold_5 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 5 of 16
xr_pref_hold_6 pref_hold_5 pref_hold_6 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 6 of 16
xr_pref_hold_7 pref_hold_6 pref_hold_7 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 7 of 16
xr_pref_hold_8 pref_hold_7 pref_hold_8 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 8 of 16
xr_pref_hold_9 pref_hold_8 pref_hold_9 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 9 of 16
xr_pref_hold_10 pref_hold_9 pref_hold_10 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 10 of 16
xr_pref_hold_11 pref_hold_10 pref_hold_11 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 11 of 16
xr_pref_hold_12 pref_hold_11 pref_hold_12 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 12 of 16
xr_pref_hold_13 pref_hold_12 pref_hold_13 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 13 of 16
xr_pref_hold_14 pref_hold_13 pref_hold_14 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 14 of 16
xr_pref_hold_15 pref_hold_14 pref_hold_15 gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 15 of 16
xr_pref_hold_16 pref_hold_15 gnd gnd rhigh w=0.5e-6 l=44.905e-6 b=0 ; segment 16 of 16
xm_pref pgate pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; unit, long l for matching
xc_pgate pgate gnd cap_cmim w=8e-6 l=20.8e-6 ; 0.25 pF: the mirror's gates tie pgate to vcc_on, so without it pgate rides up with the core supply and holds the mirror off while vb_quad, set from vcc_on, runs ahead of vb_cb; 0.15 to 0.35 pF hold the start-up, 0.5 pF overdrives the mirror into the IF followers

* start-up, since the cascode gate needs vb_cb before the pmos mirror conducts
xr_start_1 vcc_on start_1 gnd rppd w=0.5e-6 l=46.435e-6 b=0 ; about 150 kohm, 10 uA, 2.2% of the replica feed, off with the header; 6 segments of 46.435 um keep the 280 um total with the extra heads
xr_start_2 start_1 start_2 gnd rppd w=0.5e-6 l=46.435e-6 b=0 ; segment 2 of 6
xr_start_3 start_2 start_3 gnd rppd w=0.5e-6 l=46.435e-6 b=0 ; segment 3 of 6
xr_start_4 start_3 start_4 gnd rppd w=0.5e-6 l=46.435e-6 b=0 ; segment 4 of 6
xr_start_5 start_4 start_5 gnd rppd w=0.5e-6 l=46.435e-6 b=0 ; segment 5 of 6
xr_start_6 start_5 vb_cb gnd rppd w=0.5e-6 l=46.435e-6 b=0 ; segment 6 of 6

* replica feed, 9 units
xm_rep1 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep2 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep3 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep4 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep5 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep6 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep7 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep8 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep9 vb_cb pgate vcc_on vcc_on sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref

* replica legs, each a quarter-scale copy of the input branch
xq_leg1_top vb_cb vb_cb leg1_a gnd npn13G2 Nx=1 ; quarter of the common-base device
xr_leg1_a1 leg1_a leg1_a2 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg1_a2 leg1_a2 leg1_a3 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg1_a3 leg1_a3 leg1_a4 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg1_a4 leg1_a4 leg1_b gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xq_leg1_bot leg1_b leg1_b leg1_c gnd npn13G2 Nx=1 ; quarter of the mirror diode
xr_leg1_c1 leg1_c leg1_c2 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg1_c2 leg1_c2 leg1_c3 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg1_c3 leg1_c3 leg1_c4 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg1_c4 leg1_c4 leg1_d gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xm_leg1 leg1_d vcc_on gnd gnd sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 ad=17e-12 as=20.4e-12 pd=106.8e-6 ps=128.2e-6 ; on whenever the core is, matches the switched leg

xq_leg2_top vb_cb vb_cb leg2_a gnd npn13G2 Nx=1 ; as leg 1
xr_leg2_a1 leg2_a leg2_a2 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg2_a2 leg2_a2 leg2_a3 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg2_a3 leg2_a3 leg2_a4 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg2_a4 leg2_a4 leg2_b gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xq_leg2_bot leg2_b leg2_b leg2_c gnd npn13G2 Nx=1 ; as leg 1
xr_leg2_c1 leg2_c leg2_c2 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg2_c2 leg2_c2 leg2_c3 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg2_c3 leg2_c3 leg2_c4 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg2_c4 leg2_c4 leg2_d gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xm_leg2 leg2_d vcc_on gnd gnd sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 ad=17e-12 as=20.4e-12 pd=106.8e-6 ps=128.2e-6 ; as xm_leg1

* the low range opens this leg, so the other two carry 1.5x
xq_leg3_top vb_cb vb_cb leg3_a gnd npn13G2 Nx=1 ; as leg 1
xr_leg3_a1 leg3_a leg3_a2 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg3_a2 leg3_a2 leg3_a3 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg3_a3 leg3_a3 leg3_a4 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xr_leg3_a4 leg3_a4 leg3_b gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_e copies in series
xq_leg3_bot leg3_b leg3_b leg3_c gnd npn13G2 Nx=1 ; as leg 1
xr_leg3_c1 leg3_c leg3_c2 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg3_c2 leg3_c2 leg3_c3 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg3_c3 leg3_c3 leg3_c4 gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xr_leg3_c4 leg3_c4 leg3_d gnd rppd w=10e-6 l=1.6e-6 b=0 ; one of four r_s copies in series
xm_leg3 leg3_d high_range gnd gnd sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 ad=17e-12 as=20.4e-12 pd=106.8e-6 ps=128.2e-6 ; 15 ohm, under 3 mV

* range inverter
xm_inv_p high_range lowgain vcc_on vcc_on sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; static gate drive only
xm_inv_n high_range lowgain gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; static gate drive only

* stack split, half of vcc_on plus half of a three-junction stack
xr_split_top vcc_on vb_quad gnd rppd w=2e-6 l=37e-6 b=0 ; 5 kohm sets the output resistance
xr_split_bot vb_quad stack gnd rppd w=2e-6 l=31e-6 b=0 ; 4.2 kohm, the stack resistance makes up the half
xq_stack1 stack stack stack_1 gnd npn13G2 Nx=1 ; common-base junction
xq_stack2 stack_1 stack_1 stack_2 gnd npn13G2 Nx=1 ; mirror-diode junction
xq_stack3 stack_2 stack_b gnd gnd npn13G2 Nx=1 ; quad junction less an offset
xr_stack_1_1 stack_2 stack_mid_1 gnd rppd w=1e-6 l=38.365e-6 b=0 ; 20 kohm carries the offset current; 2 segments of 38.365 um keep the 77 um total with the extra heads
xr_stack_1_2 stack_mid_1 stack_b gnd rppd w=1e-6 l=38.365e-6 b=0 ; segment 2 of 2
xr_stack_2_1 stack_b stack_low_1 gnd rppd w=1e-6 l=42.535e-6 b=0 ; 100 kohm, small next to the offset current; 9 segments of 42.535 um keep the 385 um total with the extra heads
xr_stack_2_2 stack_low_1 stack_low_2 gnd rppd w=1e-6 l=42.535e-6 b=0 ; segment 2 of 9
xr_stack_2_3 stack_low_2 stack_low_3 gnd rppd w=1e-6 l=42.535e-6 b=0 ; segment 3 of 9
xr_stack_2_4 stack_low_3 stack_low_4 gnd rppd w=1e-6 l=42.535e-6 b=0 ; segment 4 of 9
xr_stack_2_5 stack_low_4 stack_low_5 gnd rppd w=1e-6 l=42.535e-6 b=0 ; segment 5 of 9
xr_stack_2_6 stack_low_5 stack_low_6 gnd rppd w=1e-6 l=42.535e-6 b=0 ; segment 6 of 9
xr_stack_2_7 stack_low_6 stack_low_7 gnd rppd w=1e-6 l=42.535e-6 b=0 ; segment 7 of 9
xr_stack_2_8 stack_low_7 stack_low_8 gnd rppd w=1e-6 l=42.535e-6 b=0 ; segment 8 of 9
xr_stack_2_9 stack_low_8 gnd gnd rppd w=1e-6 l=42.535e-6 b=0 ; segment 9 of 9
xm_offset stack_b pgate vcc_on vcc_on sg13_hv_pmos w=3.9e-6 l=2e-6 ng=1 ad=1.33e-12 as=1.33e-12 pd=8.68e-6 ps=8.68e-6 ; 19.5 uA, the fixed part of the stack offset
xr_offset_1 vcc_on offset_1 gnd rhigh w=0.5e-6 l=42.425e-6 b=0 ; about 460 kohm, 5 uA from vcc_on, the part of the stack offset that follows the supply; 4 segments of 42.425 um keep the 170 um total with the extra heads
xr_offset_2 offset_1 offset_2 gnd rhigh w=0.5e-6 l=42.425e-6 b=0 ; segment 2 of 4
xr_offset_3 offset_2 offset_3 gnd rhigh w=0.5e-6 l=42.425e-6 b=0 ; segment 3 of 4
xr_offset_4 offset_3 stack_b gnd rhigh w=0.5e-6 l=42.425e-6 b=0 ; segment 4 of 4
xm_offset_high offset_high pgate vcc_on vcc_on sg13_hv_pmos w=0.4e-6 l=2e-6 ng=1 ad=0.14e-12 as=0.14e-12 pd=1.48e-6 ps=1.48e-6 ; 2 uA, dropped in the low range
xm_offset_switch stack_b lowgain offset_high vcc_on sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; lifts vb_quad about 20 mV along with the low-range vb_cb

* lo input bias
xr_lo_top vcc_on vb_lo gnd rppd w=2e-6 l=1.81e-6 b=0 ; 270 ohm charges the lo input caps within 2 ns on a supply edge
xr_lo_bottom vb_lo gnd gnd rppd w=2e-6 l=21.5e-6 b=0 ; 2.83 kohm, vb_lo 0.3 V below vcc_on

* decoupling
xc_cb_gnd vb_cb gnd cap_cmim w=18.9e-6 l=18.9e-6 ; 0.54 pF, which with the 0.14 pF of vb_cb's drawn wiring makes 0.68 pF against lo and rf ripple; the full 0.68 pF with that wiring put 1.53 V on the common-base pair on a wake from standby
xr_cb_vcc vcc_on cb_vcc gnd rppd w=0.5e-6 l=3.5e-6 b=0 ; 2 kohm keeps rf-band supply ripple off vb_cb, 1.4 ns against the edge
xc_cb_vcc vb_cb cb_vcc cap_cmim w=21.2e-6 l=21.2e-6 ; the other half to vcc_on, so vb_cb takes half of a supply edge
xc_quad_gnd vb_quad gnd cap_cmim w=22.2e-6 l=22.2e-6 ; 0.74 pF against lo ripple from the quad bases
xr_quad_vcc vcc_on quad_vcc gnd rppd w=0.5e-6 l=3.5e-6 b=0 ; 2 kohm, as xr_cb_vcc
xc_quad_vcc quad_vcc vb_quad cap_cmim w=20.2e-6 l=20.2e-6 ; 0.61 pF to vcc_on, so vb_quad takes part of a supply edge and no more than vb_cb allows
xc_lo vcc_on vb_lo cap_cmim w=51.6e-6 l=51.6e-6 ; 4 pF to vcc_on, since vb_lo follows it and its lag sets the lo pair's vce on a supply edge
.ends navband_bias
