wake: iref stepped on from standby while the LO and RF run, collector-emitter stress
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-12 lo_dbm=0 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param iref_start=0 t_iref_delay=10e-9 t_iref_ramp=10e-9 iref_final=200e-6

* the operating point has iref absent; iref rises in 10 ns at 10 ns and the bias and the LO
* come up within about 60 ns; 120 ns at 5 ps steps keeps 40 points an LO period for the peaks

* ngspice's homotopy from zero does not reach the standby state at 105 C, so the deck starts
* it from that state: header gate at vcc, core supply at gnd, the decision at absent
.nodeset v(xdut.standby)={vdd} v(xdut.vcc_on)=0 v(xdut.xbias.sense_x)={vdd} v(xdut.absent)={vdd} v(xdut.xbias.present)=0 v(xdut.xbias.sensed)=0

.control
shell python3 $ROOT/benches/save_list.py vce
source save_list.ngs
save $post_nodes
tran 5p 120n 0 5p
write wake.raw
.endc
.end
