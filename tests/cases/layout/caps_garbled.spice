* a value that is no number
.subckt ota vdd vss vip vin
Cw0 vip vss 2x15
.ends
