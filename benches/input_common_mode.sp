* input_common_mode: input and output common mode of the closed loop, with column common-mode current
.include benches/closed_loop.spice
.include benches/normal_mode.spice
.options itl2=500

.control
set num_threads=1
op
let in_cm = (v(inp) + v(inn)) / 2 - v(vcm)
let out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
let in_cm_error_mv = 1e3 * abs(in_cm)
let out_cm_error_mv = 1e3 * abs(out_cm)
let in_cm_signed_mv = 1e3 * in_cm
let out_cm_signed_mv = 1e3 * out_cm
let gate_line_v = v(xdut.xicm.g)
let sense_tail_v = v(xdut.xicm.tail1)
print in_cm_error_mv out_cm_error_mv in_cm_signed_mv out_cm_signed_mv gate_line_v sense_tail_v
.endc
