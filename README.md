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
| cal_en | digital in | a rising edge starts calibration; cal_en already high when rst_n is released also starts it |
| cal_done | digital out | high once the trim code is final and the loop is closed again |
| trim[5:0] | digital out | trim code, 100000 after reset |

The analog top (`cells/birch_column.spice`) takes `cal`, `equalize`, `strobe` and `trim[5:0]` from the logic through kit inverters and returns `comp`. The benches run `rtl/sar_cal.sv` in Icarus through ngspice's d_cosim.

## Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives these results with the Verilog-A model's figures beside them, the calibration, the PPF gain enhancement and the plots. Each cell here gives the schematic figure, then the figure with the extracted OTA core. The schematic figures come from `signoff sim signoff/birch_column.toml transfer thd bandwidth noise supply stability open_loop calibration power_up power_up_late logic_levels common_mode dac_unit model --schematic`, and the extracted ones from `signoff run signoff/birch_column.toml`, both on the committed circuit with estimated wire loads between blocks, 1 pF on each output and the 2 pF column model. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, res and cap high), ss_cold (1.71 V, −40 C, res and cap high) and ff_cold (1.89 V, −40 C, res and cap low).

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| transimpedance (kΩ) | 38 to 42 at tt | 40.11 / 40.11 | | | |
| transfer linearity (% of 0.8 V) | ≤ 0.25 | 0.103 / 0.103 | 0.162 / 0.163 | 0.126 / 0.127 | 0.066 / 0.067 |
| open-loop gain (dB) | ≥ 40 | 44.0 / 44.0 | 43.2 / 43.2 | 44.1 / 44.1 | 44.8 / 44.8 |
| THD, 1 MHz, 16 uA pp (dBc) | ≤ −60 (stretch −66) | −78.8 / −78.7 | −71.8 / −71.8 | −83.5 / −81.9 | −86.5 / −86.2 |
| THD over 5 mismatch samples (dBc) | ≤ −60 | | −70.3 / −70.8 (worst) | | |
| bandwidth (MHz) | ≥ 5 | 8.61 / 8.89 | 6.45 / 6.64 | 6.81 / 6.99 | 11.80 / 12.22 |
| phase margin, main loop (deg) | ≥ 55 | 66.6 / 63.4 | 69.2 / 66.1 | 70.8 / 67.4 | 63.6 / 60.2 |
| phase margin, CMFB loop (deg) | ≥ 55 | 113.5 / 113.2 | 110.8 / 110.5 | 111.8 / 111.5 | 115.1 / 114.6 |
| offset after calibration, 10 samples (nA) | ≤ 40 at tt | 15.5 / 11.4 (worst) | | | |
| offset before calibration, 10 samples (nA) | reported | 128.4 / 84.5 (worst) | | | |
| calibration time (us) | ≤ 5 | 4.83 / 4.83 | 4.83 / 4.83 | 4.83 / 4.83 | 4.83 / 4.83 |
| noise, 1 kHz to 5 MHz (nA rms) | ≤ 8 (stretch 6) | 3.05 / 3.05 | 3.33 / 3.34 | | |
| supply current (uA) | ≤ 300 at tt | 126.8 / 126.8 | | | |
| start-up, output error (mV) | ≤ 50 | 1.9 / 1.9 | 6.5 / 6.5 | 5.1 / 5.1 | 2.4 / 2.4 |
| start-up with the bias 20 us late (mV) | ≤ 50 (own row) | 1.9 / 1.9 | 6.5 / 6.5 | 5.1 / 5.1 | 2.4 / 2.4 |
| output common-mode error (mV) | ≤ 10 (own row) | 1.7 / 1.7 | 6.2 / 6.2 | 4.9 / 4.9 | 2.2 / 2.2 |
| DAC unit current (nA) | 9.82 to 10.84 (own row) | 10.33 | 10.27 | 10.25 | 10.41 |
| logic levels, error (mV) | ≤ 10 (own row) | 0.34 | 0.34 | 0.34 | 0.34 |
| logic reset, unknown outputs | 0 | 0 | | | |
| logic bench around the model, failures of 28 cases | 0 | 0 | | | |
| logic setup slack, worst of slow and fast (ns) | ≥ 0 | 76.38 | | | |
| logic hold slack, worst of slow and fast (ns) | ≥ 0 | 0.167 | | | |
| logic route violations | 0 | 0 | | | |
| model THD against the transistors (dB) | ≤ 3 (own row at every corner) | 0.84 / 0.89 | 0.34 / 0.25 | 0.06 / 0.12 | 2.16 / 2.08 |
| model fit: α = gm7/gm3 | 0.55 to 0.65 (own row) | 0.600 / 0.600 | 0.600 / 0.600 | 0.600 / 0.600 | 0.600 / 0.600 |
| model fit: I_u (nA) | 9.82 to 10.84 (own row) | 10.33 | 10.27 | 10.25 | 10.41 |
| model fit: gm_eff (uS) | 200 to 1790 (own row) | 638.5 / 638.5 | 548.9 / 548.9 | 735.1 / 735.1 | 788.0 / 788.0 |

