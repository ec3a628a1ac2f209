.subckt navband_if_buffer vcc gnd if_q_p if_q_n if_p if_n

* emitter followers
xq_p follow_c if_q_p if_p gnd npn13G2 Nx=2 ; 1 mA, Nx=2 keeps rb noise and drop low
xq_n follow_c if_q_n if_n gnd npn13G2 Nx=2 ; matched to xq_p
xr_pull_p if_p gnd gnd rppd w=1e-6 l=8.3e-6 b=0 ; 2.2 kohm, about 0.9 mA at 2.0 V
xr_pull_n if_n gnd gnd rppd w=1e-6 l=8.3e-6 b=0 ; matched to xr_pull_p

* shared collector drop
xr_collector vcc follow_c gnd rsil w=2e-6 l=63e-6 b=0 ; 220 ohm keeps vce under 1.5 V at 3.6 V with wcs loads hot, common mode only

* estimated wire loads
c_wire_if_p if_p gnd 10f
c_wire_if_n if_n gnd 10f
c_wire_follow_c follow_c gnd 5f
.ends navband_if_buffer
