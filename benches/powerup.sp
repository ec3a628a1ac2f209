powerup: bias start-up from a 1 us supply ramp, iref 0.5 us behind
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-300 lo_dbm=-300 rf_ac=0 iref_on=1
.param vcc_start=0 t_vcc_ramp=1e-6
.param iref_start=0 t_iref_delay=0.5e-6 t_iref_ramp=1e-6 iref_final={200e-6*iref_on}

* route capacitance beyond the estimated wire loads on vb_cb, vb_quad and vcc_on, which is the
* LO buffer's lo_enable: 0 in every row, 50 fF in the bias_route sweep (finding 34)
.param route_bias=0
c_route_vb_cb xdut.vb_cb 0 {route_bias}
c_route_vb_quad xdut.vb_quad 0 {route_bias}
c_route_lo_enable xdut.vcc_on 0 {route_bias}

* 4 us at 1 ns steps, at least 4000 points
.control
shell python3 $ROOT/benches/save_list.py powerup
source save_list.ngs
save $post_nodes
tran 1n 4u 0 1n
write powerup.raw
.endc
.end
