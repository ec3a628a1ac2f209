startup_signals: 20 ns supply edge with iref present and the LO and RF running, collector-emitter stress
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-12 lo_dbm=-5 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param vcc_start=0 t_vcc_ramp=20e-9

* extracted_cells=1 where the bias block and the LO buffer come from their extractions as well
* (benches/extracted.toml): their own port wiring then replaces the top level's estimate, and the
* floorplan's routes between the cells (doc/floorplan.md) are added
.param extracted_cells=0
.param port_wiring={1-extracted_cells}
c_route_vb_cb xdut.vb_cb 0 {6f*extracted_cells}
c_route_vb_quad xdut.vb_quad 0 {10f*extracted_cells}
c_route_vb_lo xdut.vb_lo 0 {10f*extracted_cells}
c_route_absent xdut.absent 0 {25f*extracted_cells}
c_route_lo_q_p xdut.lo_q_p 0 {13f*extracted_cells}
c_route_lo_q_n xdut.lo_q_n 0 {13f*extracted_cells}
c_route_branch_a xdut.branch_a 0 {1.5f*extracted_cells}
c_route_branch_b xdut.branch_b 0 {1.5f*extracted_cells}
c_route_if_q_p xdut.if_q_p 0 {18f*extracted_cells}
c_route_if_q_n xdut.if_q_n 0 {18f*extracted_cells}
c_route_rf rf 0 {3f*extracted_cells}

* the header brings the core up 30 to 65 ns after the edge starts; 100 ns at 5 ps keeps 42
* points an LO period at 4.75 GHz; uic starts every node at zero, as the startup bench does
.control
shell python3 $ROOT/benches/save_list.py vce
source save_list.ngs
save $post_nodes
tran 5p 100n 0 5p uic
write startup_signals.raw
.endc
.end
