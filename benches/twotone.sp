twotone: third-order intermodulation of two tones 140 and 160 MHz above the lo
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-300 lo_dbm=-5 rf_ac=0
.param f_rf={f_lo+140e6} f_two={f_lo+160e6} two_tone=1

* two levels a tone, 6 dB apart for the slope, each 5 ns settling and one 50 ns common period
* of the tones and the lo: 25001 points at 2 ps each, which read the intercept 0.06 dB above
* 1 ps in the high range and 0.02 dB below it in the low range
.control
foreach level -26 -20
  alterparam rf_dbm = $level
  reset
  tran 2p 55n 5n 2p
  linearize v(if_p) v(if_n) v(rf_emf)
  write twotone_{$level}.raw
  destroy all
end
.endc
.end
