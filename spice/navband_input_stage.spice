.subckt navband_input_stage gnd rf vb_cb branch_a branch_b

* dc block
xc_block rf rf_in cap_cmim w=73e-6 l=73e-6 ; 8 pF, about 4 ohm in band

* common-base branch
xq_cb branch_a vb_cb e_cb gnd npn13G2 Nx=4 ; copied by the bias replica
xr_e e_cb rf_in gnd rppd w=10e-6 l=1.6e-6 b=0 ; 49 ohm, rppd because its flat tc holds the match hot

* mirror and cascode
xq_d rf_in rf_in e_d gnd npn13G2 Nx=4 ; matched to xq_m
xr_s e_d gnd gnd rppd w=10e-6 l=1.6e-6 b=0 ; matched to xr_m and xr_e
xq_m c_m rf_in e_m gnd npn13G2 Nx=4 ; 1:1 mirror
xr_m e_m gnd gnd rppd w=10e-6 l=1.6e-6 b=0 ; as xr_e
xq_cc branch_b vb_cb c_m gnd npn13G2 Nx=4 ; same device and base as xq_cb
.ends navband_input_stage
