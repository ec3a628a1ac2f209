.subckt navband_if_buffer vcc gnd if_q_p if_q_n if_p if_n

* emitter followers
xq_p follow_p if_q_p if_p gnd npn13G2 Nx=2 ; 1 mA, Nx=2 keeps rb noise and drop low
xq_n follow_n if_q_n if_n gnd npn13G2 Nx=2 ; matched to xq_p
xr_pull_p if_p gnd gnd rppd w=1e-6 l=8.3e-6 b=0 ; 2.2 kohm, about 0.9 mA at 2.0 V
xr_pull_n if_n gnd gnd rppd w=1e-6 l=8.3e-6 b=0 ; matched to xr_pull_p

* if filter, in two antiparallel halves so each node carries one bottom plate
* the 0.3 pF adds to the quad's 0.2 pF and takes the low range's sum product down
xc_filter_p if_q_p if_q_n cap_cmim w=10e-6 l=10e-6 ; 0.15 pF
xc_filter_n if_q_n if_q_p cap_cmim w=10e-6 l=10e-6 ; 0.15 pF

* collector cascodes
* each follower's collector sits one vbe below vcc, so its vce is vcc less its own base and
* follows the load drop instead of the IF swing
xq_cascode_p vcc vcc follow_p gnd npn13G2 Nx=2 ; matched to xq_p, so the two vbe cancel
xq_cascode_n vcc vcc follow_n gnd npn13G2 Nx=2 ; matched to xq_n

* estimated wire loads
c_wire_if_p if_p gnd 10f
c_wire_if_n if_n gnd 10f
c_wire_follow_p follow_p gnd 5f
c_wire_follow_n follow_n gnd 5f
.ends navband_if_buffer
