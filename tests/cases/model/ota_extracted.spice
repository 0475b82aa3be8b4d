* ota in the layout of an extraction, devices renumbered and some with source and drain swapped
.subckt ota vdd vss vip vin oa_p oa_n sense_p sense_n vcm vbn vbs
X0 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.08 pd=6.36 as=1.08 ps=6.36 w=6 l=2
X1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.144 pd=1.16 as=0.144 ps=1.16 w=0.8 l=0.8
X2 vdd d2 d1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.144 pd=1.16 as=0.144 ps=1.16 w=0.8 l=0.8
X3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.144 pd=1.16 as=0.144 ps=1.16 w=0.8 l=0.8
X4 vdd d1 d1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.144 pd=1.16 as=0.144 ps=1.16 w=0.8 l=0.8
X5 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.144 pd=1.16 as=0.144 ps=1.16 w=0.8 l=0.8
X6 vdd d1 oa_p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.144 pd=1.16 as=0.144 ps=1.16 w=0.8 l=0.8
X7 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=2
X8 d2 sg vss vss sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.7 as=0.35 ps=2.7 w=1 l=1
.ends
