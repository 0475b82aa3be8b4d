* extract: block runs of the OTA and DAC for the model's parameters
.include model/ota_block.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSCONDUCTANCE AND OUTPUT CONDUCTANCE
save vmp#branch vmn#branch vmip#branch xota.d1 xota.d2 vo mid vcm
dc vd -0.06 0.06 0.001
let i_od = i(vmp) - i(vmn)
wrdata dc_input.txt i_od
alter vd dc = 0
dc vo -0.4 0.4 0.02
let i_od = i(vmp) - i(vmn)
wrdata dc_output.txt i_od

* TRANSCONDUCTANCE OVER THE OUTPUT SWING
dc vd -0.03 0.03 0.001 vo -0.4 0.4 0.05
let i_od = i(vmp) - i(vmn)
let v_od = v(vo)
wrdata dc_grid.txt i_od v_od
alter vd dc = 0
alter vo dc = 0

* PPF DEVICES AT THE OPERATING POINT
op
* PROBES

* AC: INPUT DRIVE, OUTPUT DRIVE, DIODE-NODE INJECTION
alter @vd[acmag] = 1
ac dec 20 1e5 1e9
let gm_re = real(i(vmp) - i(vmn))
let gm_im = imag(i(vmp) - i(vmn))
let yin_re = real(i(vmip) / 0.5)
let yin_im = imag(i(vmip) / 0.5)
wrdata ac_input.txt gm_re gm_im yin_re yin_im
alter @vd[acmag] = 0
alter @vo[acmag] = 1
ac dec 20 1e5 1e9
let y_re = real(i(vmp) - i(vmn))
let y_im = imag(i(vmp) - i(vmn))
wrdata ac_output.txt y_re y_im
alter @vo[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = -0.5
ac dec 20 1e5 1e9
let yd = 1 / (v(xota.d1) - v(xota.d2))
let yd_re = real(yd)
let yd_im = imag(yd)
wrdata ac_node.txt yd_re yd_im
alter @idp[acmag] = 0
alter @idn[acmag] = 0

* TRANSCONDUCTANCE AGAINST THE OUTPUT COMMON MODE
dc vd -0.002 0.002 0.0005 vch 0.86 0.94 0.01
let i_od = i(vmp) - i(vmn)
let v_cm = v(mid) - v(vcm)
wrdata dc_cm_input.txt i_od v_cm
alter vch dc = 0.9
alter vd dc = 0
alter vo dc = 0

* OUTPUT COMMON MODE LEFT TO THE CMFB
alter rch = 1e12
dc vo -0.4 0.4 0.02
let v_cm = v(mid) - v(vcm)
wrdata dc_common.txt v_cm
alter vo dc = 0
* The current into mid divides between the outputs, so 0.5 / v(mid) is the admittance of each.
alter @icm[acmag] = 1
ac dec 20 1e5 1e9
let ycm_re = real(0.5 / v(mid))
let ycm_im = imag(0.5 / v(mid))
wrdata ac_common.txt ycm_re ycm_im
.endc
