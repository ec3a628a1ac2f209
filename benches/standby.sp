standby: supply current with iref absent, then the wake-up when iref steps on
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-300 lo_dbm=-300 rf_ac=0
.param vcc_start=0 t_vcc_ramp=1e-6
.param iref_start=0 t_iref_delay=3e-6 t_iref_ramp=10e-9 iref_final=200e-6

* the supply ramps over 1 us with iref absent and the mixer settles there, because an
* operating point with iref absent does not always converge; iref then steps on in 10 ns
* at 3 us, and 2 us more at 1 ns steps cover the wake-up
.control
shell python3 $ROOT/benches/save_list.py standby
source save_list.ngs
save $post_nodes
tran 1n 5u 0 1n uic
write standby.raw
.endc
.end
