compression: high-range gain at rising rf power, 5.15 GHz
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-30 lo_dbm=-5 rf_ac=0

* six powers, each 5 ns settling and one 20 ns common period: 10001 points at 2 ps each, since
* compression is a ratio of IF lines at one step (P1dB within 0.001 dB of 1 ps)
.control
foreach power -30 -18 -14 -11 -8 -5
  alterparam rf_dbm = $power
  reset
  tran 2p 25n 5n 2p
  linearize v(if_p) v(if_n) v(rf)
  write compression_{$power}.raw
  destroy all
end
.endc
.end
