compression: high-range gain at rising rf power, 5.15 GHz
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-30 lo_dbm=-5 rf_ac=0

* six powers, each 5 ns settling and one 20 ns common period: 25001 points at 1 ps each
.control
foreach power -30 -18 -14 -11 -8 -5
  alterparam rf_dbm = $power
  reset
  tran 1p 25n 5n 1p
  linearize v(if_p) v(if_n) v(rf)
  write compression_{$power}.raw
  destroy all
end
.endc
.end
