model_conversion: quad, loads and if buffer converting the input stage's branch currents, lo running
.include @header
.include @netlist
.param lowgain=@lowgain f_lo=@f_lo f_rf=@f_lo f_two=@f_lo two_tone=0 rf_dbm=-300 lo_dbm=-5
.include @decks/chain.inc

* the input stage stays at rest as the quad's source, so the chain solves as in the lo deck
* the lines of its branch currents at the drive level, and the shift of their mean from rest,
* are drawn from the quad's emitters beside it
ishift_a branch_a 0 dc @shift_a
ishift_b branch_b 0 dc @shift_b
@sources
@nodeset

.control
save v(if_p) v(if_n) i(vsense_a) i(vsense_b)
tran @step @stop @start @step
linearize v(if_p) v(if_n) i(vsense_a) i(vsense_b)
write conversion_@{run}.raw
.endc
.end
