twotone: third-order intermodulation of two tones 140 and 160 MHz above the lo
.include ../spice/navband_micromixer.spice
.param f_lo=5e9 lowgain=0 lo_dbm=-5 tone_dbm=-300
.param f_one={f_lo+140e6} f_two={f_lo+160e6}
.param tone_emf={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))*(tone_dbm > -200)}

* supply, reference and range pin
vvcc vcc 0 {vdd}
vref_supply ref_supply 0 {vdd}
iiref ref_supply iref 200e-6
vlowgain lowgain_drive 0 {lowgain*vdd}
rlowgain lowgain_drive lowgain 1k

* both tones in series behind the one 50 ohm source, so each sees the pin as a single tone would
vtone_one tone_mid 0 sin(0 {tone_emf} {f_one})
vtone_two rf_emf tone_mid sin(0 {tone_emf} {f_two})
rrf rf_emf rf 50

* lo from 2 x 50 ohm, -5 dBm available
.param lo_emf={0.5*sqrt(8*100*1e-3*pwr(10, lo_dbm/10))}
vlo_p lo_emf_p 0 sin(0 {lo_emf} {f_lo})
vlo_n lo_emf_n 0 sin(0 {-lo_emf} {f_lo})
rlo_p lo_emf_p lo_p 50
rlo_n lo_emf_n lo_n 50

* if load
xr_load if_p if_n 0 rppd w=2e-6 l=7.48e-6 b=0
xc_load if_p if_n cap_cmim w=18.2e-6 l=18.2e-6

xdut vcc 0 rf lo_p lo_n if_p if_n iref lowgain navband_micromixer

* two levels 6 dB apart for the slope, each 5 ns settling and one 50 ns common period of
* the tones and the lo: 50001 points at 1 ps each
.control
foreach level -26 -20
  alterparam tone_dbm = $level
  reset
  tran 1p 55n 5n 1p
  linearize v(if_p) v(if_n) v(rf_emf)
  write twotone_{$level}.raw
  destroy all
end
.endc
.end
