startup: bias start-up from a 20 ns supply edge with iref present
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-300 lo_dbm=-300 rf_ac=0
.param vcc_start=0 t_vcc_ramp=20e-9

* route capacitance beyond the estimated wire loads on vb_cb, vb_quad and vcc_on, which is the
* LO buffer's lo_enable: 0 in every row, 50 fF in the bias_route sweep (finding 34)
.param route_bias=0
c_route_vb_cb xdut.vb_cb 0 {route_bias}
c_route_vb_quad xdut.vb_quad 0 {route_bias}
c_route_lo_enable xdut.vcc_on 0 {route_bias}

* iref flows from the start, so the pmos mirror loop must leave its zero-current
* state on the edge alone; 2 us at 0.5 ns steps, at least 4000 points
* uic starts every node at zero, as a dead chip does, because an operating point
* with iref flowing and no supply often fails to converge
.control
shell python3 $ROOT/benches/save_list.py powerup
source save_list.ngs
save $post_nodes
tran 0.5n 2u 0 0.5n uic
write startup.raw
.endc
.end
