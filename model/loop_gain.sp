* loop_gain: differential loop gain of the closed transimpedance amplifier by Tian's probe
.include benches/column_open.spice
.include benches/column.spice
.include benches/supplies.spice
.include benches/normal_mode.spice
.include benches/nodesets.spice

xdut vdd 0 inp inn outp outn vcm ibias cal equalize strobe trim0 trim1 trim2 trim3 trim4 trim5 comp gate_p gate_n oa_p oa_n oa_p oa_n inp inn column_open
xcol inp inn 0 column_load
cl_p outp 0 1p
cl_n outn 0 1p

* PROBE AT THE OTA GATES
vpd_p gate_p inp dc 0 ac 0
vpd_n gate_n inn dc 0 ac 0
ipd_p 0 gate_p dc 0 ac 0
ipd_n 0 gate_n dc 0 ac 0

.control
set num_threads=1
save gate_p vpd_p#branch
alter vpd_p ac=1
alter vpd_n ac=-1
ac dec 40 1k 1g
alter vpd_p ac=0
alter vpd_n ac=0
alter ipd_p ac=1
alter ipd_n ac=-1
ac dec 40 1k 1g
let dm_den = 2*(ac1.i(vpd_p)*ac2.v(gate_p) - ac1.v(gate_p)*ac2.i(vpd_p)) + ac1.v(gate_p) + ac2.i(vpd_p)
setplot ac2
let t_dm = -1/(1 - 1/ac2.dm_den)
let dm_db = db(t_dm)
let dm_deg = cph(t_dm)*180/pi
meas ac f_dm when dm_db=0 fall=1
meas ac ph_dm find dm_deg at=f_dm
let pm_main_deg = 180 + ph_dm
let crossover_main_mhz = f_dm/1e6
print pm_main_deg crossover_main_mhz
.endc
