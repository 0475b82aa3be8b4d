# birch_column

birch_column is a fully differential transimpedance amplifier on SKY130 that reads one column of an analog in-memory-compute array. It turns a differential column current of up to ±10 uA into ±0.4 V (R_t = 40 kΩ) around the bench common-mode voltage, at 1.71 V to 1.89 V and −40 C to 85 C. The amplifier is a single-stage OTA whose gain comes from partial positive feedback in cross-coupled PMOS loads. At power-up a SAR search trims its offset through a 6-bit current DAC at the inputs, with the open-loop OTA as the preamplifier of a StrongARM comparator.

Every analog block is in transistors, and the calibration logic runs inside ngspice. The OTA with its CMFB, replica and start-up guard is drawn by a klayout.db script as a common-centroid core, and every row of the whole circuit is simulated with that extracted core in place of its schematic. The other blocks are still simulated from their schematics with estimated wire loads.

## Block diagram

```
             Cf
       +-----||------+
inp ---+--/\/\/\/----+-- outn (pin) --[tg run]-- oa_n
(2 pF) |    Rf       +--[tg cal]-- vcm
       +-- vip  +-------+   oa_p, oa_n --[tg equalize]--
                |  ota  |   oa_p, oa_n --> comparator (strobe) --> comp
       +-- vin  +-------+
inn ---+   (mirror image: Rf and Cf from inn to outp, run gate to oa_p, cal gate to vcm)
       +-- dac: 6 binary NMOS sinks steered to inp or inn <-- trim[5:0]
       +-- icmfb: senses (inp + inn)/2 against vcm, feeds both inputs through matched 30 kΩ paths
bias <-- ibias          sar_cal: clk, rst_n, cal_en, comp --> cal, equalize, strobe, trim[5:0], cal_done
```

The output pins sit on the resistor side of the run gates, so the gates are inside the loop and their on-resistance leaves the transfer. V_od = V(outp) − V(outn) = +R_t · I_d, where I_d is the current into `inp` minus the current into `inn`.

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V |
| inp, inn | analog in | column current, held at vcm by the loops; common-mode current from 10 uA drawn out of each pin to 5 uA pushed into each |
| outp, outn | analog out | V_od around vcm, 1 pF on each; at vcm while calibrating |
| vcm | analog in | 0.9 V, CMFB reference and calibration return of Rf |
| ibias | analog in | 10 uA into the pin |
| clk | digital in | 10 MHz |
| rst_n | digital in | asynchronous reset, active low; the calibration gates are on while it is low |
| cal_en | digital in | a rising edge starts calibration, and cal_en already high when rst_n is released also starts it, in either case at least 10 us after vdd, vcm and ibias have reached their levels |
| cal_done | digital out | high once the trim code is final and the loop is closed again |
| trim[5:0] | digital out | trim code, 100000 after reset |

The analog top (`cells/birch_column.spice`) takes `cal`, `equalize`, `strobe` and `trim[5:0]` from the logic through kit inverters and returns `comp`. The benches run `rtl/sar_cal.sv` in Icarus through ngspice's d_cosim.

## Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives these results with the Verilog-A model's figures beside them, the calibration, the PPF gain enhancement and the plots. Each cell here gives the schematic figure, then the figure with the extracted OTA core. The schematic figures come from `signoff sim signoff/birch_column.toml transfer thd bandwidth noise supply stability open_loop calibration power_up power_up_late logic_levels common_mode dac_unit model input_common_mode cm_step wind_up --schematic`, and the extracted ones from `signoff run signoff/birch_column.toml`, both on commit 3414324 with estimated wire loads between blocks, 1 pF on each output and the 2 pF column model. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, res and cap high), ss_cold (1.71 V, −40 C, res and cap high) and ff_cold (1.89 V, −40 C, res and cap low).

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| transimpedance (kΩ) | 38 to 42 at tt | 40.04 / 40.04 |  |  |  |
| transfer linearity (% of 0.8 V) | ≤ 0.25 | 0.106 / 0.107 | 0.169 / 0.170 | 0.125 / 0.126 | 0.065 / 0.066 |
| open-loop gain (dB) | ≥ 40 | 46.3 / 46.3 | 45.6 / 45.6 | 46.3 / 46.3 | 47.0 / 47.0 |
| THD, 1 MHz, 16 uA pp (dBc) | ≤ −60 (stretch −66) | −79.4 / −79.2 | −73.1 / −73.1 | −84.2 / −82.6 | −85.5 / −85.2 |
| THD over 5 mismatch samples, worst (dBc) | ≤ −60 |  | −71.9 / −72.9 |  |  |
| bandwidth (MHz) | ≥ 5 | 8.30 / 8.62 | 6.19 / 6.39 | 6.55 / 6.73 | 11.49 / 12.02 |
| phase margin, main loop (deg) | ≥ 55 | 70.2 / 66.1 | 72.3 / 68.3 | 72.6 / 68.4 | 67.4 / 63.2 |
| phase margin, CMFB loop (deg) | ≥ 55 | 106.3 / 106.2 | 106.1 / 105.9 | 105.5 / 104.9 | 107.0 / 106.9 |
| offset after calibration, 10 samples, worst (nA) | ≤ 40 at tt | 14.6 / 9.8 |  |  |  |
| offset before calibration, 10 samples, worst (nA) | reported | 342.6 / 93.0 |  |  |  |
| trim coverage: σ of the offset before calibration, 10 samples (nA) | ≤ 144 at tt (own row) | 124.2 / 50.1 | | | |
| calibration time (us) | ≤ 5 | 4.83 / 4.83 | 4.83 / 4.83 | 4.83 / 4.83 | 4.83 / 4.83 |
| noise, 1 kHz to 5 MHz (nA rms) | ≤ 8 (stretch 6) | 3.98 / 3.98 | 4.18 / 4.18 |  |  |
| supply current (uA) | ≤ 300 at tt | 181.0 / 181.0 |  |  |  |
| start-up, output error (mV) | ≤ 50 | 2.8 / 2.8 | 1.9 / 1.9 | 0.8 / 0.8 | 3.4 / 3.4 |
| start-up with the bias 20 us late (mV) | ≤ 50 (own row) | 2.8 / 2.8 | 1.9 / 1.9 | 0.8 / 0.8 | 3.4 / 3.4 |
| output common-mode error (mV) | ≤ 10 (own row) | 2.6 / 2.6 | 1.7 / 1.7 | 0.6 / 0.6 | 3.2 / 3.2 |
| output common-mode error, 10 samples, worst (mV) | ≤ 20 (own row) | 9.6 / 7.8 | 9.1 / 6.8 | 9.2 / 4.9 | 10.1 / 8.5 |
| DAC unit current (nA) | 9.82 to 10.84 (own row) | 10.33 | 10.27 | 10.25 | 10.41 |
| logic levels, error (mV) | ≤ 10 (own row) | 0.34 | 0.34 | 0.34 | 0.34 |
| logic reset, unknown outputs | 0 | 0 | | | |
| logic bench around the model, failures of 28 cases | 0 | 0 | | | |
| logic setup slack, worst of slow and fast (ns) | ≥ 0 | 76.38 | | | |
| logic hold slack, worst of slow and fast (ns) | ≥ 0 | 0.167 | | | |
| logic route violations | 0 | 0 | | | |
| model THD against the transistors (dB) | ≤ 3 (own row at every corner) | 0.38 / 0.37 | 0.95 / 1.07 | 1.95 / 2.45 | 0.36 / 0.17 |
| model fit: α = gm7/gm3 | 0.55 to 0.65 (own row) | 0.600 / 0.600 | 0.600 / 0.600 | 0.600 / 0.600 | 0.600 / 0.600 |
| model fit: I_u (nA) | 9.82 to 10.84 (own row) | 10.33 | 10.27 | 10.25 | 10.41 |
| model fit: gm_eff (uS) | 300 to 1790 (own row) | 844.3 / 844.3 | 737.0 / 737.0 | 961.1 / 961.1 | 1023.6 / 1023.6 |

The DAC unit, the logic levels, the logic bench and the logic's flow do not involve the OTA's layout, so each has one figure. The flow's hold slack comes from `signoff sim signoff/birch_column.toml sar_flow --corner tt`, run after comp took its minimum input delay from the comparator's measured delay. The model's THD and gm_eff rows come from `signoff sim signoff/birch_column.toml model` at the four corners, with and without `--schematic`. The flow's figures are the worse of its own slow and fast Liberty corners (`doc/design_notes.rst`, Logic flow). The mismatch samples draw differently on the schematic and on the extracted core, whose fingers are separate devices, so the sampled rows differ between the two columns by more than the others. Every row is held on the extracted core. The trim coverage row shows the difference most: over the row's 10 samples its σ is 124.2 nA on the schematic and 50.1 nA extracted, and over 100 samples at tt 135 nA on the schematic and 115 nA extracted (`make offset-spread`, and the same run with `--schematic`, commit 3414324), 4.8 σ and 5.7 σ of the ±651 nA range.

