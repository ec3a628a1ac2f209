.subckt navband_bias vcc gnd iref lowgain vb_cb vb_quad vb_lo lo_enable

* reference mirror input
xq_ref iref iref ref_e gnd npn13G2 Nx=2 ; 220 uA with the trickle
xr_ref ref_e gnd gnd rppd w=2e-6 l=7.4e-6 b=0 ; 1 kohm, 0.22 V degeneration

* the trickle keeps every mirror at about a tenth of its current without iref
xr_trickle vcc iref gnd rppd w=0.5e-6 l=215e-6 b=0 ; about 115 kohm, 20 uA

* pmos mirror reference
xq_pref pref_c iref pref_e gnd npn13G2 Nx=1 ; 50 uA sink
xr_pref pref_e gnd gnd rppd w=1e-6 l=20.4e-6 b=0 ; 5.3 kohm degeneration
xm_pref_cascode pgate vb_cb pref_c gnd sg13_hv_nmos w=4e-6 l=1e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; takes the pmos gate spread, up to 3 V without iref
xm_pref pgate pgate vcc vcc sg13_hv_pmos w=10e-6 l=2e-6 ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68e-6 ps=20.68e-6 ; unit, long l for matching

* start-up, since the cascode gate needs vb_cb before the pmos mirror conducts
xr_start vcc vb_cb gnd rppd w=0.5e-6 l=280e-6 b=0 ; about 150 kohm, 10 uA, 2.2% of the replica feed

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

* range inverter
xm_inv_p high_range lowgain vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; static gate drive only
xm_inv_n high_range lowgain gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; static gate drive only

* stack split, half of vcc plus half of a three-junction stack
xr_split_top vcc vb_quad gnd rppd w=2e-6 l=37e-6 b=0 ; 5 kohm sets the output resistance
xr_split_bot vb_quad stack gnd rppd w=2e-6 l=31e-6 b=0 ; 4.2 kohm, the stack resistance makes up the half
xq_stack1 stack stack stack_1 gnd npn13G2 Nx=1 ; common-base junction
xq_stack2 stack_1 stack_1 stack_2 gnd npn13G2 Nx=1 ; mirror-diode junction
xq_stack3 stack_2 stack_b gnd gnd npn13G2 Nx=1 ; quad junction less an offset
xr_stack_1 stack_2 stack_b gnd rppd w=1e-6 l=77e-6 b=0 ; 20 kohm carries the offset current
xr_stack_2 stack_b gnd gnd rppd w=1e-6 l=385e-6 b=0 ; 100 kohm, small next to the offset current
xm_offset stack_b pgate vcc vcc sg13_hv_pmos w=3.9e-6 l=2e-6 ng=1 ad=1.33e-12 as=1.33e-12 pd=8.68e-6 ps=8.68e-6 ; 19.5 uA, the fixed part of the stack offset
xr_offset vcc stack_b gnd rhigh w=0.5e-6 l=170e-6 b=0 ; about 460 kohm, 5 uA from vcc, so vb_quad rises less without iref
xm_offset_high offset_high pgate vcc vcc sg13_hv_pmos w=0.4e-6 l=2e-6 ng=1 ad=0.14e-12 as=0.14e-12 pd=1.48e-6 ps=1.48e-6 ; 2 uA, dropped in the low range
xm_offset_switch stack_b lowgain offset_high vcc sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; lifts vb_quad about 20 mV along with the low-range vb_cb

* lo input bias
xr_lo_top vcc vb_lo gnd rppd w=2e-6 l=1.81e-6 b=0 ; 270 ohm charges the lo input caps within 2 ns on a supply edge
xr_lo_bottom vb_lo gnd gnd rppd w=2e-6 l=21.5e-6 b=0 ; 2.83 kohm, vb_lo 0.3 V below vcc, and a divider needs no sink without iref

* lo tail enable
* iref is sensed at its own pin by an npn copy into 40 kohm, so the decision follows iref within a
* few ns and does not wait for the pmos mirror to collapse
xq_sense sense_c iref sense_e gnd npn13G2 Nx=1 ; 50 uA with iref, a copy of xq_pref
xr_sense sense_e gnd gnd rppd w=1e-6 l=20.4e-6 b=0 ; 5.3 kohm, as xr_pref
xm_sense_cascode iref_low vb_cb sense_c gnd sg13_hv_nmos w=4e-6 l=1e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; holds the npn under 1 V vce, as xm_pref_cascode
xr_sense_load vcc iref_low gnd rppd w=0.5e-6 l=75e-6 b=0 ; 40 kohm, 2 V drop at 50 uA and a node of about 1 ns
xm_present_p present iref_low vcc vcc sg13_hv_pmos w=8e-6 l=0.45e-6 ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68e-6 ps=16.68e-6 ; strong, so the threshold sits just past the pmos threshold below vcc
xm_present_n present iref_low gnd gnd sg13_hv_nmos w=1e-6 l=2e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; weak against the pmos, still empties present within 3 ns
xm_absent_p absent present vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; restores cmos levels
xm_absent_n absent present gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; restores cmos levels
xm_on_p lo_enable absent vcc vcc sg13_hv_pmos w=1e-6 l=2e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; slow turn-on, since a step of the lo tail kicks the quad bases
xm_on_n lo_enable absent gnd gnd sg13_hv_nmos w=4e-6 l=0.45e-6 ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-6 ps=8.68e-6 ; empties the tail switch's gate within 2 ns

* without iref vb_quad is pulled down, since the stack offset fades and would lift it
xm_pull pull absent gnd gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; ron under 1 kohm, small next to xr_pull
xr_pull vb_quad pull gnd rppd w=0.5e-6 l=115e-6 b=0 ; 60 kohm takes about 0.12 V off vb_quad, splitting the stack between quad and common base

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
.ends navband_bias
