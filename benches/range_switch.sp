range_switch: collector-emitter stress while the gain range changes under signal
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-12 lo_dbm=-5 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param lowgain_start={1-lowgain} t_lowgain_switch=5e-9 t_lowgain_edge=0.1e-9

* the pin settles in the other range, then switches at 5 ns; 30 ns at 1 ps covers
* the first vb_cb transient and more than one if period
.control
shell python3 $ROOT/benches/save_list.py vce
source save_list.ngs
save $post_nodes
tran 1p 35n 4n 1p
write range_switch.raw
.endc
.end
