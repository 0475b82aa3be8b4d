* stability: loop gains of the differential loop, the CMFB loop and the input common-mode loop by Tian's probe
.include benches/column_open.spice
.include benches/column.spice
.include benches/supplies.spice
.include benches/normal_mode.spice
.include benches/nodesets.spice

xdut vdd 0 inp inn outp outn vcm ibias cal equalize strobe trim0 trim1 trim2 trim3 trim4 trim5 comp gate_p gate_n sense_p sense_n oa_p oa_n icm_p icm_n column_open
xcol inp inn 0 column_load
cl_p outp 0 1p
cl_n outn 0 1p

* DIFFERENTIAL PROBE AT THE OTA GATES
vpd_p gate_p inp dc 0 ac 0
vpd_n gate_n inn dc 0 ac 0
ipd_p 0 gate_p dc 0 ac 0
ipd_n 0 gate_n dc 0 ac 0

* COMMON-MODE PROBE AT THE CMFB SENSE
vpc_p sense_p oa_p dc 0 ac 0
vpc_n sense_n oa_n dc 0 ac 0
ipc_p 0 sense_p dc 0 ac 0
ipc_n 0 sense_n dc 0 ac 0

* COMMON-MODE PROBE AT THE INPUT LOOP'S SENSE
vpi_p icm_p inp dc 0 ac 0
vpi_n icm_n inn dc 0 ac 0
ipi_p 0 icm_p dc 0 ac 0
ipi_n 0 icm_n dc 0 ac 0

* Each loop is run twice, with voltage and then current injection, in antiphase for the
* differential loop and in phase for the common-mode loop. The p half gives the loop gain.
.control
set num_threads=1
save gate_p sense_p icm_p vpd_p#branch vpc_p#branch vpi_p#branch

alter vpd_p ac=1
alter vpd_n ac=-1
ac dec 40 1k 1g
alter vpd_p ac=0
alter vpd_n ac=0
alter ipd_p ac=1
alter ipd_n ac=-1
ac dec 40 1k 1g
alter ipd_p ac=0
alter ipd_n ac=0

alter vpc_p ac=1
alter vpc_n ac=1
ac dec 40 1k 1g
alter vpc_p ac=0
alter vpc_n ac=0
alter ipc_p ac=1
alter ipc_n ac=1
ac dec 40 1k 1g
alter ipc_p ac=0
alter ipc_n ac=0

alter vpi_p ac=1
alter vpi_n ac=1
ac dec 40 1k 1g
alter vpi_p ac=0
alter vpi_n ac=0
alter ipi_p ac=1
alter ipi_n ac=1
ac dec 40 1k 1g

let dm_den = 2*(ac1.i(vpd_p)*ac2.v(gate_p) - ac1.v(gate_p)*ac2.i(vpd_p)) + ac1.v(gate_p) + ac2.i(vpd_p)
let cm_den = 2*(ac3.i(vpc_p)*ac4.v(sense_p) - ac3.v(sense_p)*ac4.i(vpc_p)) + ac3.v(sense_p) + ac4.i(vpc_p)
let icm_den = 2*(ac5.i(vpi_p)*ac6.v(icm_p) - ac5.v(icm_p)*ac6.i(vpi_p)) + ac5.v(icm_p) + ac6.i(vpi_p)
setplot ac6
let t_dm = -1/(1 - 1/ac6.dm_den)
let t_cm = -1/(1 - 1/ac6.cm_den)
let t_icm = -1/(1 - 1/ac6.icm_den)
let dm_db = db(t_dm)
let cm_db = db(t_cm)
let dm_deg = cph(t_dm)*180/pi
let cm_deg = cph(t_cm)*180/pi
let icm_db = db(t_icm)
let icm_deg = cph(t_icm)*180/pi
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt dm_db dm_deg
meas ac dm_dc_db find dm_db at=1k
meas ac cm_dc_db find cm_db at=1k
meas ac f_dm when dm_db=0 fall=1
meas ac f_cm when cm_db=0 fall=1
meas ac ph_dm find dm_deg at=f_dm
meas ac ph_cm find cm_deg at=f_cm
meas ac icm_dc_db find icm_db at=1k
meas ac f_icm when icm_db=0 fall=1
meas ac ph_icm find icm_deg at=f_icm

* POSITIVE FEEDBACK
* A loop whose phase starts near 180 degrees feeds back positively, and the DC operating point sits on an
* unstable balance that .op finds all the same. Its margin is printed 360 degrees down, so it reads negative.
meas ac ph_dm_dc find dm_deg at=1k
meas ac ph_cm_dc find cm_deg at=1k
meas ac ph_icm_dc find icm_deg at=1k
let pm_main_deg = 180 + ph_dm - 360 * (abs(ph_dm_dc) gt 90)
let pm_cmfb_deg = 180 + ph_cm - 360 * (abs(ph_cm_dc) gt 90)
let crossover_main_mhz = f_dm/1e6
let crossover_cmfb_mhz = f_cm/1e6
let pm_input_cm_deg = 180 + ph_icm - 360 * (abs(ph_icm_dc) gt 90)
let crossover_input_cm_mhz = f_icm/1e6
print pm_main_deg pm_cmfb_deg crossover_main_mhz crossover_cmfb_mhz pm_input_cm_deg crossover_input_cm_mhz

* DC LOOP GAINS
* Read at 1 kHz, the sweep's first point, where every loop is flat.
let loop_gain_main_db = dm_dc_db
let loop_gain_cmfb_db = cm_dc_db
let loop_gain_input_cm_db = icm_dc_db
print loop_gain_main_db loop_gain_cmfb_db loop_gain_input_cm_db
.endc
