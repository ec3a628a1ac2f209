* defaults, overridden by lines after this include
.param f_lo=5e9 lowgain=0 rf_dbm=-30 lo_dbm=-5 rf_ac=0
.param vcc_start={vdd} t_vcc_ramp=1e-9
.param iref_start=200e-6 t_iref_delay=0 t_iref_ramp=1e-9 iref_final=200e-6
.param lowgain_start={lowgain} t_lowgain_switch=1 t_lowgain_edge=1e-9
.param ripple=0 f_ripple=5.15e9

* supply, reference and range pin
vvcc vcc_source 0 pwl(0 {vcc_start} {t_vcc_ramp} {vdd})
vripple vcc vcc_source sin(0 {ripple} {f_ripple})
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref pwl(0 {iref_start} {t_iref_delay} {iref_start} {t_iref_delay+t_iref_ramp} {iref_final})
vlowgain lowgain_drive 0 pwl(0 {lowgain_start*vdd} {t_lowgain_switch} {lowgain_start*vdd} {t_lowgain_switch+t_lowgain_edge} {lowgain*vdd})
rlowgain lowgain_drive lowgain 1k

* rf from 50 ohm; emf peak from available power, with a second tone of the same level in
* series behind the same resistor for intermodulation, silent unless two_tone is set
* every deck repeats the rf_drive_dbm and lo_drive_dbm lines, because signoff sets rf_dbm and
* lo_dbm only in a deck that names {rf_dbm} and {lo_dbm} itself
.param f_rf={f_lo+150e6} f_two={f_lo+160e6} two_tone=0
.param rf_drive_dbm={rf_dbm}
.param rf_emf={sqrt(8*50*1e-3*pwr(10, rf_drive_dbm/10))*(rf_drive_dbm > -200)}
vrf tone_mid 0 dc 0 ac {rf_ac} sin(0 {rf_emf} {f_rf})
vrf_two rf_emf tone_mid dc 0 sin(0 {rf_emf*two_tone} {f_two})
rrf rf_emf rf 50

* lo from 2 x 50 ohm, -5 dBm available
.param lo_drive_dbm={lo_dbm}
.param lo_emf={0.5*sqrt(8*100*1e-3*pwr(10, lo_drive_dbm/10))*(lo_drive_dbm > -200)}
vlo_p lo_emf_p 0 sin(0 {lo_emf} {f_lo})
vlo_n lo_emf_n 0 sin(0 {-lo_emf} {f_lo})
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

* if load
xr_load if_p if_n 0 rppd w=2e-6 l=7.48e-6 b=0
xc_load if_p if_n cap_cmim w=18.2e-6 l=18.2e-6

* 1 with the bias block and the LO buffer simulated from their schematics, 0 with their extractions
.param port_wiring=1
xdut vcc 0 rf lo_p lo_n if_p if_n iref lowgain navband_micromixer port_wiring={port_wiring}