The drawn core has its own configuration, `signoff/ota.toml`, with zero DRC errors in Magic and KLayout, an LVS match, and the OTA's gain and start-up alone on the extracted netlist (`signoff run signoff/ota.toml`, schematic figures from `signoff sim signoff/ota.toml ota_gain ota_power_up --schematic`, both on commit 3414324). The start-up row closes the OTA through Rf and Cf with no other path at its inputs, because in the column the input common-mode loop pulls the inputs up at power-up and starts the loop by itself:

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OTA gain alone (dB), schematic / extracted | ≥ 40 | 46.3 / 46.3 | 45.6 / 45.6 | 46.2 / 46.2 | 47.0 / 47.0 |
| OTA alone, start-up error (mV), schematic / extracted | ≤ 50 (own row) | 3.1 / 3.1 | 1.6 / 1.6 | 0.2 / 0.2 | 4.2 / 4.2 |

The core is 79.3 um × 86.7 um (6876 um²), with a substrate ring round the NMOS rows and an n-tap ring in the n-well. Its matched nets are drawn as mirror images of each other (Design notes, Drawn core). Magic extracts 50.2 fF on d1, 50.0 fF on d2, 33.0 fF on oa_p and 32.7 fF on oa_n with the eight-unit input pair (`python3 layout/caps.py` on the netlist of `signoff run signoff/ota.toml`). `doc/ota_layout.png` shows it.

![OTA core](doc/ota_layout.png)

Noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The kit's res_high_po model has no voltage coefficient, so the simulated THD leaves out the resistor's own nonlinearity.

The Verilog-A model (`model/birch_column.va`) replaces the OTA and the trim DAC in a copy of the top and is fitted at each corner from block runs of the same netlist by `model/extract.py`. The bench `model` compares its THD with the transistors', and `sar_bench` runs the calibration logic around it over 28 offsets beside every bit's threshold.

## Column common-mode current

Each bitline of a column carries one sign of current, so the column also delivers a common-mode current I_cm = (I(inp) + I(inn))/2. The input common-mode loop (`cells/icmfb.spice`) supplies it and holds the inputs at vcm from 10 uA drawn out of each input to 5 uA pushed into each. I_cm must have settled before cal_en rises, because calibration trims the offset at the I_cm of that moment. A later change of I_cm moves the offset only by the mismatch of the loop's two matched poly paths.

The figures below are at the two ends of the range, each cell giving 10 uA out / 5 uA in, from `signoff run signoff/birch_column.toml` on commit 3414324 with the extracted OTA core. The step rows start once from zero (a step to 10 uA out and back) and once from 5 uA in (to 5 uA out and back), with the 1 MHz signal running, and each cell gives the one from zero first. The return rows push 10 uA (twice the range) and 15 uA (three times) into each input and return to zero. At zero I_cm the figures are those of the table above.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| input common-mode error (mV) | ≤ 10 | 4.2 / 0.4 | 5.3 / 0.4 | 5.1 / 0.3 | 3.3 / 0.5 |
| input common-mode error, 10 samples, worst (mV) | ≤ 20 at tt (own row) | 13.4 / 10.3 |  |  |  |
| output common-mode error (mV) | ≤ 10 | 3.5 / 2.1 | 2.7 / 1.1 | 1.3 / 0.2 | 3.9 / 2.8 |
| THD, 1 MHz, 16 uA pp (dBc) | ≤ −60 | −79.3 / −79.1 | −73.2 / −73.0 | −82.6 / −82.3 | −85.3 / −85.1 |
| bandwidth (MHz) | ≥ 5 | 8.62 / 8.62 | 6.39 / 6.39 | 6.73 / 6.73 | 12.02 / 12.02 |
| phase margin, main loop (deg) | ≥ 55 | 66.2 / 66.1 | 68.3 / 68.3 | 68.4 / 68.3 | 63.2 / 63.2 |
| phase margin, CMFB loop (deg) | ≥ 55 | 105.8 / 106.7 | 105.9 / 106.4 | 104.6 / 105.2 | 106.3 / 107.5 |
| phase margin, input common-mode loop (deg) | ≥ 55 | 67.0 / 79.0 | 77.4 / 81.5 | 70.7 / 81.6 | 64.0 / 75.8 |
| noise at 10 uA out, 1 kHz to 5 MHz (nA rms) | ≤ 8 at tt and ss_hot | 3.98 | 4.18 |  |  |
| I_cm step, lowest input (V) | ≥ 0.6 | 0.727 / 0.712 | 0.702 / 0.683 | 0.736 / 0.725 | 0.753 / 0.742 |
| I_cm step, settling to 5 mV with the signal's periodic part removed (us) | ≤ 2 | 0.83 / 0.91 | 1.16 / 1.24 | 1.00 / 1.06 | 0.58 / 0.63 |
| I_cm step, settled level from vcm (mV) | ≤ 10 | 4.2 / 2.9 | 5.3 / 3.7 | 5.1 / 3.7 | 3.3 / 2.3 |
| offset after calibration at zero, read at the ends, worst of 10 samples (nA) | ≤ 40 at tt | 16.0 / 12.9 |  |  |  |
| return from 10 uA / 15 uA pushed into each input, lowest input (V) | ≥ 0.55 (own row) | 0.645 / 0.639 | 0.610 / 0.604 | 0.660 / 0.633 | 0.692 / 0.677 |
| return from 10 uA / 15 uA pushed into each input, settling to 5 mV (us) | ≤ 2 (own row) | 1.00 / 1.08 | 1.35 / 1.42 | 1.17 / 1.31 | 0.71 / 0.78 |

