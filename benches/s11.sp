s11: RF-pin return loss over 4.9 to 5.9 GHz
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-300 lo_dbm=-300 rf_ac=1

* route capacitance of the floorplan at the rf pin and on the branch nodes: 0 in every row
.param route_rf=0 route_branch=0
c_route_rf rf 0 {route_rf}
c_route_branch_a xdut.branch_a 0 {route_branch}
c_route_branch_b xdut.branch_b 0 {route_branch}

* ngspice's homotopy from zero missed the active state once (ss, wcs, 3.0 V, 105 C, low range), so
* the deck gives it: header gate at gnd, core supply at vcc, the decision at present
.nodeset v(xdut.standby)=0 v(xdut.vcc_on)={vdd} v(xdut.absent)=0 v(xdut.xbias.present)={vdd} v(xdut.xbias.sensed)={vdd}

* 101 points across the band, lo held at its dc point
.control
ac lin 101 4.9e9 5.9e9
write s11.raw v(rf) v(rf_emf)
.endc
.end
