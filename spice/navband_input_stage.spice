.subckt navband_input_stage gnd rf vb_cb branch_a branch_b

* dc block
xc_block rf_in rf cap_cmim w=73e-6 l=73e-6 ; 8 pF, about 4 ohm in band

* common-base branch
xq_cb branch_a vb_cb e_cb gnd npn13G2 Nx=4 ; copied by the bias replica
xr_e e_cb rf_in gnd rsil w=4e-6 l=30.8e-6 b=0 ; 56 ohm with heads, 4 um for matching

* mirror and cascode
xq_d rf_in rf_in e_d gnd npn13G2 Nx=4 ; matched to xq_m
xr_s e_d gnd gnd rsil w=4e-6 l=30.8e-6 b=0 ; matched to xr_m and xr_e
xq_m c_m rf_in e_m gnd npn13G2 Nx=4 ; 1:1 mirror
xr_m e_m gnd gnd rsil w=4e-6 l=30.8e-6 b=0 ; 56 ohm, as xr_e
xq_cc branch_b vb_cb c_m gnd npn13G2 Nx=4 ; same device and base as xq_cb

* estimated wire loads
c_wire_rf rf gnd 10f
c_wire_rf_in rf_in gnd 10f
c_wire_vb_cb vb_cb gnd 8f
c_wire_branch_a branch_a gnd 8f
c_wire_branch_b branch_b gnd 8f
.ends navband_input_stage
