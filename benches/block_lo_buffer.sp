block_lo_buffer: lo amplitude at the quad bases, pair vce and supply current
.include ../spice/navband_lo_buffer.spice
.param f_lo=4.75e9

* bias references track vdd as the bias block does; vb_quad is the
* stack-split law with the 27 c vbe of 0.83 v, so it does not follow temperature
.param vb_lo_dc={vdd-0.35}
.param vb_quad_dc={(vdd-0.45+0.88)/2+0.83+0.05}

vcc vcc 0 {vdd}
vlo vb_lo 0 {vb_lo_dc}
vquad vb_quad 0 {vb_quad_dc}
vfreq freq 0 {f_lo}

* lo source, 100 ohm differential, -5 dbm available
vsrc_p emf_p 0 dc 0 sin(0 0.2515 {f_lo})
vsrc_n emf_n 0 dc 0 sin(0 -0.2515 {f_lo})
rsrc_p emf_p lo_p 50
rsrc_n emf_n lo_n 50

xdut vcc 0 lo_p lo_n vb_lo vb_quad lo_q_p lo_q_n navband_lo_buffer

* switching quad stand-in
xq1 if_a lo_q_p emit_a 0 npn13G2 Nx=2
xq2 if_b lo_q_n emit_a 0 npn13G2 Nx=2
xq3 if_a lo_q_n emit_b 0 npn13G2 Nx=2
xq4 if_b lo_q_p emit_b 0 npn13G2 Nx=2
iemit_a emit_a 0 0.5m
iemit_b emit_b 0 0.5m
xrif_a load if_a 0 rsil w=2e-6 l=171e-6 b=0
xrif_b load if_b 0 rsil w=2e-6 l=171e-6 b=0
vload load 0 {vdd-0.15}

* quadrature products for the fundamentals at f_lo
bquad_c quad_c 0 v = v(lo_q_p,lo_q_n)*cos(2*pi*v(freq)*time)
bquad_s quad_s 0 v = v(lo_q_p,lo_q_n)*sin(2*pi*v(freq)*time)
bpin_c pin_c 0 v = v(lo_p,lo_n)*cos(2*pi*v(freq)*time)
bpin_s pin_s 0 v = v(lo_p,lo_n)*sin(2*pi*v(freq)*time)
bcur_c cur_c 0 v = i(vsrc_n)*cos(2*pi*v(freq)*time)
bcur_s cur_s 0 v = i(vsrc_n)*sin(2*pi*v(freq)*time)

.control
save freq lo_q_p lo_q_n lo_p lo_n xdut.collector_p xdut.collector_n xdut.tail
+ quad_c quad_s pin_c pin_s cur_c cur_s vcc#branch vsrc_n#branch

op
let f = v(freq)
echo "op_tail_v = $&v(xdut.tail)"
echo "op_collector_v = $&v(xdut.collector_p)"
echo "op_quad_base_v = $&v(lo_q_p)"

* 3 ns settling, then a whole number of lo periods in about 2 ns
let start = 3e-9
let stop = start + floor(2e-9*f)/f
set start = "$&start"
set stop = "$&stop"
tran 1e-12 $stop 0 1e-12

meas tran quad_ci integ v(quad_c) from=$start to=$stop
meas tran quad_si integ v(quad_s) from=$start to=$stop
meas tran pin_ci integ v(pin_c) from=$start to=$stop
meas tran pin_si integ v(pin_s) from=$start to=$stop
meas tran cur_ci integ v(cur_c) from=$start to=$stop
meas tran cur_si integ v(cur_s) from=$start to=$stop
meas tran idd_avg avg i(vcc) from=$start to=$stop

let window = $stop - $start
let lo_amp = 2/window*sqrt(quad_ci^2+quad_si^2)
let vce_a = vecmax(v(xdut.collector_n)-v(xdut.tail))
let vce_b = vecmax(v(xdut.collector_p)-v(xdut.tail))
let vce_max = vce_a
if vce_b > vce_a
  let vce_max = vce_b
end
let idd = -1000*idd_avg

* input impedance at the fundamental; the current enters lo_p, leaves lo_n
let va = pin_ci
let vb = -pin_si
let ia = cur_ci
let ib = -cur_si
let isq = ia^2+ib^2
let zin_re = (va*ia+vb*ib)/isq
let zin_im = (vb*ia-va*ib)/isq
let gam = sqrt((zin_re-100)^2+zin_im^2)/sqrt((zin_re+100)^2+zin_im^2)
let s11 = 20*log10(gam)

echo "lo_amp_v = $&lo_amp"
echo "vce_max_v = $&vce_max"
echo "idd_ma = $&idd"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
echo "s11_db = $&s11"
.endc
.end
