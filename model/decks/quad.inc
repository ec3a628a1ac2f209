vvcc vcc 0 {vdd}
vlowgain lowgain 0 {lowgain*vdd}

* quad bases held at one instant of the lo
vbase_p lo_q_p 0 {base_p}
vbase_n lo_q_n 0 {base_n}

* silent branch currents at the input stage's operating point, with a differential part
* the dc part comes through 100 kohm from below ground, since ideal sinks on the emitters
* leave the hot operating point without convergence
vsink_a sink_a 0 {emitter - branch_a*100e3}
rsink_a quad_a sink_a 100e3 noisy=0
vsink_b sink_b 0 {emitter - branch_b*100e3}
rsink_b quad_b sink_b 100e3 noisy=0
ibranch_a quad_a 0 dc 0 ac 0.5
ibranch_b quad_b 0 dc 0 ac -0.5

xquad vcc 0 lo_q_p lo_q_n quad_a quad_b lowgain 0 if_q_p if_q_n navband_quad
xif vcc 0 if_q_p if_q_n if_p if_n 0 navband_if_buffer

* if load
xr_load if_p if_n 0 rppd w=2e-6 l=7.48e-6 b=0
xc_load if_p if_n cap_cmim w=18.2e-6 l=18.2e-6
