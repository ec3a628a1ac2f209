.subckt navband_quad vcc gnd lo_q_p lo_q_n branch_a branch_b lowgain standby if_q_p if_q_n

* switching quad, cross-coupled
xq1 if_q_p lo_q_p branch_a gnd npn13G2 Nx=2 ; 0.25 mA mean, 0.75 mA peak in the low range, well under ikf
xq2 if_q_n lo_q_n branch_a gnd npn13G2 Nx=2 ; matched to xq1
xq3 if_q_p lo_q_n branch_b gnd npn13G2 Nx=2 ; matched to xq1
xq4 if_q_n lo_q_p branch_b gnd npn13G2 Nx=2 ; matched to xq1

* loads
xr_load_p if_q_p load_cm gnd rsil w=2e-6 l=172e-6 b=0 ; 600 ohm sets the high-range gain, 2 um for matching
xr_load_n if_q_n load_cm gnd rsil w=2e-6 l=172e-6 b=0 ; matched to xr_load_p
xr_common load_feed load_cm gnd rsil w=2e-6 l=29e-6 b=0 ; 105 ohm, with the switch no more drop than the former 150 ohm at slow_cold (136 against 137 ohm)

* load switch, open in standby
xm_load load_feed standby vcc vcc sg13_hv_pmos w=160e-6 l=0.45e-6 ng=8 ad=30.4e-12 as=36.4e-12 pd=163e-6 ps=203.6e-6 ; 34 ohm at tt, 41 ohm at slow_cold with the gate at 0 V

* lo feedthrough filter
xc_if if_q_p if_q_n cap_cmim w=11.5e-6 l=11.5e-6 ; 0.2 pF puts the pole near 660 MHz

* low-range shunts
xr_shunt_p if_q_p shunt_p gnd rsil w=1e-6 l=170e-6 b=0 ; 1.2 kohm to vcc holds the load drop near 0.45 V at 0.75 mA
xr_shunt_n if_q_n shunt_n gnd rsil w=1e-6 l=170e-6 b=0 ; matched to xr_shunt_p
xm_shunt_p shunt_p range_b vcc vcc sg13_hv_pmos w=10e-6 l=0.45e-6 ng=2 ad=1.9e-12 as=3.4e-12 pd=10.8e-6 ps=21.6e-6 ; about 520 ohm at tt (467 to 635 ohm over the corners) in series with the 1.2 kohm shunt, which the low-range gain rows are met with
xm_shunt_n shunt_n range_b vcc vcc sg13_hv_pmos w=10e-6 l=0.45e-6 ng=2 ad=1.9e-12 as=3.4e-12 pd=10.8e-6 ps=21.6e-6 ; matched to xm_shunt_p
xr_across_p if_q_p across_p gnd rsil w=2e-6 l=59.8e-6 b=0 ; two 210 ohm halves make the 420 ohm differential shunt
xr_across_n if_q_n across_n gnd rsil w=2e-6 l=59.8e-6 b=0 ; other half, keeps the two IF nodes symmetric
xm_across across_p range_b across_n vcc sg13_hv_pmos w=40e-6 l=0.45e-6 ng=8 ad=6.8e-12 as=8.5e-12 pd=47e-6 ps=58e-6 ; about 160 ohm at tt (146 to 185 ohm over the corners) between the two 210 ohm halves

* range inverter
xm_inv_p range_b lowgain vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; static gate drive only
xm_inv_n range_b lowgain gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; static gate drive only

.ends navband_quad