The settling rows remove the signal's periodic steady state, the 1 MHz tone and its harmonics to 3 MHz fitted over the last two periods before the next edge, and keep any ringing that decays (`meas/settling.py`).

## Loop gains and trim coverage

The input common-mode loop holds both inputs through two 30 kΩ paths, so each output reaches a held node through Rf and 60 kΩ sits between the inputs. Rows of the project's own hold what that costs. Each loop's DC gain, read at 1 kHz by the stability bench, is the least over I_cm of 0, 10 uA out and 5 uA in, from `signoff run signoff/birch_column.toml` on commit 3414324 with the extracted OTA core. Each limit comes from what the loop must hold (`doc/design_notes.rst`, Costs of the input loop).

| loop | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| main, DC loop gain (dB) | ≥ 20: R_t stays above 38 kΩ | 25.97 | 25.96 | 27.41 | 26.17 |
| output CMFB, DC loop gain (dB) | ≥ 4: 3 σ of the output common mode within 20 mV | 6.45 | 7.23 | 10.76 | 5.84 |
| input common mode, DC loop gain (dB) | ≥ 37: 0.7 V of open-loop shift within 10 mV | 41.89 | 41.30 | 42.25 | 42.64 |

The CMFB's gain fell from about 23 dB before the input loop, because each output now drives Rf/2 into a held node; the output common mode rests mostly on the replica's match, and its row under mismatch runs at every corner. At the crossings of `make crossings` one of these rows misses and stands in `signoff/pending`: the CMFB reads 3.25 dB at ff, 85 C, 1.71 V (commit 3414324). The input loop's gain missed there too, 34.70 dB with 5 uA pushed in, until its sense mirror was widened; it now reads at least 37.92 dB at every crossing.

The offset of the OTA reaches the input through Rf and through the paths. The trim range is ±651 nA, and the row trim_coverage holds the σ of the offset before calibration over the 10 samples of the calibration bench at tt to 651/4.5 = 144 nA.

| figure | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| σ of the offset before calibration, 10 samples (nA) | 50.1 | | | | `signoff run signoff/birch_column.toml`, commit 3414324 |
| σ of the offset before calibration, 100 samples (nA) | 115 | 103 | 109 | 130 | `make offset-spread`, commits c7149d0 and 3414324, the same figures |
| trim coverage over the 100 samples (σ) | 5.7 | 6.3 | 6.0 | 5.0 | same run |

Both are from the extracted OTA core. The input pair of eight units in place of four brought the σ down from 180.5 nA over the 10 samples; the other candidates measured are in the design notes.

## Running it

