.param icm_ua=0
.subckt column_load inp inn vss
* Source capacitance and leakage of one array column on each input
cs_p inp vss 2p
cs_n inn vss 2p
rs_p inp vss 10meg
rs_n inn vss 10meg
* Common-mode column current drawn out of each input (negative: pushed in), icm_ua in uA
icm_p inp vss dc {icm_ua * 1e-6}
icm_n inn vss dc {icm_ua * 1e-6}
.ends
