* The cells of bench vce
.subckt core vcc gnd in out
Xq_in mid in e_in gnd npn13g2 nx=4
Xq_out out mid gnd gnd npn13g2 nx=2
X0 e_in gnd gnd rppd l=1.6u w=10u b=0
X1 vcc out gnd rsil l=20u w=2u b=0
.ends core
