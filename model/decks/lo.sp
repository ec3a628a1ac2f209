model_lo: lo waveform at the quad bases, driven by the lo buffer at -5 dBm
.include @header
.include @netlist
.param lowgain=@lowgain f_lo=@f_lo f_rf=@f_rf rf_dbm=-300 lo_dbm=-5
.include @decks/chain.inc

* 2.5 ns settling, then one lo period at 1 ps
.control
tran @step @stop @start @step
linearize v(lo_q_p) v(lo_q_n) v(quad_a) v(quad_b) i(vsense_a) i(vsense_b)
write lo_@{tag}.raw
.endc
.end
