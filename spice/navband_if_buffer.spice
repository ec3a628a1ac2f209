.subckt navband_if_buffer vcc gnd if_q_p if_q_n if_p if_n standby

* emitter followers
xq_p follow_p if_q_p if_p gnd npn13G2 Nx=2 ; 1 mA, Nx=2 keeps rb noise and drop low
xq_n follow_n if_q_n if_n gnd npn13G2 Nx=2 ; matched to xq_p
xr_pull_p if_p pull_p gnd rppd w=1e-6 l=8.2e-6 b=0 ; 2.17 kohm, with the switch about 0.9 mA at 2.0 V
xr_pull_n if_n pull_n gnd rppd w=1e-6 l=8.2e-6 b=0 ; matched to xr_pull_p
xm_pull_p pull_p active gnd gnd sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2 ad=1.9e-12 as=3.4e-12 pd=10.8e-6 ps=21.6e-6 ; about 30 ohm, opens the follower in standby
xm_pull_n pull_n active gnd gnd sg13_hv_nmos w=10e-6 l=0.45e-6 ng=2 ad=1.9e-12 as=3.4e-12 pd=10.8e-6 ps=21.6e-6 ; matched to xm_pull_p

* if filter, in two antiparallel halves so each node carries one bottom plate
* the 0.3 pF adds to the quad's 0.2 pF and takes the low range's sum product down
xc_filter_p if_q_p if_q_n cap_cmim w=10e-6 l=10e-6 ; 0.15 pF
xc_filter_n if_q_n if_q_p cap_cmim w=10e-6 l=10e-6 ; 0.15 pF

* collector cascodes
* each follower's collector sits one vbe below vcc, so its vce is vcc less its own base and
* follows the load drop instead of the IF swing
xq_cascode_p vcc vcc follow_p gnd npn13G2 Nx=2 ; matched to xq_p, so the two vbe cancel
xq_cascode_n vcc vcc follow_n gnd npn13G2 Nx=2 ; matched to xq_n

* standby clamp
* with the loads open the IF nodes would float up to vcc, and the quad and common-base device
* cannot share that under 1.5 V each, so a pmos diode holds each node a threshold below vcc
xm_clamp_switch_p clamp_p active vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; on in standby only
xm_clamp_p if_q_p if_q_p clamp_p vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; diode, a threshold below vcc at a microamp
xm_clamp_switch_n clamp_n active vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; matched to xm_clamp_switch_p
xm_clamp_n if_q_n if_q_n clamp_n vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; matched to xm_clamp_p
xr_bleed_p if_q_p gnd gnd rhigh w=0.5e-6 l=700e-6 b=0 ; 1.9 Mohm gives the clamp its microamp
xr_bleed_n if_q_n gnd gnd rhigh w=0.5e-6 l=700e-6 b=0 ; matched to xr_bleed_p

* standby inverter
xm_active_p active standby vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68e-6 ps=4.68e-6 ; static gate drive only
xm_active_n active standby gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 ad=0.34e-12 as=0.34e-12 pd=2.68e-6 ps=2.68e-6 ; static gate drive only

* estimated wire loads
c_wire_if_p if_p gnd 10f
c_wire_if_n if_n gnd 10f
c_wire_follow_p follow_p gnd 5f
c_wire_follow_n follow_n gnd 5f
c_wire_active active gnd 5f
.ends navband_if_buffer
