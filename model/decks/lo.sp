model_lo: lo waveform at the quad bases, driven by the lo buffer at -5 dBm
.include @header
.include @netlist
.param lowgain=@lowgain f_lo=@f_lo f_rf=@f_rf f_two=@f_rf two_tone=0 rf_dbm=-300 lo_dbm=-5
.include @decks/chain.inc

* the operating point, then 2.5 ns settling and one lo period at 1 ps; every node of both is
* kept, since the other decks start from them
.control
op
write lo_op_@{tag}.raw
tran @step @stop @start @step
write lo_nodes_@{tag}.raw
linearize v(lo_q_p) v(lo_q_n) v(quad_a) v(quad_b) i(vsense_a) i(vsense_b)
write lo_@{tag}.raw
.endc
.end
