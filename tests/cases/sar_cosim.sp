SAR calibration controller in Icarus through d_cosim

* Run from the repository root after
*   iverilog -g2012 -o build/sar_cal.vvp rtl/sar_cal.sv
* because d_cosim opens sim_args relative to the working folder. Without
* that file ngspice usually hangs instead of failing.

* STIMULUS
* The comparator decisions make the search land on code 37 (100101). The
* strobe cycles end at 1.75, 2.65, 3.45, 4.15, 4.75 and 5.25 us, and comp
* only moves in the middle of the following trial phase. Note that rst_n low
* from time 0 is no edge to Icarus, so the reset values appear only at the
* first clock edge.
vclk   clk    0 PULSE(0 1.8 50n 1n 1n 49n 100n)
vrst   rst_n  0 PWL(0 0 320n 0 321n 1.8)
vcalen cal_en 0 PWL(0 0 520n 0 521n 1.8)
vcomp  comp   0 PWL(0 0 2.1u 0 2.101u 1.8 3.7u 1.8 3.701u 0
+                   4.35u 0 4.351u 1.8 4.9u 1.8 4.901u 0)

* CONTROLLER
* d_cosim takes the inputs, then the outputs, each in the order of the module
* ports, with a vector port given most significant bit first.
aadc [clk rst_n cal_en comp] [clk_d rst_n_d cal_en_d comp_d] to_digital
asar [clk_d rst_n_d cal_en_d comp_d]
+    [cal_d equalize_d strobe_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d]
+    sar_cal
adac [cal_d equalize_d strobe_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d]
+    [cal equalize strobe trim5 trim4 trim3 trim2 trim1 trim0 cal_done] to_analog

.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model sar_cal d_cosim simulation="ivlng" sim_args=["build/sar_cal.vvp"] delay=100p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n

.control
set num_threads=1
tran 1n 6u

* A failed meas keeps the value set here, which is caught below.
let t_enable = -1
let t_done = -1
meas tran t_enable when v(cal_en)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
if t_enable < 0
  echo "ERROR: cal_en never rose"
  quit 1
end
if t_done < 0
  echo "ERROR: cal_done never rose"
  quit 1
end

* FINAL CODE
let code = 0
let weight = 32
foreach bit trim5 trim4 trim3 trim2 trim1 trim0
  let level = -1
  meas tran level find v($bit) at=5.5u
  if level < 0
    echo "ERROR: no level on $bit"
    quit 1
  end
  if level > 0.9
    let code = code + weight
  end
  let weight = weight / 2
end

let cal_time_us = (t_done - t_enable) * 1e6
echo "code = $&code"
echo "cal_time_us = $&cal_time_us"
quit 0
.endc

.end
