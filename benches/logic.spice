* Calibration logic in Icarus through d_cosim, between bridges with set delays and edges
* d_cosim takes the inputs, then the outputs, in the order of the module ports, vectors MSB first.
aadc [clk rst_n cal_en comp] [clk_d rst_n_d cal_en_d comp_d] to_digital
asar [clk_d rst_n_d cal_en_d comp_d]
+ [cal_d equalize_d strobe_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d] sar_cal
adac [cal_d equalize_d strobe_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d]
+ [cal equalize strobe trim5 trim4 trim3 trim2 trim1 trim0 cal_done] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model sar_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cal.vvp"] delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
