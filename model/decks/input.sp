model_input: transconductance, output current noise and compression of the input stage
.include @header
.include @netlist
.param lowgain=@lowgain f_lo=@f_lo f_rf=@f_rf f_two=@f_rf two_tone=0 rf_dbm=-300 lo_dbm=-300
.include @decks/chain.inc
@nodeset

* the lo stays at rest, and each power settles for 1 ns before four periods of the rf
.control
@sidebands
@single

* two tones in series at one level, 5 ns settling, then one common period of both
alterparam f_rf = @f_one
alterparam f_two = @f_two
alterparam two_tone = 1
alterparam rf_dbm = @tone_dbm
reset
save i(vsense_a) i(vsense_b) v(rf_emf)
tran @step @tone_stop @tone_start @step
linearize i(vsense_a) i(vsense_b) v(rf_emf)
write input_@{tag}_tones.raw
.endc
.end
