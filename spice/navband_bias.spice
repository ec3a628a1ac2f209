.subckt navband_bias vcc gnd iref lowgain vb_cb vb_quad vb_lo lo_enable standby range_low

* reference mirror input
xq_ref iref iref ref_e gnd npn13G2 Nx=2 ; 200 uA
xr_ref ref_e gnd gnd rppd w=2e-6 l=7.4e-6 b=0 ; 1 kohm, 0.2 V degeneration

* keeper
* about 1 uA holds the reference node defined in standby, a twentieth of the decision threshold
xm_keeper iref gnd vcc vcc sg13_hv_pmos w=0.4e-6 l=10e-6 ng=1 ad=0.14e-12 as=0.14e-12 pd=1.48e-6 ps=1.48e-6 ; about 4 uA at 3.3 V

* pmos mirror reference
xq_pref pref_c iref pref_e gnd npn13G2 Nx=1 ; 50 uA sink
xr_pref pref_e gnd gnd rppd w=1e-6 l=18.5e-6 b=0 ; 4.8 kohm, keeps the 46 uA that the trickle used to give
xm_pref_cascode pgate sense_gate pref_gated gnd sg13_hv_nmos w=4e-6 l=1e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; takes the pmos gate spread, up to 3 V in standby
xm_pref_gate pref_gated present pref_c gnd sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; opens the mirror's reference in standby, so the whole pmos mirror is off until present
xm_pref pgate pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; unit, long l for matching

* start-up, since the cascode gate needs vb_cb before the pmos mirror conducts
xm_start_switch start_top standby vcc vcc sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; 10 uA, ron negligible
xr_start start_top vb_cb gnd rppd w=0.5e-6 l=280e-6 b=0 ; about 150 kohm, 10 uA, 2.2% of the replica feed

* replica feed, 9 units
xm_rep1 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep2 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep3 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep4 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep5 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep6 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep7 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep8 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref
xm_rep9 vb_cb pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; 50 uA unit, as xm_pref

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
xm_leg1 leg1_d vcc gnd gnd sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 ad=17e-12 as=20.4e-12 pd=106.8e-6 ps=128.2e-6 ; always on, matches the switched leg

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
xm_leg2 leg2_d vcc gnd gnd sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 ad=17e-12 as=20.4e-12 pd=106.8e-6 ps=128.2e-6 ; as xm_leg1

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

* range select
* standby forces the high range, since the low-range shunts would bypass the open load switch
xm_range_p1 high_range lowgain vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; static gate drive only
xm_range_p2 high_range present vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; static gate drive only
xm_range_n1 high_range lowgain range_series gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; twice the inverter's width, two in series
xm_range_n2 range_series present gnd gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; as xm_range_n1
xm_low_p range_low high_range vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; drives the quad's range inverter
xm_low_n range_low high_range gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; drives the quad's range inverter

* stack split, half of vcc plus half of a three-junction stack
xm_split_switch split_top standby vcc vcc sg13_hv_pmos w=50e-6 l=0.45e-6 ng=5 ad=8.5e-12 as=10.2e-12 pd=56.8e-6 ps=68e-6 ; about 100 ohm, taken off xr_split_top
xr_split_top split_top vb_quad gnd rppd w=2e-6 l=36.3e-6 b=0 ; 4.9 kohm, with the switch the 5 kohm output resistance
xr_split_bot vb_quad stack gnd rppd w=2e-6 l=31e-6 b=0 ; 4.2 kohm, the stack resistance makes up the half
xq_stack1 stack stack stack_1 gnd npn13G2 Nx=1 ; common-base junction
xq_stack2 stack_1 stack_1 stack_2 gnd npn13G2 Nx=1 ; mirror-diode junction
xq_stack3 stack_2 stack_b stack_foot gnd npn13G2 Nx=1 ; quad junction less an offset
xr_stack_1 stack_2 stack_b gnd rppd w=1e-6 l=77e-6 b=0 ; 20 kohm carries the offset current
xr_stack_2 stack_b stack_foot gnd rppd w=1e-6 l=385e-6 b=0 ; 100 kohm, small next to the offset current
xm_stack_foot stack_foot present gnd gnd sg13_hv_nmos w=20e-6 l=0.45e-6 ng=4 ad=3.4e-12 as=4.08e-12 pd=23.4e-6 ps=27.6e-6 ; about 15 ohm, opens the stack in standby
xm_offset stack_b pgate vcc vcc sg13_hv_pmos w=3.9e-6 l=2e-6 ng=1 ad=1.33e-12 as=1.33e-12 pd=8.68e-6 ps=8.68e-6 ; 19.5 uA, the fixed part of the stack offset
xm_offset_vcc offset_top standby vcc vcc sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; 5 uA, ron negligible
xr_offset offset_top stack_b gnd rhigh w=0.5e-6 l=170e-6 b=0 ; about 460 kohm, 5 uA from vcc
xm_offset_high offset_high pgate vcc vcc sg13_hv_pmos w=0.4e-6 l=2e-6 ng=1 ad=0.14e-12 as=0.14e-12 pd=1.48e-6 ps=1.48e-6 ; 2 uA, dropped in the low range
xm_offset_switch stack_b lowgain offset_high vcc sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; lifts vb_quad about 20 mV along with the low-range vb_cb

