s11: RF-pin return loss over 4.9 to 5.9 GHz
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-300 lo_dbm=-300 rf_ac=1

* 101 points across the band, lo held at its dc point
.control
ac lin 101 4.9e9 5.9e9
write s11.raw v(rf) v(rf_emf)
.endc
.end
