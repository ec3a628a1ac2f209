model_devices: thermal noise of the kit's rsil, rppd and a fully-on sg13_hv_nmos
.include @header

iprobe_rsil 0 rsil_end dc 0 ac 1
xr_rsil rsil_end 0 0 rsil w=2e-6 l=172e-6 b=0
iprobe_rppd 0 rppd_end dc 0 ac 1
xr_rppd rppd_end 0 0 rppd w=2e-6 l=7.48e-6 b=0

* as the bias block's leg switches, gate on vcc and no drain current
iprobe_nmos 0 nmos_drain dc 0 ac 1
vgate gate 0 {vdd}
xm_switch nmos_drain gate 0 0 sg13_hv_nmos w=100e-6 l=0.45e-6 ng=10 ad=17e-12 as=20.4e-12 pd=106.8e-6 ps=128.2e-6

.control
ac lin 1 @frequency @frequency
write devices_ac.raw v(rsil_end) v(rppd_end) v(nmos_drain)
noise v(rsil_end) iprobe_rsil lin 1 @frequency @frequency
write devices_rsil.raw
noise v(rppd_end) iprobe_rppd lin 1 @frequency @frequency
write devices_rppd.raw
noise v(nmos_drain) iprobe_nmos lin 1 @frequency @frequency
write devices_nmos.raw
.endc
.end