Required tools: `signoff` (the project's sign-off command, installed on the machine, which runs Magic, netgen and KLayout itself), ngspice 45, Icarus Verilog 13 (the one on PATH; ngspice's d_cosim can't load a file from Icarus 12), OpenVAF for the Verilog-A model, GNU make, a Python 3 with the klayout module for the layout script (`$PYTHON_EXE` on this machine), and Python 3 with numpy, scipy, matplotlib and pytest. The logic's flow also needs OpenROAD, Yosys with read_slang, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME` (/opt/orfs/flow by default), the sky130A PDK in `$PDK_ROOT` (/opt/pdk by default) and /usr/bin/time, which the flow's Makefile calls. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make main     # closed-loop triangle at tt: prints the transimpedance, writes build/transfer_tt.png
make test     # pytest, then the pending list and signoff run, whole, on every configuration in signoff/
make flow     # the logic's OpenROAD flow alone, into build/flow: prints setup and hold slack, the comp and register paths of each corner, and route violations
```

`bash .ci/run` installs make, time and the Python packages and then runs `make test`. A whole CI run, from a clean clone of commit dca112f with an empty HOME, took 15 min 58 s of wall time on 8 cores, against a target of 30 minutes, and passed 285 tests with both configurations at SIGNOFF PASS. Most of it is the whole-circuit configuration, whose fault check runs every bench once more on a clean copy before it plants the faults; the output common mode under mismatch at all four corners (40 samples) is its largest single addition.

Runs outside CI, each recorded in `doc/design_notes.rst`:

| target | what it runs |
|---|---|
| `make cal-directed` | calibration at tt, ss_hot and ff_cold with a DC column current standing in for an offset beside the bit-1, bit-2 and bit-3 thresholds and at the major carry, and the read-back of each injected offset |
| `make power-up-cal-low` | both power-up benches at every corner |
| `make blocks` | the comparator and DAC unit benches, the DAC over 10 mismatch seeds |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, with the drawn core, the loops on the schematic, and the THD mismatch samples at ff_hot_lv_rc_high |
| `make strobe-comp` | the comparator's strobe-to-comp delay at ff_cold and ss_cold, written to `flow/comp_delay.sdc` for the flow's input delay on comp |
| `make cf-sweep` | stability and bandwidth with Cf at −15 % and +15 % at the four corners |
| `make alpha-samples` | the PPF ratio of each half of the load over 10 mismatch samples at every corner and crossing, on the schematic |
| `make gm-window` | gm_eff of the fitted model from 0.1 to 4 times its value at every corner, for the window of bandwidth and phase margin that the row model_transconductance holds |
| `make ppf-gain` | the OTA's DC gain with and without its cross-coupled loads, in one run of the same netlist at every corner |
| `make offset-spread` | the offset before calibration and both common-mode levels over 100 mismatch samples of the operating point at every corner, for the trim coverage |
| `signoff sim benches/crossings.toml input_common_mode wind_up --corner C --samples 0` | the input loop's level and its recovery from overload at the crossings |
| `make records` | on the model fitted at tt: the DC transfer in 2001 points, THD over 64 periods, and 200 calibrations at offsets drawn with the transistors' mismatch sigma (`records-linearity`, `records-spectrum`, `records-calibration`) |
| `signoff sim benches/path_match.toml path_match --corner tt --samples 10` | the match of the input common-mode loop's two poly paths against two large cascoded PMOS sources, over 10 mismatch samples |

The crossing corners are in `benches/crossings.toml`, which includes the configuration and adds them. The model's long runs are in `benches/records.toml` and `benches/model_runs.toml` in the same way.

`doc/transfer_tt.png` is a copy of the plot that `make main` writes.

`make plots` draws the datasheet's plots into `doc/plots` from the run folders of the last `signoff run`: the transfer with its INL, the THD spectrum, the closed-loop transimpedance and the differential loop gain at the four corners, and a calibration trace. The spectrum carries the Verilog-A model's harmonics when the model bench has run. `RUNS` can name other spec folders instead, for example those of `signoff sim` runs, as long as each bench is in exactly one of them. Each plot names the netlist and the command that made its runs, and the script fails on a missing or unreadable run.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; `birch_column.spice` is the top, included by the benches |
| layout/ | `ota.py`, which draws the OTA core into build/gds/ota.gds, `plot.py`, which draws doc/ota_layout.png, and `caps.py`, which lists the wiring capacitance of the matched nets in an extracted core |
| rtl/ | `sar_cal.sv` |
| model/ | the Verilog-A model, the model's top (generated from `cells/birch_column.spice` by `benches/column_open.py`), its fitting script `extract.py` with the block decks, the logic bench `sar_bench.py`, and the scripts of the runs on the model |
| flow/ | the OpenROAD flow of the logic: `sar_flow.sh`, its `config.mk`, `constraint.sdc` and report hook, and `flow_figures.py`, which reads the figures from the reports |
| benches/ | ngspice decks of the rows, the column model, unit benches in `blocks/`, and the generated `column_open.spice` with its generator |
| meas/ | THD, transfer and offset read-back measurement, the parser of the figure lines that signoff sim prints, the transfer plot and the datasheet plots |
| signoff/ | the two configurations, the copies of the locked limits, and `pending` |
| tests/ | pytest files, `cases/` (our own inputs) and `faults/` (planted bugs) |
| doc/ | the datasheet, the design review table, the design notes and the plots |
