iref_step: iref removed in 1 ns while the LO runs, collector-emitter stress
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-12 lo_dbm=-5 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param iref_start=200e-6 t_iref_delay=10e-9 t_iref_ramp=1e-9 iref_final=0

* route capacitance beyond the estimated wire loads on vb_cb, vb_quad and vcc_on, which is the
* LO buffer's lo_enable: 0 in every row, 50 fF in the bias_route sweep (finding 34)
.param route_bias=0
c_route_vb_cb xdut.vb_cb 0 {route_bias}
c_route_vb_quad xdut.vb_quad 0 {route_bias}
c_route_lo_enable xdut.vcc_on 0 {route_bias}

* iref goes at 10 ns, the decision opens the header about 3 ns later, and every peak of the 24
* cases of iref_step_vce falls before 15 ns; by 40 ns the core supply is below 0.45 V, under any
* stress that counts, so 40 ns at 5 ps steps, 40 points an LO period, covers the peaks
.control
shell python3 $ROOT/benches/save_list.py vce
source save_list.ngs
save $post_nodes
tran 5p 40n 0 5p
write iref_step.raw
.endc
.end
