startup_signals: 20 ns supply edge with iref present and the LO and RF running, collector-emitter stress
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-12 lo_dbm=-5 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param vcc_start=0 t_vcc_ramp=20e-9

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
