* run at tt, 3.3 V, 27 C
.include cells.spice
.subckt chip vcc gnd in out
xcore vcc gnd in out core
.ends chip
vvcc vcc 0 3.3
vin in 0 1.0
xdut vcc 0 in out chip
.control
shell python3 save_list.py vce
source save_list.ngs
save $post_nodes
tran 1p 1n
write vce.raw
.endc
.end
