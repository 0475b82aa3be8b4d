Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements, the locked limits and the plan. A second reading of the plan later added cases S1 to S3. The landed circuit was then run at corners, crossings and mismatch draws that CI did not use (L1 to L8), and the plan for the drawn core and the model was read once more (F1 to F5). The logic bench around the model later found a fault in the calibration schedule (M1). The landing of the drawn core, the model and the logic flow was run on cases outside CI and read (L9 to L14), and the plan beyond the specification was read before its design (C1 to C4). The landing of the input common-mode loop was run on cases outside CI and read (L15 to L22; L23 belongs to the drawing work), and the plan for the loop's costs, the bank and the second range was read with one schematic trial (P5 here; P1 to P4 belong to the bank and the range). Each row gives the failing case, its severity, what we changed, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - In calibration the open-loop OTA (A0 · C_L/gm_eff of 250 ns to 600 ns) still carries the previous trial at the strobe, so a search can end two codes off (45 nA left at tt for V_os = +4.6 mV).
     - serious
     - The equalize gate shorts oa_p to oa_n while the DAC steps and the input settles, and opens one cycle before the strobe (two cycles before M1).
     - Row offset_after_calibration over 10 samples, and ``make cal-directed`` (offsets beside the bit-1, bit-2 and bit-3 thresholds and at the major carry).
   * - R2
     - The main-loop phase margin and the bandwidth did not close together, with the PPF pole at 3x crossover and a GBW set by an 80 uA tail.
     - serious
     - gm_eff is bounded by the window of row model_transconductance (B = 0.8, alpha = 0.6), the PPF node capacitance is kept small, and Cf (now 0.48 pF) is centred so that both ends of a ±15 % sweep hold their limits.
     - Rows phase_margin_main, phase_margin_cmfb and bandwidth at all four corners, and ``make cf-sweep`` (Cf at ±15 %, outside CI).
   * - R3
     - From an all-zero start the loop has a stable dead state with both outputs at 0 V.
     - serious
     - An analog start-up guard in the OTA pulls the diode nodes down while both outputs are below about 0.45 V. The logic holds the cal gates on while rst_n is low.
     - Row start_up at all four corners, which runs power-up twice (see S2). Row ota_start_up on the OTA alone and its planted fault dead_start_up_guard, because the input common-mode loop now starts the column by itself.
   * - R4
     - Transmission gates in regular-Vt devices stop conducting near vcm at ss_cold and make the gain move over the swing.
     - serious
     - Every gate is nfet_01v8_lvt and pfet_01v8_lvt, and the output pins sit on the resistor side of the run gates.
     - Rows thd and transfer_linearity at ss_cold.
   * - R5
     - Headroom at ss_cold sits at the PPF diode node under regular-Vt loads.
     - moderate
     - PPF loads in pfet_01v8_lvt.
     - Rows transfer_linearity and thd at ss_cold.
   * - R6
     - A model written as a voltage amplifier with one pole would put HD3 about 11 dB low.
     - moderate
     - The model is to be a transconductor with a cubic term, Rout, C_out and the PPF pole.
     - Row model_thd_agreement, pending until the model is built.
   * - R7
     - Weak-inversion DAC units of 10 nA mismatch by about 10 %, which puts 16 nA of sigma on the major-carry step.
     - moderate
     - Units are W = 1 um, L = 20 um, 64 separate instances in moderate inversion. The unit bench gives 2.1 nA of major-carry sigma over 10 seeds.
     - Row offset_after_calibration over 10 samples and the major-carry cases of ``make cal-directed``.
   * - R8
     - The SAR polarity was not written down.
     - moderate
     - A set bit sinks from inn, the centring unit sinks from inp while cal is high, and comp = 1 clears the trial bit.
     - Row offset_after_calibration, which falls only with the right polarity, and the RTL bench in tests/.
   * - S1
     - No bench judges the binding rows with the extracted OTA core, so a layout that costs 4 degrees of margin at ff_cold would go unseen.
     - serious
     - The OTA with its CMFB is drawn by layout/ota.py and carries its layout key in signoff/birch_column.toml, so every binding row runs on the extracted core at every corner.
     - signoff/ota.toml (DRC in Magic and KLayout, LVS, the OTA gain on the extracted core), and every row of signoff/birch_column.toml.
   * - S2
     - The start-up row passed with the guard missing, because the cal gates tie the inputs to vcm during reset. With vcm arriving late, the loop closes from 0 V.
     - serious
     - The power-up bench runs a second copy of the circuit with cal held low from the start of the ramp, and out_error_mv is the worse of the two. Without the guard that copy stays at 0 V (out_error_mv = 900 mV at tt and ss_cold).
     - Row start_up at all four corners. Row ota_start_up on the OTA alone, closed through Rf and Cf, and its planted fault dead_start_up_guard.
   * - S3
     - It was undefined whether cal_en held high through reset starts calibration.
     - moderate
     - cal_en high at reset release starts calibration. The synchronizer and the edge history reset to 0.
     - The RTL bench in tests/ (case with cal_en high through reset).
   * - L1
     - pm_main_deg was 57.0 at ff, 85 C, 1.71 V with res and cap low (58.7 at ff_cold), and the drawn core's wiring costs 3 to 4 degrees at the fast corners.
     - serious
     - The PPF pole was the loss. The loads are now units of W=0.8 L=0.8, a quarter of the old gate area at the same W/L, and the tail is seven bias units (70 uA). Cf stays 0.5 pF, so the bandwidth at high res and cap holds.
     - Row phase_margin_main on the extracted core at every corner, and ``make crossings``, which runs the loops on the schematic at the four corners and the crossings.
   * - L2
     - The output common mode sat 19 mV to 39 mV below vcm, which was most of the start-up figure.
     - serious
     - Two causes. The replica devices were scaled by width, and the kit's corner shift depends on instance width, so the replica ratio moved by 4 %. The outputs also supply the DAC's common-mode sink current (63 I_u) through Rf. Every ratioed device is now a repeated unit, the DAC returns a quarter of its common-mode current into the replica, and a poly resistor lifts the replica drain to the output level.
     - Row output_common_mode (at most 10 mV) at every corner, and ``make crossings``.
   * - L3
     - The power-up bench fed ibias from an ideal source, so no run showed a bias that rises with vdd or arrives late.
     - moderate
     - The bench current ramps with vdd in the start-up runs. A third copy with cal held low gets its current 20 us after vdd.
     - Rows start_up and late_bias_start_up at every corner.
   * - L4
     - The logic bridges drove 1.8 V at every corner.
     - moderate
     - The bridges drive the corner's vdd and switch at vdd/2.
     - Row logic_levels at every corner.
   * - L5
     - Both offsets were referred to 40 kΩ, while R_t is 33.7 kΩ at ff_cold and 46.6 kΩ at ss_hot.
     - moderate
     - The calibration bench measures R_t in the same transient with a 4 uA column-current step after cal_done and refers both offsets to it.
     - Rows offset_after_calibration and offset_before_calibration, and ``make cal-directed`` at tt, ss_hot and ff_cold, which reads back every injected offset within 5 %.
   * - L6
     - The DAC unit moved from 8.7 nA to 11.7 nA over corners because the reference diode was one wide device.
     - moderate
     - The reference is built from the unit device.
     - Row dac_unit_current at every corner.
   * - L7
     - The open_loop bench printed alpha from device probes, which the extracted core does not have.
     - moderate
     - Alpha is printed by its own bench on the schematic, outside CI. The open_loop bench prints only node figures.
     - ``make alpha-samples`` (10 samples at every corner and crossing).
   * - L8
     - A drawn core that joined sense_p to oa_p inside would close the CMFB loop for good.
     - moderate
     - sense_p and sense_n are pins of their own in the layout, joined to oa_p and oa_n in the top.
     - Row phase_margin_cmfb on the extracted core, and LVS of the drawn core.
   * - F1
     - A fault in the drawn core stops being caught once the simulated netlist comes from the GDS.
     - serious
     - The fault dead_start_up_guard patches layout/ota.py as well as cells/ota.spice and redraws the GDS.
     - The faults check of signoff/ota.toml (row ota_start_up on the extracted core).
   * - F2
     - thd_error_db cannot catch a circuit fault, because the model is fitted to the faulty circuit in the same run.
     - serious
     - The fitted figures have rows of their own: ppf_ratio (α from 0.55 to 0.65), model_unit_current (I_u within 5 % of its typical 10.33 nA) and model_transconductance (gm_eff inside the 300 uS to 1790 uS window in which the model keeps 5 MHz of bandwidth and 55 degrees of margin at every corner). The fault dac_reference_short builds the DAC reference with 90 units and must fail model_unit_current.
     - Rows ppf_ratio, model_unit_current and model_transconductance at every corner, the fault dac_reference_short, and ``make gm-window``.
   * - F3
     - A copy whose bench current arrives 20 us late would fail the locked start-up figure at its 20 us reading.
     - moderate
     - The late-bias copy is a bench of its own (power_up_late), read 10 us after its current arrives, and out_error_mv keeps its definition.
     - Row late_bias_start_up at every corner.
   * - F4
     - Referring the offset to the corner's R_t cannot fail at tt, where the calibrated-offset row runs.
     - moderate
     - The directed cases run at ss_hot and ff_cold as well and read back their injected offset.
     - ``make cal-directed``.
   * - F5
     - A logic bench without a corner would drive a model with typed-in parameters.
     - moderate
     - The bench sar_bench fits the model through the run's own netlist at tt before its cases, and sets the model's offset in units of the fitted I_u and the measured input voltage per unit.
     - Row logic_bench.
   * - M1
     - With three equalized cycles for every bit, the trial after a large trim step starts integrating while 3.8 % of the step is still on the inputs (Rf into the 2 pF column, about 120 ns). Offsets 0.3 I_u beside the bit-4 and bit-3 thresholds ended one code off, and so did the transistor cases at ±325 nA.
     - moderate
     - The trials of bits 4, 3, 2 and 1 last 7, 6, 5 and 4 cycles, and the integration two cycles with the strobe in the second. Calibration takes 48 cycles (4.83 us of the 5 us limit).
     - Row logic_bench (28 cases beside every bit's threshold), row calibration_time, and ``make cal-directed``.
   * - L9
     - A common-mode column current has no path but Rf. With 2.5 uA drawn out of each input the inputs fall to 0.33 V and THD is −7 dBc at tt, and with 5 uA pushed into each the output common mode rises 150 mV.
     - serious
     - The leaf icmfb senses the input common mode against vcm and drives one source and a 20 uA sink floor at a drive node, from which two matched 30 kΩ poly paths feed the inputs. It holds the range from 10 uA drawn out of each input to 5 uA pushed into each.
     - Rows input_common_mode, column_cm_output_common_mode, column_cm_thd, column_cm_bandwidth, column_cm_phase_margin_main, column_cm_phase_margin_cmfb, phase_margin_input_cm, column_cm_noise and the three column_cm_step rows at the ends of the range. Planted fault icmfb_sense_swapped.
   * - L10
     - Over 10 mismatch samples at tt the output common mode lay between −29.5 mV and +34.2 mV from vcm, and the start-up figure reached 34.6 mV. The nominal rows could not see it.
     - serious
     - The replica PMOS units and the output mirrors carried 95 % of the variance. The replica is now full scale (eight PMOS units from each diode node, sixteen sink units, eight sensor units) and the sensors are L = 1.5, which brings the estimated sigma from 9.2 mV to 6.7 mV.
     - Row output_common_mode_mismatch (10 samples at tt, at most 20 mV) on the extracted core, beside the nominal row output_common_mode.
   * - L11
     - The least THD margin lies at ff, 85 C, 1.71 V with res and cap high (−63.9 dBc), not at ss_hot, so the reason given by thd_mismatch was wrong.
     - moderate
     - The THD mismatch samples also run at that crossing, and the row's reason says so.
     - Row thd_mismatch at ss_hot, and ``make crossings`` (5 samples at ff_hot_lv_rc_high, outside CI).
   * - L12
     - The model's THD read 5.4 dB low at ss_hot, because gm_eff had no dependence on the output swing.
     - moderate
     - The model carries a fall of gm_eff with the output swing, fitted from a grid of input and output holds, and its cubic is fitted over the THD bench's own input swing. The fall was first k_od v_od² and is now k4_od v_od⁴ (Design notes, Model, Shape terms).
     - Row model_thd_corners at every corner, beside the locked row model_thd_agreement at tt.
   * - L13
     - The drawn pair held both island-edge fingers on XM1, the sensor, sink and load islands had no end dummies, the trunks paired the matched nets but not their neighbours (vip 5.1 fF to tail against 2.0 fF for vin), and there was no guard ring.
     - moderate
     - Dummies on the pair's own diffusion, a finger-level common centroid of the pair, end dummies on every island, mirrored neighbours in the trunks, and guard rings around the NMOS rows and the n-well.
     - signoff/ota.toml (DRC, LVS, OTA gain on the extracted core), the coupling table of the design notes from ``layout/caps.py``, and tests/test_layout_caps.py.
   * - L14
     - The flow timed comp with zero minimum input delay, cells/ota.spice.orig was a stale committed copy, and a part without mismatch calibrates to 10.2 nA because the DAC makes only odd multiples of I_u.
     - minor
     - comp takes its minimum input delay from the comparator's measured strobe-to-comp delay, and the flow reports one register-to-register path per corner. The stale copy is gone and .gitignore holds ``*.orig`` and ``*.rej``. The 10.2 nA floor is a property of the DAC and is left, with 30 nA of the row to spare.
     - Row sar_flow's hold slack, ``make netlists`` (refuses a stale flow/comp_delay.sdc), tests/test_comp_delay.py, and row offset_after_calibration.
   * - C1
     - A pure integrator slow enough for 55 degrees lets a 10 uA step of I_cm drop the inputs to 0.21 V before it answers.
     - serious
     - icmfb is proportional-integral, with its zero near 0.8 MHz at the inputs' common-mode pole, a crossover of 1.2 MHz to 3.1 MHz over corners and range, a clamp on the gate line, and a gate-line pole near 8 MHz.
     - Rows column_cm_step_headroom, column_cm_step_settling and column_cm_step_level, and phase_margin_input_cm.
   * - C2
     - Two PMOS sources of W=20 L=4 match to 0.61 %, so a change of I_cm after calibration breaks the offset row.
     - serious
     - One driven node feeds both inputs through matched res_high_po paths of 3090 um² each (0.09 % sigma between paths by the kit's coefficient). Separate degenerated sources were tried first and read 72.5 nA.
     - Row column_cm_offset_after_calibration (10 samples at tt, calibrated at zero and read at 10 uA out and 5 uA in).
   * - C3
     - With the new loop in place, the DAC's 16 common-mode return units would push the output common mode 11.4 mV off at ss_hot.
     - moderate
     - The return units are removed, and the dac_unit bench returns each input through Rf to its own source.
     - Rows output_common_mode, column_cm_output_common_mode and dac_unit_current at every corner.
   * - C4
     - A path without a floor spreads the loop gain 6 times over the range, and the sources lack headroom at ss_cold.
     - moderate
     - A 20 uA sink floor at the drive node keeps the source between 10 uA and 40 uA, with 0.1 V of degeneration at the top. The 40 kΩ paths of a first cut put the source in triode at ss_hot with 10 uA out, and the paths are now 30 kΩ.
     - Row phase_margin_input_cm at every corner and both ends of the range.
   * - L15
     - Each output reaches an input held by the input loop through Rf, so the CMFB's DC loop gain fell from about 23 dB to 5.9 dB at ff_cold and 7.2 dB at ss_hot, and the output common mode rests mostly on the replica's match.
     - moderate
     - The CMFB is not rebuilt (see P5). Each loop's DC gain is a row with a limit from what that loop must hold, and the output common mode under mismatch is held at every corner.
     - Rows loop_gain_main, loop_gain_cmfb and loop_gain_input_cm at every corner and at I_cm of 0, 10 uA out and 5 uA in, and row output_common_mode_mismatch at every corner.
   * - L16
     - The 60 kΩ of the input loop's paths multiplies the OTA's offset, so the trim range of ±651 nA covered 3.6 sigma of the offset before calibration (180.5 nA over 10 samples at tt, 165 nA over 100).
     - serious
     - Four candidates were measured (design notes, Costs of the input loop). The input pair has eight units in place of four, which raises gm1 from 360 uS to 490 uS. Over 100 samples the sigma is 115 nA at tt, 5.7 sigma of the range, and at most 130 nA (ff_cold), 5.0 sigma, at the other corners.
     - Row trim_coverage (sigma over 10 samples at tt at most 144 nA), and ``make offset-spread`` (100 samples at every corner, outside CI).
   * - L17
     - With Cf 15 % high the bandwidth at ss_hot was 4.89 MHz, while the notes said that both ends of the Cf sweep held. The tables of ``make cf-sweep`` and ``make crossings`` predated the input loop.
     - serious
     - Cf is 0.48 pF, centred between the two ends. ``make cf-sweep`` builds the compiled model in its copies, which it had stopped doing, and both runs were repeated on the present circuit.
     - ``make cf-sweep`` (5.39 MHz at ss_hot with Cf high, 59.98 degrees at ff_cold with Cf low) and ``make crossings``, both outside CI, with their tables in the design notes.
   * - L18
     - The sense tails XT1 and XT2 had 0.196 V against 0.172 V of saturation voltage at ss_hot with 10 uA out.
     - moderate
     - The tails keep their current, and the sense pairs are four times wider, so the tails sit at 0.247 V there.
     - Row phase_margin_input_cm and the column_cm_step rows at every corner. The bench input_common_mode prints the tail voltage.
   * - L19
     - Returning from 10 uA pushed into each input, twice the range, the inputs dipped to 0.586 V at ss_hot, and no row or fault touched the wind-up clamp. Twice the range lies just past the loop's own reach, so the clamp acts there at ss_hot only, and the first clamp (a regular-Vt XCH of W = 0.42 um) could not sink the sense mirror's current at ss_cold: at 15 uA pushed in the inputs fell to 0.171 V there.
     - moderate
     - XCH is a low-Vt device that holds the gate line at the copy's level at every corner. The bench wind_up holds push_ua in each input for 6 us with the 1 MHz signal running and returns to zero column current, at 10 uA (twice the range) and 15 uA (three times, where the clamp acts at every corner). The inputs must stay above 0.55 V from the return on and settle within 5 mV in 2 us, with the signal's periodic steady state removed. With the clamp the lowest input is 0.604 V (ss_hot, 15 uA); without XCH it falls to between 0.062 V and 0.156 V at 15 uA.
     - Rows column_cm_wind_up_headroom and column_cm_wind_up_settling at every corner and both overloads, and the planted fault wind_up_clamp_missing (XCH left out), caught by column_cm_wind_up_headroom at every corner at 15 uA.
   * - L20
     - The input common mode under mismatch had no row. Samples outside the project's seeds read −11.6 mV at tt with 10 uA out and +16.8 mV at ss_cold with 5 uA in.
     - moderate
     - A row of our own, and the wider sense pairs halve their own share. The sense mirror XLX, XLG sets most of the spread. It now has twice its former area (W = 8 um), chosen for the loop's DC gain at ff, 85 C, 1.71 V, at a cost of 1.3 degrees of the input loop's margin; the worst of the row's 10 samples reads 13.4 mV with 10 uA out and 10.3 mV with 5 uA in.
     - Row input_common_mode_mismatch (10 samples at tt at 10 uA out and 5 uA in, at most 20 mV), and ``make offset-spread``.
   * - L21
     - column_cm_step_settling judged a 1 us average of the input common mode, which nulls 1, 2 and 3 MHz, while the input loop crosses over at 1.2 MHz to 3.1 MHz, so ringing near crossover was hidden.
     - moderate
     - ``meas/settling.py`` fits the level and the signal's periodic steady state (the 1 MHz tone and its harmonics to 3 MHz) over the last two periods before the next edge, subtracts it, and reads the last exit from the 5 mV band after each edge. A decaying ringing is not periodic, so it stays in the judged waveform even at a harmonic's frequency. With the tone alone removed, the steady 2 MHz ripple of the signal took up to 5.2 mV of the band at ss_cold and was read as not settled.
     - Rows column_cm_step_settling and column_cm_wind_up_settling, and tests/test_meas_settling.py (a damped 2.5 MHz ringing with a known band exit, a ringing that the 1 us average reads as settled, a steady 2 MHz harmonic removed, a ripple off the harmonics kept, a decaying ringing at 2 MHz kept, unequal edges in both orders, unreadable inputs).
   * - L22
     - The model had ten shape terms beside its offset where it had two, three of them added for ff_cold's swings, and holds with kinks at the edges of the fitted ranges.
     - moderate
     - Each term was taken out in turn with the others refitted, and a term stays only where that costs more than 0.5 dB of THD agreement at some corner. Seven stay, each with its physical reason beside its equation; k_od, k_out_cm and k_cm are gone. The even terms leave their fitted ranges along a tanh of matching value and slope.
     - Row model_thd_corners at every corner, the locked row model_thd_agreement at tt, tests/test_model.py, and the study of the design notes (Model, Shape terms), made with ``model/extract.py --without``.
   * - P5
     - A CMFB of 20 dB needs a gain of about 5 after the sensors, with its pole near 40 MHz, at 33 uA to 67 uA a column, where the bank leaves 6.7 uA. A slow amplifier would cross over on the input loop's band.
     - moderate
     - The CMFB is not rebuilt. Its DC gain is a row with a limit from the output common mode it must hold under mismatch, and that row runs at every corner.
     - Rows loop_gain_cmfb and output_common_mode_mismatch at every corner.
   * - D1
     - Calibration soon after power-up ends on a wrong code; the THD claim included unrun skewed corners.
     - moderate
     - Documents require 10 us of settled supplies and bias before calibration, and narrow the THD claim.
     - None (documents only).