* lo input bias
xr_lo_top vcc vb_lo gnd rppd w=2e-6 l=1.81e-6 b=0 ; 270 ohm charges the lo input caps within 2 ns on a supply edge
xr_lo_bottom vb_lo lo_foot gnd rppd w=2e-6 l=21.3e-6 b=0 ; 2.8 kohm, vb_lo 0.3 V below vcc
xm_lo_foot lo_foot present gnd gnd sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2 ad=1.9e-12 as=3.4e-12 pd=10.8e-6 ps=21.6e-6 ; about 30 ohm, opens the 1.1 mA divider in standby

* standby ladder
* about 1 Mohm from vcc sets the standby levels of vb_quad and vb_cb, 1.2 V apart so the quad and
* the common-base device share the open stack
xr_ladder_top vcc quad_ref gnd rhigh w=0.5e-6 l=110e-6 b=0 ; 300 kohm, quad_ref at about 0.6 vcc
xr_ladder_mid quad_ref cb_ref gnd rhigh w=0.5e-6 l=121e-6 b=0 ; 330 kohm
xr_ladder_bottom cb_ref gnd gnd rhigh w=0.5e-6 l=110e-6 b=0 ; 300 kohm, cb_ref at about 0.27 vcc
xm_quad_replica quad_gate quad_gate quad_ref vcc sg13_hv_pmos w=10e-6 l=0.5e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; replica of xm_quad_clamp
xr_quad_gate quad_gate gnd gnd rhigh w=0.5e-6 l=368e-6 b=0 ; 1 Mohm, about 1.5 uA in the replica

* sense cascode bias
* the gate sits one nmos threshold above an npn diode and a resistor drop, so the sense collector
* stays near 0.9 V whatever the nmos threshold, with iref or without
xr_sense_bias vcc sense_gate gnd rhigh w=0.5e-6 l=368e-6 b=0 ; 1 Mohm, about 1.5 uA
xm_sense_diode sense_gate sense_gate sense_shift gnd sg13_hv_nmos w=2e-6 l=1e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; a tenth of the cascode's width
xr_sense_shift sense_shift sense_foot gnd rhigh w=0.5e-6 l=74e-6 b=0 ; 200 kohm, 0.3 V
xq_sense_foot sense_foot sense_foot gnd gnd npn13G2 Nx=1 ; one vbe

