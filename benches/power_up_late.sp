* power_up_late: cal held low, bias current arriving 20 us after a 10 us supply ramp
.include cells/birch_column.spice
.include benches/column.spice

* SUPPLY RAMP AND LATE BIAS
* The bias current has a 1 us edge starting 20 us after vdd is up, and the outputs are read 10 us after it is up.
vdd vdd 0 pwl(0 0 10u {vdd})
vcm_src vcm_s 0 pwl(0 0 10u 0.9)
vbias_sup bias_sup 0 pwl(0 0 10u {vdd})
ib bias_sup ibias pwl(0 0 30u 0 31u 10u)

* CAL HELD LOW
xdut vdd 0 inp inn outp outn vcm ibias cal equalize strobe trim0 trim1 trim2 trim3 trim4 trim5 comp birch_column
xcol inp inn 0 column_load
cl_p outp 0 1p
cl_n outn 0 1p
rvcm vcm_s vcm 100
rcal cal 0 1k
req equalize 0 1k
rst strobe 0 1k
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 0 1k
rt4 trim4 0 1k
rt5 trim5 vdd 1k

.control
set num_threads=1
save outp outn vcm
tran 5n 41u 0 5n
let dev_p = v(outp) - v(vcm)
let dev_n = v(outn) - v(vcm)
meas tran err_p find dev_p at=41u
meas tran err_n find dev_n at=41u
let late_bias_error_mv = 1e3 * (abs(err_p) + abs(err_n) + abs(abs(err_p) - abs(err_n))) / 2
print late_bias_error_mv
.endc
