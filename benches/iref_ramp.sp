iref_ramp: iref ramped through the decision threshold from standby while the LO and RF run
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=4.75e9 lowgain=0 rf_dbm=-12 lo_dbm=0 rf_ac=0
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}
.param iref_start=0 t_iref_delay=1e-9 t_iref_ramp=520e-9 iref_final=104e-6

* a second source steps 96 uA (48 % of iref) on in 1 ns, in parallel with the bench's ramp
iiref_step ref_supply iref pwl(0 0 1n 96u)

* ngspice's homotopy from zero does not reach the standby state at 105 C, so the deck starts
* it from that state: header gate at vcc, core supply at gnd, the decision at absent
.nodeset v(xdut.standby)={vdd} v(xdut.vcc_on)=0 v(xdut.xbias.sense_x)={vdd} v(xdut.absent)={vdd} v(xdut.xbias.present)=0 v(xdut.xbias.sensed)=0

* iref rises at 200 uA/us, the rate of a ramp from 0 to 200 uA over 1 us. Below the decision's
* threshold (48 to 66 % of iref) the mixer stays in standby, so iref steps to 48 % in 1 ns and
* ramps from there; the core supply is up 80 to 230 ns later and the run ends at 300 ns with
* iref at 78 %, after the core has woken; 10 ps steps keep 21 points an LO period
.control
shell python3 $ROOT/benches/save_list.py vce
source save_list.ngs
save $post_nodes
tran 10p 300n 0 10p
write iref_ramp.raw
.endc
.end