* decision
* iref is sensed at its own pin, so the decision follows iref within a few ns and needs no bias
xq_sense sense_c iref sense_e gnd npn13G2 Nx=2 ; about 90 uA with iref, twice xq_pref
xr_sense sense_e gnd gnd rppd w=2e-6 l=18.5e-6 b=0 ; 2.4 kohm, half of xr_pref
xm_sense_cascode iref_low sense_gate sense_c gnd sg13_hv_nmos w=20e-6 l=1e-6 ng=2 ad=3.8e-12 as=6.8e-12 pd=21.6e-6 ps=43.2e-6 ; holds the npn under 1.5 V in standby
xr_sense_load vcc iref_low gnd rhigh w=0.5e-6 l=23.5e-6 b=0 ; 64 kohm, trips near 7 % of iref
xm_sense_clamp1 sense_clamp sense_clamp vcc vcc sg13_hv_pmos w=40e-6 l=0.5e-6 ng=4 ad=6.8e-12 as=8.5e-12 pd=47e-6 ps=58e-6 ; two diodes hold iref_low about 2 V below vcc
xm_sense_clamp2 iref_low iref_low sense_clamp vcc sg13_hv_pmos w=40e-6 l=0.5e-6 ng=4 ad=6.8e-12 as=8.5e-12 pd=47e-6 ps=58e-6 ; as xm_sense_clamp1
xm_present_p sensed iref_low vcc vcc sg13_hv_pmos w=8e-6 l=0.45e-6 ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6 ; strong, so the threshold sits just past the pmos threshold below vcc
xm_present_n sensed iref_low gnd gnd sg13_hv_nmos w=1e-6 l=2e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; weak against the pmos, so it drives one small gate only
xm_absent_p standby sensed vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; drives the load switch gate, about 0.4 pF, within 3 ns
xm_absent_n standby sensed gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; as xm_absent_p
xm_present_buffer_p present standby vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; drives the switch gates in the bias block
xm_present_buffer_n present standby gnd gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; as xm_present_buffer_p

* lo tail enable
xm_on_p lo_enable standby vcc vcc sg13_hv_pmos w=1e-6 l=2e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; slow turn-on, since a step of the lo tail kicks the quad bases
xm_on_n lo_enable standby gnd gnd sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; empties the tail switch's gate within 2 ns

* standby levels
* vb_quad is pulled down to quad_ref as fast as vb_cb falls, because a vb_quad left high while
* vb_cb collapses overstresses the common-base device
xm_quad_clamp quad_clamp quad_gate vb_quad vcc sg13_hv_pmos w=10e-6 l=0.5e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; as its replica, so it stops at quad_ref
xm_quad_clamp_switch quad_clamp standby gnd gnd sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; clamp only in standby
xr_quad_hold vb_quad quad_ref gnd rhigh w=0.5e-6 l=368e-6 b=0 ; 1 Mohm holds vb_quad on the ladder in standby and draws under 0.5 uA from it when active
xm_cb_hold vb_cb standby cb_ref gnd sg13_hv_nmos w=1e-6 l=2e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; weak, holds vb_cb on the ladder in standby

* decoupling
xc_cb_gnd vb_cb gnd cap_cmim w=21.2e-6 l=21.2e-6 ; 0.68 pF against lo and rf ripple from the bases it feeds
xr_cb_vcc vcc cb_vcc gnd rppd w=0.5e-6 l=3.5e-6 b=0 ; 2 kohm keeps rf-band supply ripple off vb_cb, 1.4 ns against the edge
xc_cb_vcc cb_vcc vb_cb cap_cmim w=21.2e-6 l=21.2e-6 ; the other half to vcc, so vb_cb takes half of a supply edge
xc_quad_gnd vb_quad gnd cap_cmim w=22.2e-6 l=22.2e-6 ; 0.74 pF against lo ripple from the quad bases
xr_quad_vcc vcc quad_vcc gnd rppd w=0.5e-6 l=3.5e-6 b=0 ; 2 kohm, as xr_cb_vcc
xc_quad_vcc quad_vcc vb_quad cap_cmim w=20.2e-6 l=20.2e-6 ; 0.61 pF to vcc, so vb_quad takes part of a supply edge and no more than vb_cb allows
xc_lo vcc vb_lo cap_cmim w=51.6e-6 l=51.6e-6 ; 4 pF to vcc, since vb_lo follows it and its lag sets the lo pair's vce on a supply edge

* estimated wire loads
c_wire_vb_cb vb_cb gnd 10f
c_wire_vb_quad vb_quad gnd 10f
c_wire_vb_lo vb_lo gnd 10f
c_wire_iref iref gnd 10f
c_wire_pgate pgate gnd 10f
c_wire_lo_enable lo_enable gnd 10f
c_wire_iref_low iref_low gnd 10f
c_wire_standby standby gnd 10f
c_wire_present present gnd 10f
c_wire_sensed sensed gnd 5f
c_wire_range_low range_low gnd 10f
.ends navband_bias
