ripple: supply ripple in the RF band reaching the IF load, LO running, RF terminated
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-300 lo_dbm=-5 rf_ac=0 ripple=10e-3 f_ripple=5.15e9

* 10 mV on vcc at f_lo + 150 MHz converts to the IF like an RF tone; 10 ns
* settling, then one 20 ns common period: 20001 points at 1 ps
.control
tran 1p 30n 10n 1p
linearize v(if_p) v(if_n) v(vcc) v(vcc_source)
write ripple.raw
.endc
.end
