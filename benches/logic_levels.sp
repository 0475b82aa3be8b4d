* logic_levels: output high level and input threshold of the logic bridges against the corner's supply
.include benches/logic.spice

vdd vdd 0 {vdd}

* LOGIC INPUTS
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 0.3u 0 0.301u {vdd})
rrst rst_s rst_n 1k
vcalen cal_en 0 0
vcomp comp 0 0

* THRESHOLD PROBE
* A slow ramp goes through the same two bridge models, so the returned edge marks the input threshold.
vramp ramp 0 pwl(0 0 2u {vdd})
aprobe_in [ramp] [ramp_d] to_digital
aprobe_out [ramp_d] [ramp_back] to_analog

.control
set num_threads=1
save vdd ramp ramp_back trim5 trim4
tran 1n 2u 0 1n
meas tran supply_v find v(vdd) at=1u
meas tran logic_high_v find v(trim5) at=1u
meas tran logic_low_v find v(trim4) at=1u
meas tran t_switch when v(ramp_back)=0.5 rise=1
meas tran logic_threshold_v find v(ramp) at=t_switch
let high_error_mv = 1e3 * abs(logic_high_v - supply_v)
let threshold_error_mv = 1e3 * abs(logic_threshold_v - supply_v / 2)
let logic_level_error_mv = (high_error_mv + threshold_error_mv + abs(high_error_mv - threshold_error_mv)) / 2
print supply_v logic_high_v logic_low_v logic_threshold_v logic_level_error_mv
.endc
