startup_extracted: startup_signals with every cell simulated from its extraction and the floorplan's routes
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-12 lo_dbm=-5 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param vcc_start=0 t_vcc_ramp=20e-9

* the extractions of the bias block and the LO buffer carry their port wiring
.param port_wiring=0

* routes between the cells (doc/floorplan.md)
c_route_vb_cb xdut.vb_cb 0 6f
c_route_vb_quad xdut.vb_quad 0 10f
c_route_vb_lo xdut.vb_lo 0 10f
c_route_absent xdut.absent 0 25f
c_route_lo_q_p xdut.lo_q_p 0 13f
c_route_lo_q_n xdut.lo_q_n 0 13f
c_route_branch_a xdut.branch_a 0 1.5f
c_route_branch_b xdut.branch_b 0 1.5f
c_route_if_q_p xdut.if_q_p 0 18f
c_route_if_q_n xdut.if_q_n 0 18f
c_route_rf rf 0 3f

.control
shell python3 $ROOT/benches/save_list.py vce
source save_list.ngs
save $post_nodes
tran 5p 100n 0 5p uic
write startup_extracted.raw
.endc
.end
