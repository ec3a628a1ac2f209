block_quad: conversion transimpedance of the switching quad and its loads
.include ../spice/navband_quad.spice
.include ../spice/navband_if_buffer.spice
.param f_lo=5e9 f_rf=5.15e9 lowgain=0
.param branch_dc=0.5m branch_rf=20u lo_emf=0.16

* vb_quad is the stack-split law with the 27 c vbe of 0.83 v, so it does not follow temperature
.param vb_quad_dc={(vdd-0.45+0.88)/2+0.83-0.02}

vcc vcc 0 {vdd}
vquad vb_quad 0 {vb_quad_dc}
vlowgain lowgain 0 {lowgain*vdd}

* lo from 2 x 50 ohm through the lo buffer's coupling caps and bias resistors
* the 0.16 v emf puts 0.30 v peak differential on the quad bases, mid-range of the lo buffer
vlo_p lo_emf_p 0 dc 0 sin(0 {lo_emf} {f_lo})
vlo_n lo_emf_n 0 dc 0 sin(0 {-lo_emf} {f_lo})
rlo_p lo_emf_p lo_drive_p 50
rlo_n lo_emf_n lo_drive_n 50
xcout_p lo_drive_p lo_q_p cap_cmim w=18.3e-6 l=18.3e-6
xcout_n lo_drive_n lo_q_n cap_cmim w=18.3e-6 l=18.3e-6
xrquad_p vb_quad lo_q_p 0 rppd w=1e-6 l=19e-6 b=0
xrquad_n vb_quad lo_q_n 0 rppd w=1e-6 l=19e-6 b=0

* branch currents with an antiphase rf part
vsense_a branch_a emit_a 0
vsense_b branch_b emit_b 0
ibranch_a emit_a 0 dc {branch_dc} sin({branch_dc} {branch_rf} {f_rf})
ibranch_b emit_b 0 dc {branch_dc} sin({branch_dc} {-branch_rf} {f_rf})

xdut vcc 0 lo_q_p lo_q_n branch_a branch_b lowgain 0 if_q_p if_q_n navband_quad

* if buffer and its load
xif vcc 0 if_q_p if_q_n if_p if_n 0 navband_if_buffer
xr_load if_p if_n 0 rppd w=2e-6 l=7.48e-6 b=0
xc_load if_p if_n cap_cmim w=18.2e-6 l=18.2e-6

* 10 ns settling, then one 20 ns common period of lo, rf and if: 20001 points at 1 ps
.control
tran 1p 30n 10n 1p
linearize v(if_q_p) v(if_q_n) v(lo_q_p) v(lo_q_n) i(vsense_a) i(vsense_b)
write quad.raw
.endc
.end
