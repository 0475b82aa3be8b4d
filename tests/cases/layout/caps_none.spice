* devices only, as with cthresh set high
.subckt ota vdd vss vip vin
X0 tail vip d1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
.ends