The DAC unit, the logic levels, the logic bench and the logic's flow do not involve the OTA's layout, so each has one figure. The flow's hold slack comes from `signoff sim signoff/birch_column.toml sar_flow --corner tt`, run after comp took its minimum input delay from the comparator's measured delay. The model's THD and gm_eff rows come from `signoff sim signoff/birch_column.toml model` at the four corners, with and without `--schematic`. The flow's figures are the worse of its own slow and fast Liberty corners (`doc/design_notes.rst`, Logic flow). The mismatch samples draw differently on the schematic and on the extracted core, whose fingers are separate devices, so the sampled rows differ between the two columns by more than the others.

The drawn core has its own configuration, `signoff/ota.toml`, with zero DRC errors in Magic and KLayout, an LVS match and the OTA's gain alone on the extracted netlist (`signoff run signoff/ota.toml`):

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OTA gain alone (dB), schematic / extracted | ≥ 40 | 44.0 / 44.0 | 43.2 / 43.2 | 44.0 / 44.0 | 44.8 / 44.8 |

The core is 75.1 um × 86.8 um (6515 um²), with a substrate ring round the NMOS rows and an n-tap ring in the n-well. Its matched nets are drawn as mirror images of each other (Design notes, Drawn core). Magic extracts 41.9 fF on d1, 41.7 fF on d2, 30.3 fF on oa_p and 30.0 fF on oa_n. `doc/ota_layout.png` shows it.

![OTA core](doc/ota_layout.png)

Noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The kit's res_high_po model has no voltage coefficient, so the simulated THD leaves out the resistor's own nonlinearity.

The Verilog-A model (`model/birch_column.va`) replaces the OTA and the trim DAC in a copy of the top and is fitted at each corner from block runs of the same netlist by `model/extract.py`. The bench `model` compares its THD with the transistors', and `sar_bench` runs the calibration logic around it over 28 offsets beside every bit's threshold.

## Running it

Required tools: `signoff` (the project's sign-off command, installed on the machine, which runs Magic, netgen and KLayout itself), ngspice 45, Icarus Verilog 13 (the one on PATH; ngspice's d_cosim can't load a file from Icarus 12), OpenVAF for the Verilog-A model, GNU make, a Python 3 with the klayout module for the layout script (`$PYTHON_EXE` on this machine), and Python 3 with numpy, scipy, matplotlib and pytest. The logic's flow also needs OpenROAD, Yosys with read_slang, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME` (/opt/orfs/flow by default), the sky130A PDK in `$PDK_ROOT` (/opt/pdk by default) and /usr/bin/time, which the flow's Makefile calls. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make main     # closed-loop triangle at tt: prints the transimpedance, writes build/transfer_tt.png
make test     # pytest, then the pending list and signoff run, whole, on every configuration in signoff/
make flow     # the logic's OpenROAD flow alone, into build/flow: prints setup and hold slack, the comp and register paths of each corner, and route violations
```

`bash .ci/run` installs make, time and the Python packages and then runs `make test`. A whole CI run, from a clean clone with an empty HOME, took 6 min 36 s of wall time on 8 cores, against a target of 30 minutes, and passed 186 tests with both configurations at SIGNOFF PASS. Most of it is the whole-circuit configuration, whose fault check runs every bench once more on a clean copy before it plants the faults.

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
| `make records` | on the model fitted at tt: the DC transfer in 2001 points, THD over 64 periods, and 200 calibrations at offsets drawn with the transistors' mismatch sigma (`records-linearity`, `records-spectrum`, `records-calibration`) |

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
| meas/ | THD, transfer and offset read-back measurement, the transfer plot and the datasheet plots |
| signoff/ | the two configurations, the copies of the locked limits, and `pending` |
| tests/ | pytest files, `cases/` (our own inputs) and `faults/` (planted bugs) |
| doc/ | the datasheet, the design review table, the design notes and the plots |
