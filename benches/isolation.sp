isolation: lo leakage into the if load, rf terminated
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-300 lo_dbm=-5 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}

* 4 ns settling, then 4 ns (19 periods at 4.75 GHz, 23 at 5.75 GHz): 8001 points at 1 ps
.control
tran 1p 8n 4n 1p
linearize v(if_p) v(if_n)
write isolation.raw
.endc
.end
