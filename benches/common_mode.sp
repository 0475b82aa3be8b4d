* common_mode: output common-mode error of the closed loop and its tracking of vcm
.include benches/closed_loop.spice
.include benches/normal_mode.spice

.control
set num_threads=1
op
let cm_nominal = (v(outp) + v(outn)) / 2 - v(vcm)
let cm_error_mv = 1e3 * abs(cm_nominal)
let cm_signed_mv = 1e3 * cm_nominal
print cm_error_mv cm_signed_mv

* TRACKING OF VCM
alter vcm_src dc=0.95
op
let cm_high = (v(outp) + v(outn)) / 2
alter vcm_src dc=0.85
op
let cm_low = (v(outp) + v(outn)) / 2
let cm_tracking = (op2.cm_high - cm_low) / 0.1
print cm_tracking
.endc
