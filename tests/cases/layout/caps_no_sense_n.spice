* the pair sense_p and sense_n lost one net
.subckt ota vdd vss vip vin oa_p oa_n sense_p
Cw0 vip vss 2e-15
Cw1 vin vss 2e-15
Cw2 d1 vss 3e-15
Cw3 d2 vss 3e-15
Cw4 oa_p vss 5e-15
Cw5 oa_n vss 5e-15
Cw6 sense_p vss 1e-15
.ends
