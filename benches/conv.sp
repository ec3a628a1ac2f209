conv: 5.15 GHz downconversion, gain, spectrum and supply current
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-30 lo_dbm=-5 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}

* route capacitance of the floorplan on the IF nodes, quad to IF buffer: 0 in every row
.param route_if=0
c_route_if_p xdut.if_q_p 0 {route_if}
c_route_if_n xdut.if_q_n 0 {route_if}

* branch current reference, same rppd as the mirror emitter resistors
ir_reference 0 r_reference 0.5m
xr_reference r_reference 0 0 rppd w=10e-6 l=1.6e-6 b=0

* ngspice's homotopy from zero found no operating point at the slow_hot crossing (ss, wcs, 3.0 V,
* 105 C, high range), so the deck gives it the active state, as the s11 deck does
.nodeset v(xdut.standby)=0 v(xdut.vcc_on)={vdd} v(xdut.absent)=0 v(xdut.xbias.present)={vdd} v(xdut.xbias.sensed)={vdd}

* 5 ns settling, then one 20 ns common period of lo, rf and if: 10001 points at 2 ps, which read
* the gain within 0.006 dB and the line margin within 0.08 dB of 10 ns settling at 1 ps
.control
tran 2p 25n 5n 2p
linearize v(if_p) v(if_n) v(rf) i(vvcc) v(r_reference) v(xdut.xinput.e_d) v(xdut.xinput.e_m)
write conv.raw
.endc
.end
