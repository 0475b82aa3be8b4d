* dac_unit: unit current of the trim DAC, bias and DAC blocks as in the whole circuit

* SUPPLY AND BIAS CURRENT
vdd vdd 0 {vdd}
vbias_sup bias_sup 0 {vdd}
ib bias_sup ibias 10u

xbias vdd 0 ibias vbn iref_dac bias
xdac vdd 0 iref_dac inp inn cal_i cal_ib trim0_i trim1_i trim2_i trim3_i trim4_i trim5_i
+ trim0_ib trim1_ib trim2_ib trim3_ib trim4_ib trim5_ib dac
cw_vbn vbn 0 20f

* INPUT RETURN
* Each input returns to its own 0.9 V source through Rf, as in calibration, so the source currents are the sinks.
xfbp inp ret_p 0 feedback
xfbn inn ret_n 0 feedback
vret_p ret_p 0 0.9
vret_n ret_n 0 0.9

* CODE AND CAL
* Driven through 1 kOhm into the kit buffers of the whole circuit. cal stays low.
vcal cal_s 0 0
vt0 t0_s 0 0
vt1 t1_s 0 0
vt2 t2_s 0 0
vt3 t3_s 0 0
vt4 t4_s 0 0
vt5 t5_s 0 0
rcal cal_s cal 1k
rt0 t0_s trim0 1k
rt1 t1_s trim1 1k
rt2 t2_s trim2 1k
rt3 t3_s trim3 1k
rt4 t4_s trim4 1k
rt5 t5_s trim5 1k

xbcal0 cal 0 0 vdd vdd cal_ib sky130_fd_sc_hd__inv_1
xbcal1 cal_ib 0 0 vdd vdd cal_i sky130_fd_sc_hd__inv_1
xbt00 trim0 0 0 vdd vdd trim0_ib sky130_fd_sc_hd__inv_1
xbt01 trim0_ib 0 0 vdd vdd trim0_i sky130_fd_sc_hd__inv_1
xbt10 trim1 0 0 vdd vdd trim1_ib sky130_fd_sc_hd__inv_1
xbt11 trim1_ib 0 0 vdd vdd trim1_i sky130_fd_sc_hd__inv_1
xbt20 trim2 0 0 vdd vdd trim2_ib sky130_fd_sc_hd__inv_1
xbt21 trim2_ib 0 0 vdd vdd trim2_i sky130_fd_sc_hd__inv_1
xbt30 trim3 0 0 vdd vdd trim3_ib sky130_fd_sc_hd__inv_1
xbt31 trim3_ib 0 0 vdd vdd trim3_i sky130_fd_sc_hd__inv_1
xbt40 trim4 0 0 vdd vdd trim4_ib sky130_fd_sc_hd__inv_1
xbt41 trim4_ib 0 0 vdd vdd trim4_i sky130_fd_sc_hd__inv_1
xbt50 trim5 0 0 vdd vdd trim5_ib sky130_fd_sc_hd__inv_1
xbt51 trim5_ib 0 0 vdd vdd trim5_i sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* CODE 0
op
let sink = i(vret_p) - i(vret_n)
if length(sink) = 0
  echo "error: no operating point at code 0"
  quit 1
end
set sink_0 = "$&sink"

* CODE 63
let high = v(vdd)
set high = "$&high"
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $high
end
op
let sink = i(vret_p) - i(vret_n)
if length(sink) = 0
  echo "error: no operating point at code 63"
  quit 1
end
if v(trim0_i) lt $high / 2 or v(trim5_i) lt $high / 2
  echo "error: code 63 not applied"
  quit 1
end

* The two codes are 126 units of I_d apart.
let i_unit_na = (sink - $sink_0) / 126 * 1e9
let gate_v = v(iref_dac)
* The standing sink at the inputs, which the input common-mode loop supplies in the whole circuit
let standing_na = (i(vret_p) + i(vret_n)) * 1e9
print i_unit_na gate_v standing_na
.endc
.end
