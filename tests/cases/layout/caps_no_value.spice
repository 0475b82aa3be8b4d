* a capacitor cut off after its nodes
.subckt ota vdd vss vip vin
Cw0 vip vss
.ends
