* ota_gain: differential DC gain of the OTA and CMFB alone, with the calibration-mode loads
.include benches/supplies.spice
.include cells/bias.spice
.include cells/tgate.spice
.include cells/comparator.spice

xbias vdd 0 ibias vbn iref_dac bias
riref iref_dac 0 100k
xota vdd 0 vip vin oa_p oa_n oa_p oa_n vcm vbn vbs ota

* LOADS
* The comparator is idle and the run gates are open, so the pins and their 1 pF hang beyond the
* gates' off capacitance. The cal gates hold the pins at vcm, as during calibration.
xcomp vdd 0 oa_p oa_n strobe comp comparator
rstrobe strobe 0 1k
xrunp oa_p outp 0 vdd vdd 0 tgate
xrunn oa_n outn 0 vdd vdd 0 tgate
xcalp outp vcm vdd 0 vdd 0 tgate
xcaln outn vcm vdd 0 vdd 0 tgate
cl_p outp 0 1p
cl_n outn 0 1p

* INPUTS
* The inductors close the loop at DC only, so the offset cannot saturate the outputs.
ldc_p oa_n vip 1g
ldc_n oa_p vin 1g
cin_p vip 0 2p
cin_n vin 0 2p
iin vin vip dc 0 ac 0.5

.control
set num_threads=1
save vip vin oa_p oa_n
ac dec 20 10 10k
let gain = (v(oa_p) - v(oa_n)) / (v(vip) - v(vin))
let gain_db_vec = db(gain)
meas ac gain_db find gain_db_vec at=100
.endc
