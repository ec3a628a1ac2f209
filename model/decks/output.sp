model_output: compression of the quad loads and if buffer, quad held switched
.include @header
.include @netlist
.param lowgain=@lowgain f_if=@f_if base_p=@base_p base_n=@base_n emitter=@emitter
.param branch_a=0.5m branch_b=0.5m if_amplitude=0
.include @decks/quad.inc
@nodeset

* each amplitude settles for 2 ns, then one if period
.control
@amplitudes
.endc
.end
