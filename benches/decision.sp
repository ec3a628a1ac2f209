decision: the standby decision's turn-on and fall-back against iref, bias block alone
.include ../spice/navband_bias.spice
.param lowgain=0

* supply, a load of the core's current on vcc_on, and iref ramped up to 200 uA over 10 us and
* down again, slow against the decision, so each crossing reads as a level of iref
vvcc vcc 0 {vdd}
iiref vcc iref_source pwl(0 0 10u 200u 20u 0)
viref_meter iref_source iref 0
vlowgain lowgain 0 {lowgain*vdd}
xbias vcc 0 iref lowgain vb_cb vb_quad vb_lo vcc_on standby absent navband_bias
xr_core vcc_on 0 0 rppd w=10e-6 l=13.1e-6 b=0

* the run starts in standby with iref absent; ngspice's homotopy from zero does not reach that state
* at 105 C, so the deck gives it: header gate at vcc, core supply at gnd, the decision at absent
.nodeset v(standby)={vdd} v(vcc_on)=0 v(xbias.sense_x)={vdd} v(absent)={vdd} v(xbias.present)=0 v(xbias.sensed)=0

.control
save standby viref_meter#branch
tran 5n 20u 0 5n
write decision.raw
.endc
.end
