vce walk case
.subckt pair vcc gnd in out
xq1 vcc in mid gnd npn13G2 Nx=1
xq2 out mid gnd gnd npn13G2 Nx=2
xr1 mid gnd gnd rsil w=1e-6 l=10e-6
.ends pair
.subckt top vcc gnd a b
xleft vcc gnd a b pair
xright vcc gnd b a pair
.ends top
xdut vcc 0 na nb top
xq_bench vcc na 0 0 npn13G2
.end
