block_lo_buffer: lo amplitude at the quad bases, input match, vce and supply current
.include ../spice/navband_lo_buffer.spice
.param f_lo=4.75e9 lo_dbm=-5
.param route_lo_q=0 route_collector=0
.param lo_drive_dbm={lo_dbm}
.param lo_emf={0.5*sqrt(8*100*1e-3*pwr(10, lo_drive_dbm/10))}

* bias references track vdd as the bias block does; vb_quad is the
* stack-split law with the 27 c vbe of 0.83 v, so it does not follow temperature
.param vb_lo_dc={vdd-0.35}
.param vb_quad_dc={(vdd-0.45+0.88)/2+0.83-0.02}

vcc vcc 0 {vdd}
vlo vb_lo 0 {vb_lo_dc}
vquad vb_quad 0 {vb_quad_dc}
venable lo_enable 0 {vdd-0.3}

* lo source, 100 ohm differential, -5 dbm available unless set
vsrc_p emf_p 0 dc 0 sin(0 {lo_emf} {f_lo})
vsrc_n emf_n 0 dc 0 sin(0 {-lo_emf} {f_lo})
rsrc_p emf_p lo_p 50
rsrc_n emf_n lo_n 50

xdut vcc 0 lo_p lo_n vb_lo vb_quad lo_enable lo_q_p lo_q_n navband_lo_buffer

* route capacitance outside the cell on the quad bases, and more on the collectors for the
* lo_route sweep, which an extracted netlist cannot take as a parameter
c_route_lo_q_p lo_q_p 0 {route_lo_q}
c_route_lo_q_n lo_q_n 0 {route_lo_q}
c_route_collector_p xdut.collector_p 0 {route_collector}
c_route_collector_n xdut.collector_n 0 {route_collector}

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

* 3 ns settling, then 4 ns (19 periods at 4.75 GHz, 23 at 5.75 GHz): 7001 points at 1 ps
.control
op
echo "op_tail_v = $&v(xdut.tail)"
echo "op_collector_v = $&v(xdut.collector_p)"
echo "op_quad_base_v = $&v(lo_q_p)"
shell python3 $ROOT/benches/save_list.py lo_buffer
source save_list.ngs
save $post_nodes
tran 1p 7n 3n 1p
linearize
write lo_buffer.raw
.endc
.end
