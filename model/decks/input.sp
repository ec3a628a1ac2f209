model_input: transconductance, output current noise and compression of the input stage
.include @header
.include @netlist
.param lowgain=@lowgain f_lo=@f_lo f_rf=@f_rf rf_dbm=-300 lo_dbm=-300
.include @decks/chain.inc

* the lo stays at rest, and each amplitude settles for 1 ns before four periods of the rf
.control
@sidebands
foreach power @powers
  alterparam rf_dbm = $power
  reset
  tran @step @stop @start @step
  linearize i(vsense_a) i(vsense_b) v(rf)
  write input_@{tag}_{$power}.raw
  destroy all
end
.endc
.end
