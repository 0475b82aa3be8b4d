* power_up: 10 us supply ramp, once with the logic in reset and once with cal held low throughout
.include cells/birch_column.spice
.include benches/column.spice
.include benches/logic.spice

* SUPPLY RAMP
* vdd, vcm and the bench bias current rise together over 10 us. rst_n is released 2 us after the ramp.
vdd vdd 0 pwl(0 0 10u {vdd})
vcm_src vcm_s 0 pwl(0 0 10u 0.9)
vbias_sup bias_sup 0 pwl(0 0 10u {vdd})
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 12u 0 12.001u {vdd})
rrst rst_s rst_n 1k
vcalen cal_en 0 0
rl_done cal_done 0 1meg

* RUN A, LOGIC IN RESET
xdut vdd 0 inp inn outp outn vcm ibias cal equalize strobe trim0 trim1 trim2 trim3 trim4 trim5 comp birch_column
xcol inp inn 0 column_load
cl_p outp 0 1p
cl_n outn 0 1p
rvcm vcm_s vcm 100
ib bias_sup ibias pwl(0 0 10u 10u)

* RUN B, CAL HELD LOW
* The inputs have no path to vcm but Rf and the input common-mode loop here. That loop's source pulls them
* up during the ramp, so the OTA's start-up guard is held on the OTA alone (signoff/ota.toml, ota_start_up).
xdut_b vdd 0 inp_b inn_b outp_b outn_b vcm_b ibias_b cal_b equalize_b strobe_b trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b comp_b birch_column
xcol_b inp_b inn_b 0 column_load
cl_pb outp_b 0 1p
cl_nb outn_b 0 1p
rvcm_b vcm_s vcm_b 100
ib_b bias_sup ibias_b pwl(0 0 10u 10u)
rcal_b cal_b 0 1k
req_b equalize_b 0 1k
rst_b strobe_b 0 1k
rt0_b trim0_b 0 1k
rt1_b trim1_b 0 1k
rt2_b trim2_b 0 1k
rt3_b trim3_b 0 1k
rt4_b trim4_b 0 1k
rt5_b trim5_b vdd 1k

.control
set num_threads=1
save outp outn outp_b outn_b vcm vcm_b
tran 5n 20u 0 5n
let dev_p = v(outp) - v(vcm)
let dev_n = v(outn) - v(vcm)
let dev_pb = v(outp_b) - v(vcm_b)
let dev_nb = v(outn_b) - v(vcm_b)
meas tran err_p find dev_p at=20u
meas tran err_n find dev_n at=20u
meas tran err_pb find dev_pb at=20u
meas tran err_nb find dev_nb at=20u
* The larger of two figures a and b is (a + b + |a - b|) / 2.
let error_reset_mv = 1e3 * (abs(err_p) + abs(err_n) + abs(abs(err_p) - abs(err_n))) / 2
let error_cal_low_mv = 1e3 * (abs(err_pb) + abs(err_nb) + abs(abs(err_pb) - abs(err_nb))) / 2
let out_error_mv = (error_reset_mv + error_cal_low_mv + abs(error_reset_mv - error_cal_low_mv)) / 2
print error_reset_mv error_cal_low_mv out_error_mv
.endc
