* calibration: start-up trim of the offset by the SAR logic, whole circuit
.include benches/closed_loop.spice
.include benches/logic.spice

rl_done cal_done 0 1meg

* A DC column current stands in for an input offset in the directed cases, and is 0 in the row.
.param offset_na=0
iofs inn inp dc {offset_na * 0.5e-9}

* COMMON-MODE CURRENT AFTER CALIBRATION
* Calibration runs without column common-mode current. read_icm_ua is then drawn out of each input
* (negative: pushed in) from 6.5 us, after cal_done, and the offset is read 1.5 us later.
.param read_icm_ua=0
icm_read_p inp 0 pwl(0 0 6.5u 0 6.51u {read_icm_ua * 1e-6})
icm_read_n inn 0 pwl(0 0 6.5u 0 6.51u {read_icm_ua * 1e-6})

* TRANSIMPEDANCE STEP
* A known column-current step after the calibrated offset is read gives the corner's R_t in the same run.
.param step_ua=4
istep inn inp pwl(0 0 8.5u 0 8.55u {step_ua * 0.5e-6})
.csparam step_ua={step_ua}

* CLOCK, RESET AND ENABLE
* 10 MHz with 1 ns edges through 50 Ohm. cal_en rises once the loop has settled after reset.
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 0.3u 0 0.301u {vdd})
rrst rst_s rst_n 1k
vcalen calen_s 0 pwl(0 0 1.52u 0 1.521u {vdd})
rcalen calen_s cal_en 1k

.control
set num_threads=1
save outp outn cal_en cal_done trim0 trim1 trim2 trim3 trim4 trim5
tran 2n 9.8u 0 2n
let vod = v(outp) - v(outn)
let trim_code = 32*(v(trim5) gt 0.9) + 16*(v(trim4) gt 0.9) + 8*(v(trim3) gt 0.9) + 4*(v(trim2) gt 0.9) + 2*(v(trim1) gt 0.9) + (v(trim0) gt 0.9)
set wr_singlescale
set wr_vecnames
wrdata calibration.txt vod trim_code cal_en cal_done
meas tran vod_before avg vod from=1.2u to=1.5u
meas tran vod_after avg vod from=8u to=8.5u
meas tran vod_step avg vod from=9.3u to=9.8u
meas tran t_enable when v(cal_en)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
let rt = (vod_step - vod_after) / (step_ua * 1e-6)
let rt_kohm = rt / 1e3
let offset_before_signed_na = vod_before / rt * 1e9
let offset_before_na = abs(offset_before_signed_na)
let offset_after_na = abs(vod_after) / rt * 1e9
let cal_time_us = (t_done - t_enable) * 1e6
meas tran b5 find v(trim5) at=8.4u
meas tran b4 find v(trim4) at=8.4u
meas tran b3 find v(trim3) at=8.4u
meas tran b2 find v(trim2) at=8.4u
meas tran b1 find v(trim1) at=8.4u
meas tran b0 find v(trim0) at=8.4u
let code = 32*(b5 gt 0.9) + 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
print rt_kohm offset_before_signed_na offset_before_na offset_after_na cal_time_us code
.endc
