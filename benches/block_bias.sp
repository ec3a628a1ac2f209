block_bias
.include ../spice/navband_bias.spice
.param lowgain=0 iref_on=1

* supply, reference and range
vvcc vcc 0 {vdd}
vsense_idd vcc vcc_bias 0
iiref vcc iref dc {200e-6*iref_on}
vlowgain lowgain 0 {lowgain*vdd}

xbias vcc_bias 0 iref lowgain vb_cb vb_quad vb_lo vcc_on standby absent navband_bias

* copy of the input branch, quad on top with its loads
xq_cb cb_c vb_cb cb_e 0 npn13G2 Nx=4
xr_cb cb_e rf_in 0 rppd w=10e-6 l=1.6e-6 b=0
xq_d rf_in rf_in d_e 0 npn13G2 Nx=4
xr_d d_e 0 0 rppd w=10e-6 l=1.6e-6 b=0
xq_m m_c rf_in m_e 0 npn13G2 Nx=4
xr_m m_e 0 0 rppd w=10e-6 l=1.6e-6 b=0
xq_cc cc_c vb_cb m_c 0 npn13G2 Nx=4
vsense_a quad_a cb_c 0
vsense_b quad_b cc_c 0
xr_base1 vb_quad base1 0 rppd w=1e-6 l=19e-6 b=0
xr_base2 vb_quad base2 0 rppd w=1e-6 l=19e-6 b=0
xr_base3 vb_quad base3 0 rppd w=1e-6 l=19e-6 b=0
xr_base4 vb_quad base4 0 rppd w=1e-6 l=19e-6 b=0
xq_quad1 if_a base1 quad_a 0 npn13G2 Nx=2
xq_quad2 if_b base2 quad_a 0 npn13G2 Nx=2
xq_quad3 if_a base3 quad_b 0 npn13G2 Nx=2
xq_quad4 if_b base4 quad_b 0 npn13G2 Nx=2
xr_load_a if_a load_cm 0 rsil w=2e-6 l=172e-6 b=0
xr_load_b if_b load_cm 0 rsil w=2e-6 l=172e-6 b=0
xr_common vcc_on load_cm 0 rsil w=2e-6 l=42.5e-6 b=0

* lo pair base current and vbe reference
ilo_base vb_lo 0 dc 20e-6
ivbe vcc vbe_ref dc 0.25e-3
xq_vbe vbe_ref vbe_ref 0 0 npn13G2 Nx=2

.control
* the deck's own case
op
let vbcb = v(vb_cb)
let vbquad = v(vb_quad)
let vbe = v(vbe_ref)
let law = (v(vcc_on) - 0.45 + vbcb - vbe)/2 + vbe - 0.02
let err = vbquad - law
let vblo = v(vb_lo)
let branch = i(vsense_a)*1000
let idd = i(vsense_idd)*1000
let vce_quad = v(if_a) - v(quad_a)
let vce_cb = v(quad_a) - v(cb_e)
echo "vb_cb_v = $&vbcb"
echo "vb_quad_v = $&vbquad"
echo "vb_quad_law_err_v = $&err"
echo "vb_lo_v = $&vblo"
echo "branch_ma = $&branch"
echo "idd_ma = $&idd"
echo "vce_quad_v = $&vce_quad"
echo "vce_cb_v = $&vce_cb"

* low range
alterparam lowgain=1
reset
op
let vbcb = v(vb_cb)
let vbquad = v(vb_quad)
let vbe = v(vbe_ref)
let law = (v(vcc_on) - 0.45 + vbcb - vbe)/2 + vbe - 0.02
let err = vbquad - law
let vblo = v(vb_lo)
let branch = i(vsense_a)*1000
let idd = i(vsense_idd)*1000
let vce_quad = v(if_a) - v(quad_a)
let vce_cb = v(quad_a) - v(cb_e)
echo "vb_cb_low_v = $&vbcb"
echo "vb_quad_low_v = $&vbquad"
echo "vb_quad_law_err_low_v = $&err"
echo "vb_lo_low_v = $&vblo"
echo "branch_low_ma = $&branch"
echo "idd_low_ma = $&idd"
echo "vce_quad_low_v = $&vce_quad"
echo "vce_cb_low_v = $&vce_cb"

* reference absent: standby, high range
* the unpowered core leaves the drawn block's standby operating point to ngspice's transient
* fallback, which stopped at slow_cold once the mirror's gate had its cap, so the state is reached by
* a transient from zero and read at its end, as the standby bench reads it
alterparam lowgain=0
alterparam iref_on=0
reset
tran 5n 2u 0 5n uic
let last = length(v(vcc_on)) - 1
let von = v(vcc_on)[last]
let idd = i(vsense_idd)[last]*1e6
echo "vcc_on_standby_v = $&von"
echo "idd_standby_ua = $&idd"
.endc
.end
