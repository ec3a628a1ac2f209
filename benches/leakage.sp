leakage: lo leakage into the rf source and rf feedthrough into the if load
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-30 lo_dbm=-5 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}

* 15 ns settling, then one 20 ns common period of lo, rf and if at 2 ps
* a start-up residue at f_lo on the rf pin decays from 6 uV at 5 ns to under 1 uV at 15 ns,
* against 20 uV of lo leakage in the worst sample, so 5 ns settling read the worst 0.2 dB low
.control
save rf rf_emf lo_emf_p lo_emf_n if_p if_n
tran 2p 35n 15n 2p
linearize
write leakage.raw
.endc
.end
