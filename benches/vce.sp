vce: collector-emitter stress with lo at -5 dBm and rf at -12 dBm
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-12 lo_dbm=-5 rf_ac=0 iref_on=1
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param iref_start={200e-6*iref_on} iref_final={200e-6*iref_on}

* 5 ns settling, then one 20 ns common period
* peaks stay at 1 ps: a 2 ps step read them up to 4 mV low
* only the terminals of every npn13G2 in the netlist simulated are kept, listed from run.sp and cells.spice
.control
shell python3 $ROOT/benches/save_list.py vce
source save_list.ngs
save $post_nodes
tran 1p 25n 5n 1p
write vce.raw
.endc
.end
