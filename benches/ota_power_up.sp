* ota_power_up: 10 us supply ramp of the OTA alone, closed through Rf and Cf with no other path at its inputs
.include cells/bias.spice
.include cells/feedback.spice
.include cells/tgate.spice
.include cells/comparator.spice

* SUPPLY RAMP
* vdd, vcm and the bench bias current rise together over 10 us, as in the column's power_up bench.
vdd vdd 0 pwl(0 0 10u {vdd})
vcm_src vcm_s 0 pwl(0 0 10u 0.9)
rvcm vcm_s vcm 100
vbias_sup bias_sup 0 pwl(0 0 10u {vdd})
ib bias_sup ibias pwl(0 0 10u 10u)

xbias vdd 0 ibias vbn iref_dac bias
riref iref_dac 0 100k
xota vdd 0 vip vin oa_p oa_n oa_p oa_n vcm vbn vbs ota

* LOOP
* Rf and Cf close the loop from each output to the opposite input, and the inputs have no other DC path.
* From an all-zero start only the start-up guard can then turn the output mirrors on.
xfbp vip oa_n 0 feedback
xfbn vin oa_p 0 feedback
cin_p vip 0 2p
cin_n vin 0 2p

* LOADS
* The idle comparator and the closed run gates with 1 pF beyond them, as in normal operation.
xcomp vdd 0 oa_p oa_n strobe comp comparator
rstrobe strobe 0 1k
xrunp oa_p outp vdd 0 vdd 0 tgate
xrunn oa_n outn vdd 0 vdd 0 tgate
cl_p outp 0 1p
cl_n outn 0 1p

.control
set num_threads=1
save oa_p oa_n vcm
tran 5n 20u 0 5n
let dev_p = v(oa_p) - v(vcm)
let dev_n = v(oa_n) - v(vcm)
meas tran err_p find dev_p at=20u
meas tran err_n find dev_n at=20u
* The larger of two figures a and b is (a + b + |a - b|) / 2.
let out_error_mv = 1e3 * (abs(err_p) + abs(err_n) + abs(abs(err_p) - abs(err_n))) / 2
print out_error_mv
.endc
