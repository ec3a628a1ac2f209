.subckt navband_if_buffer vcc gnd if_q_p if_q_n if_p if_n absent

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

* IF node hold on the way into standby: standby is the header gate, at gnd while the core runs, so
* these are off then. When iref goes, the header opens and the core supply falls in about a
* nanosecond; the LO buffer's collectors pull the quad bases down through the coupling caps, the
* quad stops conducting, and without a hold the IF nodes lag the falling supply while the quad
* emitters fall with the bases (1.502 V on the quad, fast_hot, 3.6 V, -40 C)
xm_hold_p if_q_p absent gnd gnd sg13_hv_nmos w=1e-6 l=0.7e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; a few hundred uA pulls the IF node below the falling supply; 4 um pulled it so far that the follower took 1.63 V
xm_hold_n if_q_n absent gnd gnd sg13_hv_nmos w=1e-6 l=0.7e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; matched to xm_hold_p

.ends navband_if_buffer
