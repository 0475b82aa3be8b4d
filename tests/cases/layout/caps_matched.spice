* ota, extracted by Magic, cut down to a few wires with round values
.subckt ota vdd vss vip vin oa_p oa_n sense_p sense_n vcm vbn vbs
X0 tail vip d1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=2
X1 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=2
Cw0 vip vss 2e-15
Cw1 vss vin 2.5f
Cw2 vip tail 5.1e-15
Cw3 vin tail 2.0e-15
Cw4 vip vin 1.0e-15
Cw5 d1 vip 0.5e-15
Cw6 d2 vin 1.2e-15
Cw7 d1 vss 3.0e-15
Cw8 d2 vss 3.0e-15
Cw9 d1 d2 4.0e-15
Cw10 d1 vdd 6e-15
Cw11 d2 vdd 0.006p
Cw12 d1 oa_p 0.3e-15
Cw13 oa_p vss 5e-15
Cw14 oa_n vss 5e-15
Cw15 oa_p cs 1.0e-15
Cw16 oa_n cs 1.0e-15
Cw17 cs oa_p 0.25e-15
Cw18 sense_p vss 1e-15
Cw19 sense_n vss 1e-15
Cw20 sense_p sense_n
+ 0.4e-15
Cw21 vip vip 9e-15
.ends
