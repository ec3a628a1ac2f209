standby_signals: supply current and stress in standby with the LO and RF running
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-12 lo_dbm=0 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param iref_start=0 iref_final=0

* the unbiased input stage rectifies the RF at the pin, so the current is taken with the signals on;
* 5 ns settling, then one 20 ns common period at 2 ps

* ngspice's homotopy from zero does not reach the standby state at 105 C, so the deck starts
* it from that state: header gate at vcc, core supply at gnd, the decision at absent
.nodeset v(xdut.standby)={vdd} v(xdut.vcc_on)=0 v(xdut.xbias.sense_x)={vdd} v(xdut.xbias.absent)={vdd} v(xdut.xbias.present)=0 v(xdut.xbias.sensed)=0

.control
shell python3 $ROOT/benches/save_list.py vce_supply
source save_list.ngs
save $post_nodes
tran 2p 25n 5n 2p
write standby_signals.raw
.endc
.end
