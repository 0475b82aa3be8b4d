* common_mode: output common-mode error of the closed loop and its tracking of vcm
.include benches/closed_loop.spice
.include benches/normal_mode.spice
.options itl2=500

.control
set num_threads=1
op
let cm_nominal = (v(outp) + v(outn)) / 2 - v(vcm)
let cm_error_mv = 1e3 * abs(cm_nominal)
let cm_signed_mv = 1e3 * cm_nominal
print cm_error_mv cm_signed_mv

* TRACKING OF VCM
* Each sweep starts at the nominal level and steps 5 mV at a time from its solution. A fresh operating point at 0.85 V
* fails to converge at ff_cold.
dc vcm_src 0.9 0.95 0.005
let cm_high = (v(outp)[10] + v(outn)[10]) / 2
let vcm_high = v(vcm)[10]
dc vcm_src 0.9 0.85 -0.005
let cm_low = (v(outp)[10] + v(outn)[10]) / 2
let cm_tracking = (dc1.cm_high - cm_low) / (dc1.vcm_high - v(vcm)[10])
print cm_tracking
.endc
