block_input_stage
.include ../spice/navband_input_stage.spice

* 50 ohm rf port
vsource source 0 dc 0 ac 1
rsource source rf 50

xinput 0 rf vb_cb branch_a branch_b navband_input_stage
vcb vb_cb 0 dc 1.71

* branch current sense
vsense_a quad_a branch_a 0
vsense_b quad_b branch_b 0

* switching quad stand-in with the lo at rest
vcc vcc 0 dc {vdd}
xq_a1 if_p vb_quad quad_a 0 npn13G2 Nx=2
xq_a2 if_n vb_quad quad_a 0 npn13G2 Nx=2
xq_b1 if_p vb_quad quad_b 0 npn13G2 Nx=2
xq_b2 if_n vb_quad quad_b 0 npn13G2 Nx=2
xr_load_p if_p load_cm 0 rsil w=2e-6 l=172e-6 b=0
xr_load_n if_n load_cm 0 rsil w=2e-6 l=172e-6 b=0
xr_common vcc load_cm 0 rsil w=2e-6 l=42.5e-6 b=0

* low-range shunts to vcc, open in the high range
rshunt_p if_p vcc 1e9
rshunt_n if_n vcc 1e9

* quad base on the stack-split law
* the replica runs at the input devices' current density, so v(vb_cb) - v(vbe_rep) is their emitter voltage
irep 0 vbe_rep dc 0.25m
xq_rep vbe_rep vbe_rep 0 0 npn13G2 Nx=2
bquad vb_quad 0 v = (v(if_p) + v(if_n))/4 + (v(vb_cb) + v(vbe_rep))/2 - 0.02

.control
* high range, vb_cb found by a sweep
dc vcb 1.4 2.3 2m
meas dc vbcb_v find v(vb_cb) when i(vsense_a)=0.5e-3
set vbcb_high = $&vbcb_v
alter vcb dc = $vbcb_high
op
let ibranch_a = i(vsense_a)*1000
let ibranch_b = i(vsense_b)*1000
let vce_cb = v(branch_a) - v(xinput.e_cb)
let vce_d = v(xinput.rf_in) - v(xinput.e_d)
let vce_m = v(xinput.c_m) - v(xinput.e_m)
let vce_cc = v(branch_b) - v(xinput.c_m)
let v_rf_in = v(xinput.rf_in)
let v_e_cb = v(xinput.e_cb)
let vce_quad = v(if_p) - v(quad_a)
echo "ibranch_a_ma = $&ibranch_a"
echo "ibranch_b_ma = $&ibranch_b"
echo "vce_cb_v = $&vce_cb"
echo "vce_d_v = $&vce_d"
echo "vce_m_v = $&vce_m"
echo "vce_cc_v = $&vce_cc"
echo "v_rf_in_v = $&v_rf_in"
echo "v_e_cb_v = $&v_e_cb"
echo "vb_quad_v = $&v(vb_quad)"
echo "vce_quad_v = $&vce_quad"
ac lin 21 4.9e9 5.9e9
let s11 = db(2*v(rf) - 1)
let gm = 1000*mag(i(vsense_a) - i(vsense_b))/mag(v(rf))
meas ac s11_db max s11
meas ac gm_ms find gm at=5.15e9

* low range
alter irep dc = 0.375m
alter rshunt_p 1.2k
alter rshunt_n 1.2k
dc vcb 1.4 2.3 2m
meas dc vbcb_low_v find v(vb_cb) when i(vsense_a)=0.75e-3
set vbcb_low = $&vbcb_low_v
alter vcb dc = $vbcb_low
op
let ibranch_a = i(vsense_a)*1000
let ibranch_b = i(vsense_b)*1000
let vce_cb = v(branch_a) - v(xinput.e_cb)
let vce_m = v(xinput.c_m) - v(xinput.e_m)
let vce_cc = v(branch_b) - v(xinput.c_m)
let vce_quad = v(if_p) - v(quad_a)
echo "ibranch_a_low_ma = $&ibranch_a"
echo "ibranch_b_low_ma = $&ibranch_b"
echo "vce_cb_low_v = $&vce_cb"
echo "vce_m_low_v = $&vce_m"
echo "vce_cc_low_v = $&vce_cc"
echo "vce_quad_low_v = $&vce_quad"
ac lin 21 4.9e9 5.9e9
let s11 = db(2*v(rf) - 1)
let gm = 1000*mag(i(vsense_a) - i(vsense_b))/mag(v(rf))
meas ac s11_low_db max s11
meas ac gm_low_ms find gm at=5.15e9
.endc
.end
