* open_loop: differential DC gain of the OTA and CMFB with the calibration-mode loads
.include benches/column_open.spice
.include benches/column.spice
.include benches/supplies.spice

xdut vdd 0 inp inn outp outn vcm ibias cal equalize strobe trim0 trim1 trim2 trim3 trim4 trim5 comp inp inn oa_p oa_n oa_p oa_n inp inn column_open
xcol inp inn 0 column_load
cl_p outp 0 1p
cl_n outn 0 1p

* CALIBRATION MODE
vlcal lcal 0 {vdd}
vleq leq 0 0
vlst lst 0 0
vlt lt 0 0
vlt5 lt5 0 {vdd}
rlcal lcal cal 1k
rleq leq equalize 1k
rlst lst strobe 1k
rlt0 lt trim0 1k
rlt1 lt trim1 1k
rlt2 lt trim2 1k
rlt3 lt trim3 1k
rlt4 lt trim4 1k
rlt5 lt5 trim5 1k

* The inductors close the loop at DC only, so the offset cannot saturate the outputs.
ldc_p oa_n inp 1g
ldc_n oa_p inn 1g
iin inn inp dc 0 ac 0.5

.control
set num_threads=1
save inp inn oa_p oa_n
ac dec 20 10 1g
let gain = (v(oa_p) - v(oa_n)) / (v(inp) - v(inn))
let gain_db_vec = db(gain)
meas ac gain_db find gain_db_vec at=100
meas ac f_unity when gain_db_vec=0 fall=1
let gbw_mhz = f_unity / 1e6
print gbw_mhz
.endc
