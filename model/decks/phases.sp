model_phases: quad, loads and if buffer at static lo phases, 150 MHz
.include @header
.include @netlist
.param lowgain=@lowgain f_if=@f_if base_p=@base_p base_n=@base_n emitter=@emitter
.param branch_a=@branch_a branch_b=@branch_b
.include @decks/quad.inc
@nodeset

.control
@phases
.endc
.end
