vce: collector-emitter stress with lo at -5 dBm and rf at -12 dBm
.include ../spice/navband_micromixer.spice
.include benches/mixer_bench.inc
.param f_lo=5e9 lowgain=0 rf_dbm=-12 lo_dbm=-5 rf_ac=0 iref_on=1
.param rf_drive_dbm={rf_dbm} lo_drive_dbm={lo_dbm}

* 5 ns settling, then one 6.67 ns IF period, near whose peak the IF holds for many LO periods: the
* largest stress over the first IF period was within 0.9 mV of that over the 20 ns common period of
* LO, RF and IF in 16 runs at fast_hot
* peaks stay at 1 ps: a 2 ps step read them up to 4 mV low. Runs that start from standby, where
* every npn13G2 of the core is unpowered and the largest stress is under 0.9 V, take 5 ps steps,
* 42 points an LO period at 4.75 GHz
* the supply current is kept too, for the standby current with the signals running
* only the terminals of every npn13G2 in the netlist simulated are kept, listed from run.sp and cells.spice

* with iref below full scale the run starts from standby, the state that the decision holds there
* (it reads present only above 48 to 66 % of iref): the operating point has iref absent, with the
* standby state given to ngspice, whose homotopy from zero does not reach it at 105 C, and iref
* rises to its level in 1 ns at the start, 5 ns before the window
.param standby_start={iref_on < 0.9}
.param iref_start={200e-6*iref_on*(1-standby_start)} iref_final={200e-6*iref_on}
.csparam vce_step={1e-12*(1+4*standby_start)} vce_stop={5e-9+1/150e6}
.nodeset v(xdut.standby)={vdd*standby_start} v(xdut.vcc_on)={vdd*(1-standby_start)} v(xdut.xbias.sense_x)={vdd*standby_start} v(xdut.absent)={vdd*standby_start} v(xdut.xbias.present)={vdd*(1-standby_start)}

.control
shell python3 $ROOT/benches/save_list.py vce_supply
source save_list.ngs
save $post_nodes
echo "time step $&vce_step s"
tran $&vce_step $&vce_stop 5n $&vce_step
write vce.raw
.endc
.end
