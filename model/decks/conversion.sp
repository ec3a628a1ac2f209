model_conversion: quad, loads and if buffer converting the input stage's branch currents, lo running
.include @header
.include @netlist
.param lowgain=@lowgain f_lo=@f_lo emitter=@emitter branch_a=@branch_a branch_b=@branch_b
.param lo_emf={0.5*sqrt(8*100*1e-3*pwr(10, -5/10))}

vvcc vcc 0 {vdd}
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref 200e-6
vlowgain lowgain_drive 0 {lowgain*vdd}
rlowgain lowgain_drive lowgain 1k

* lo from 2 x 50 ohm through the lo buffer, as in the mixer
vlo_p lo_emf_p 0 sin(0 {lo_emf} {f_lo})
vlo_n lo_emf_n 0 sin(0 {-lo_emf} {f_lo})
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

xbias vcc 0 iref lowgain vb_cb vb_quad vb_lo lo_enable navband_bias
xlo vcc 0 lo_p lo_n vb_lo vb_quad lo_enable lo_q_p lo_q_n navband_lo_buffer
xquad vcc 0 lo_q_p lo_q_n quad_a quad_b lowgain if_q_p if_q_n navband_quad
xif vcc 0 if_q_p if_q_n if_p if_n navband_if_buffer

* if load
xr_load if_p if_n 0 rppd w=2e-6 l=7.48e-6 b=0
xc_load if_p if_n cap_cmim w=18.2e-6 l=18.2e-6

* branch currents in place of the input stage: the dc part through 100 kohm from below ground,
* as in the static decks, and every line of the input stage's branch currents as a source
vsense_a quad_a branch_a 0
vsense_b quad_b branch_b 0
vsink_a sink_a 0 {emitter - branch_a*100e3}
rsink_a branch_a sink_a 100e3
vsink_b sink_b 0 {emitter - branch_b*100e3}
rsink_b branch_b sink_b 100e3
@sources
@nodeset

.control
save v(if_p) v(if_n) i(vsense_a) i(vsense_b)
tran @step @stop @start @step
linearize v(if_p) v(if_n) i(vsense_a) i(vsense_b)
write conversion_@{run}.raw
.endc
.end
