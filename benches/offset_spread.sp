* offset_spread: offset before calibration and common-mode levels from operating points, for many mismatch samples
.include benches/closed_loop.spice
.include benches/normal_mode.spice
.options itl2=500

* A second operating point with 4 uA of column current refers the offset to the corner's own R_t.
istep inn inp dc 0

.control
set num_threads=1
op
let vod_zero = v(outp) - v(outn)
let in_cm_mv = ((v(inp) + v(inn)) / 2 - v(vcm)) * 1e3
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
set zero = "$&vod_zero"
set in_cm = "$&in_cm_mv"
set out_cm = "$&out_cm_mv"
alter istep dc = 2u
op
let rt = (v(outp) - v(outn) - $zero) / 4u
let offset_before_signed_na = $zero / rt * 1e9
let rt_kohm = rt / 1e3
let in_cm_mv = $in_cm
let out_cm_mv = $out_cm
print rt_kohm offset_before_signed_na in_cm_mv out_cm_mv
.endc
