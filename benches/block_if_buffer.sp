block_if_buffer: voltage gain of the IF buffer into the IF load at 150 MHz
.include ../spice/navband_if_buffer.spice
.param f_if=150e6 if_drive=10e-3

* the if nodes sit about 0.32 V under the core supply, which the header holds near vdd
.param if_bias={vdd-0.32}

vcc vcc 0 {vdd}
vabsent absent 0 0

* differential drive at the if nodes, 20 mV peak between them
vif_p if_q_p 0 dc {if_bias} sin({if_bias} {if_drive} {f_if})
vif_n if_q_n 0 dc {if_bias} sin({if_bias} {-if_drive} {f_if})

xdut vcc 0 if_q_p if_q_n if_p if_n absent navband_if_buffer

* if load, as the mixer benches draw it
xr_load if_p if_n 0 rppd w=2e-6 l=7.48e-6 b=0
xc_load if_p if_n cap_cmim w=18.2e-6 l=18.2e-6

* 20 ns settling, then three if periods at 10 ps: 2001 points
.control
tran 10p 40n 20n 10p
linearize v(if_q_p) v(if_q_n) v(if_p) v(if_n)
write if_buffer.raw
.endc
.end
