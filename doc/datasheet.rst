birch_column datasheet
======================

birch_column is a fully differential transimpedance amplifier for SKY130 that reads one column of an analog in-memory-compute array. It turns a differential column current of up to ±10 uA into ±0.4 V around a common-mode reference, with a transimpedance of 40 kΩ and THD below −70 dBc at 1 MHz at the four corners (−64.7 dBc at the least favourable crossing of the supply and temperature ranges with slow and fast transistors; the skewed process corners were not run). The amplifier is a single-stage OTA whose gain comes from partial positive feedback (PPF) in cross-coupled PMOS loads. At power-up a successive-approximation search trims the offset through a 6-bit current DAC at the inputs, with the open-loop OTA as the preamplifier of a StrongARM comparator.

Every analog block is a transistor-level SPICE subcircuit on the kit's devices. The OTA core with its CMFB sensors, replica and start-up guard is drawn by a klayout.db script, and every figure marked extracted below was simulated with that extracted core. The calibration logic is synthesisable SystemVerilog, run in ngspice through d_cosim and taken through the kit's OpenROAD flow. A Verilog-A model of the OTA and the trim DAC is fitted at each corner from block runs of the same netlist.

Block diagram
-------------

::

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

The output pins sit on the resistor side of the run gates, so the gates are inside the loop and their on-resistance leaves the transfer. V_od = V(outp) − V(outn) = +R_t · I_d, where I_d is the current into inp minus the current into inn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.71 V to 1.89 V
   * - inp, inn
     - analog in
     - column current, held at vcm by the loops; common-mode current from 10 uA drawn out of each pin to 5 uA pushed into each
   * - outp, outn
     - analog out
     - V_od around vcm, at vcm while calibrating
   * - vcm
     - analog in
     - 0.9 V, CMFB reference and calibration return of Rf
   * - ibias
     - analog in
     - 10 uA into the pin
   * - clk
     - digital in
     - 10 MHz
   * - rst_n
     - digital in
     - asynchronous reset, active low; the calibration gates are on while it is low
   * - cal_en
     - digital in
     - a rising edge starts calibration, and cal_en already high when rst_n is released also starts it, in either case at least 10 us after vdd, vcm and ibias have reached their levels
   * - cal_done
     - digital out
     - high once the trim code is final and the loop is closed again
   * - trim[5:0]
     - digital out
     - trim code, 100000 after reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - supply
     - 1.71 V to 1.89 V
   * - temperature
     - −40 C to 85 C
   * - input full scale
     - ±10 uA of I_d
   * - column common-mode current
     - 10 uA drawn out of each input to 5 uA pushed into each, settled before cal_en rises
   * - column source on each input
     - 2 pF and 10 MΩ to vss
   * - load on each output
     - 1 pF
   * - vcm
     - 0.9 V through 100 Ω
   * - ibias
     - 10 uA
   * - clk
     - 10 MHz, 1 ns edges
   * - start of calibration
     - at least 10 us after vdd, vcm and ibias have reached their levels

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.71 V, −40 C, high) and ff_cold (ff, 1.89 V, −40 C, low).

Results
-------

Each cell gives the schematic figure, the figure with the extracted OTA core, and the model's figure where the model has one. The blocks other than the OTA core are simulated from their schematics with estimated wire loads in both columns.

- Schematic: ``signoff sim signoff/birch_column.toml transfer thd bandwidth noise supply stability open_loop calibration power_up power_up_late logic_levels common_mode dac_unit model input_common_mode cm_step wind_up --schematic``, which runs each row's corners and samples, on commit 3414324.
- Extracted: ``signoff run signoff/birch_column.toml`` on commit 3414324.
- Model: the Verilog-A model fitted at the corner on the extracted core. THD comes from the model bench of the signoff run, bandwidth and phase margin from ``make gm-window`` (the runs at the fitted gm_eff), the DC gain is gm_eff · r_out of the fit, and the transimpedance and INL at tt from ``make records-linearity`` (the bench's triangle), each on commit c7149d0.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - transimpedance (kΩ)
     - 38 to 42 at tt
     - 40.04 / 40.04 / 40.05
     - 46.59 / 46.59
     - 44.39 / 44.39
     - 33.60 / 33.60
   * - transfer INL (% of 0.8 V)
     - ≤ 0.25
     - 0.106 / 0.107 / 0.110
     - 0.169 / 0.170
     - 0.125 / 0.126
     - 0.065 / 0.066
   * - open-loop gain (dB)
     - ≥ 40
     - 46.3 / 46.3 / 46.3
     - 45.6 / 45.6 / 45.6
     - 46.3 / 46.3 / 46.3
     - 47.0 / 47.0 / 47.0
   * - THD, 1 MHz, 16 uA pp (dBc)
     - ≤ −60 (stretch −66)
     - −79.4 / −79.2 / −78.8
     - −73.1 / −73.1 / −72.1
     - −84.2 / −82.6 / −80.1
     - −85.5 / −85.2 / −85.0
   * - THD over 5 mismatch samples, worst (dBc)
     - ≤ −60
     - 
     - −71.9 / −72.9
     - 
     - 
   * - bandwidth (MHz)
     - ≥ 5
     - 8.30 / 8.62 / 8.67
     - 6.19 / 6.39 / 6.41
     - 6.55 / 6.73 / 6.74
     - 11.49 / 12.02 / 12.09
   * - phase margin, main loop (deg)
     - ≥ 55
     - 70.2 / 66.1 / 65.7
     - 72.3 / 68.3 / 67.9
     - 72.6 / 68.4 / 68.1
     - 67.4 / 63.2 / 62.7
   * - phase margin, CMFB loop (deg)
     - ≥ 55
     - 106.3 / 106.2
     - 106.1 / 105.9
     - 105.5 / 104.9
     - 107.0 / 106.9
   * - noise, 1 kHz to 5 MHz (nA rms)
     - ≤ 8 (stretch 6)
     - 3.98 / 3.98
     - 4.18 / 4.18
     - 3.30
     - 3.70
   * - supply current (uA)
     - ≤ 300 at tt
     - 181.0 / 181.0
     - 177.7
     - 175.3
     - 184.7
   * - start-up, output error (mV)
     - ≤ 50
     - 2.8 / 2.8
     - 1.9 / 1.9
     - 0.8 / 0.8
     - 3.4 / 3.4
   * - output common-mode error (mV)
     - ≤ 10 (own row)
     - 2.6 / 2.6
     - 1.7 / 1.7
     - 0.6 / 0.6
     - 3.2 / 3.2
   * - output common-mode error over 10 mismatch samples, worst (mV)
     - ≤ 20 (own row)
     - 9.6 / 7.8
     - 9.1 / 6.8
     - 9.2 / 4.9
     - 10.1 / 8.5
   * - calibration time (us)
     - ≤ 5
     - 4.83 / 4.83
     - 4.83 / 4.83
     - 4.83 / 4.83
     - 4.83 / 4.83
   * - DAC unit current I_u (nA)
     - 9.82 to 10.84 (own row)
     - 10.33 / 10.33 / 10.33
     - 10.27 / 10.27 / 10.27
     - 10.25 / 10.25 / 10.25
     - 10.41 / 10.41 / 10.41

The noise rows are held at tt and ss_hot and the supply row at tt, so the signoff run has no figure elsewhere. The noise at ss_cold and ff_cold comes from ``signoff sim signoff/birch_column.toml noise --corner ss_cold,ff_cold --schematic``, and the supply current at ss_hot, ss_cold and ff_cold from ``signoff sim signoff/birch_column.toml supply --corner ss_hot,ss_cold,ff_cold`` with the extracted core, both on commit c7149d0, before the input loop's sense mirror was widened. The transimpedance away from tt is the transfer bench's slope, which only tt holds to a limit. The model's THD, bandwidth and margin do not depend on the input loop's control, which the model's top leaves out.

The model's THD agrees with the transistors' within 0.37 dB at tt, 1.07 dB at ss_hot, 2.45 dB at ss_cold and 0.17 dB at ff_cold on the extracted core (the rows model_thd_agreement at tt and model_thd_corners at every corner, at most 3 dB), and within 0.38 dB, 0.95 dB, 1.95 dB and 0.36 dB on the schematic OTA. The model gives the higher THD at every corner.

Column common-mode current
--------------------------

Each bitline of a column carries one sign of current, so the column also delivers a common-mode current I_cm = (I(inp) + I(inn))/2. The input common-mode loop supplies it and holds the inputs at vcm from 10 uA drawn out of each input to 5 uA pushed into each. Two degenerated pairs compare the inputs with vcm, a proportional-integral network drives the gate line of one PMOS source, and a 20 uA sink floor and the source meet at a drive node, from which two matched 30 kΩ poly paths feed the inputs. Only the paths' match sets how the current splits.

I_cm must have settled before cal_en rises, because calibration trims the offset at the I_cm of that moment. A change of I_cm after calibration moves the offset by the paths' mismatch times the change.

Each cell gives the figure at 10 uA out / 5 uA in. The step rows start once from zero (a step to 10 uA out and back) and once from 5 uA in (to 5 uA out and back), with the 1 MHz signal running, and give the one from zero first. The figures come from ``signoff run signoff/birch_column.toml`` on commit 3414324 with the extracted OTA core. At zero I_cm the figures are those of the Results table.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - input common-mode error (mV)
     - ≤ 10
     - 4.2 / 0.4
     - 5.3 / 0.4
     - 5.1 / 0.3
     - 3.3 / 0.5
   * - input common-mode error, 10 samples, worst (mV)
     - ≤ 20 at tt (own row)
     - 13.4 / 10.3
     - 
     - 
     - 
   * - output common-mode error (mV)
     - ≤ 10
     - 3.5 / 2.1
     - 2.7 / 1.1
     - 1.3 / 0.2
     - 3.9 / 2.8
   * - THD, 1 MHz, 16 uA pp (dBc)
     - ≤ −60
     - −79.3 / −79.1
     - −73.2 / −73.0
     - −82.6 / −82.3
     - −85.3 / −85.1
   * - bandwidth (MHz)
     - ≥ 5
     - 8.62 / 8.62
     - 6.39 / 6.39
     - 6.73 / 6.73
     - 12.02 / 12.02
   * - phase margin, main loop (deg)
     - ≥ 55
     - 66.2 / 66.1
     - 68.3 / 68.3
     - 68.4 / 68.3
     - 63.2 / 63.2
   * - phase margin, CMFB loop (deg)
     - ≥ 55
     - 105.8 / 106.7
     - 105.9 / 106.4
     - 104.6 / 105.2
     - 106.3 / 107.5
   * - phase margin, input common-mode loop (deg)
     - ≥ 55
     - 67.0 / 79.0
     - 77.4 / 81.5
     - 70.7 / 81.6
     - 64.0 / 75.8
   * - noise at 10 uA out, 1 kHz to 5 MHz (nA rms)
     - ≤ 8 at tt and ss_hot
     - 3.98
     - 4.18
     - 
     - 
   * - I_cm step, lowest input (V)
     - ≥ 0.6
     - 0.727 / 0.712
     - 0.702 / 0.683
     - 0.736 / 0.725
     - 0.753 / 0.742
   * - I_cm step, settling to 5 mV with the signal's periodic part removed (us)
     - ≤ 2
     - 0.83 / 0.91
     - 1.16 / 1.24
     - 1.00 / 1.06
     - 0.58 / 0.63
   * - I_cm step, settled level from vcm (mV)
     - ≤ 10
     - 4.2 / 2.9
     - 5.3 / 3.7
     - 5.1 / 3.7
     - 3.3 / 2.3
   * - offset after calibration at zero, read at the ends, worst of 10 samples (nA)
     - ≤ 40 at tt
     - 16.0 / 12.9
     - 
     - 
     - 

The settling rows remove the signal's periodic steady state, the 1 MHz tone and its harmonics to 3 MHz fitted over the last two periods before the next edge, and keep any ringing that decays.

Loop gains
~~~~~~~~~~

Each output reaches an input held by the input loop through Rf, so the loops' DC gains are held by rows of their own, each with a limit from what that loop must hold: R_t above 38 kΩ for the main loop, three sigma of the output common mode under mismatch within 20 mV for the CMFB, and 0.7 V of open-loop shift brought within 10 mV for the input loop. Each figure is the gain at 1 kHz, the least over I_cm of 0, 10 uA out and 5 uA in, from ``signoff run signoff/birch_column.toml`` on commit 3414324 with the extracted OTA core.

.. list-table::
   :header-rows: 1

   * - DC loop gain
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - main (dB)
     - ≥ 20 (own row)
     - 25.97
     - 25.96
     - 27.41
     - 26.17
   * - output CMFB (dB)
     - ≥ 4 (own row)
     - 6.45
     - 7.23
     - 10.76
     - 5.84
   * - input common mode (dB)
     - ≥ 37 (own row)
     - 41.89
     - 41.30
     - 42.25
     - 42.64

The CMFB's gain is low because it drives Rf/2 into a held node; the output common mode rests mostly on the replica's match, and its row under mismatch runs at every corner. Outside the four corners, at ff, 85 C, 1.71 V (``make crossings``, commit 3414324), the CMFB reads 3.25 dB, under the limit of its row; the row that the limit protects, the output common mode under mismatch, is met there (11.1 mV of 20 over 10 samples, commit c7149d0). It stands in the pending list. The input loop keeps at least 37.92 dB at every crossing.

Overload
~~~~~~~~

A column held at 10 uA pushed into each input (twice the range) or 15 uA (three times) recovers when the current returns to zero, with the 1 MHz signal running. A clamp holds the input loop's gate line once its source falls below about 2.4 uA, so the source never turns off. Each cell gives 10 uA / 15 uA, from the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - lowest input after the return (V)
     - ≥ 0.55 (own row)
     - 0.645 / 0.639
     - 0.610 / 0.604
     - 0.660 / 0.633
     - 0.692 / 0.677
   * - settling to 5 mV after the return (us)
     - ≤ 2 (own row)
     - 1.00 / 1.08
     - 1.35 / 1.42
     - 1.17 / 1.31
     - 0.71 / 0.78

Calibration
-----------

After reset the trim code is 100000 and the calibration gates hold outp and outn at vcm, so Rf returns the inputs to vcm. A rising edge of cal_en, synchronised in two flip-flops, starts the search. The outputs are opened from the feedback network, the OTA runs open loop into the comparator, and each bit is decided in two phases. While equalize is high the OTA outputs are shorted and the inputs settle to the trial code. Then the outputs integrate the residue for two cycles, the comparator is strobed in the second, and a decision with oa_p above oa_n clears the trial bit.

A search started sooner after power-up fails, because the 1 uA reference is still charging the DAC's 12 pF gate line, so the lower bits are decided with too little unit current and the code is wrong.

.. list-table::
   :header-rows: 1

   * - phase
     - clock cycles
   * - synchroniser
     - 2
   * - start and settle
     - 1 + 4
   * - bit 5 to bit 0, equalized trial
     - 3, 7, 6, 5, 4, 3
   * - bit 5 to bit 0, integration
     - 2 each
   * - finish, loop closed again
     - 1
   * - total
     - 48 (4.83 us from cal_en to cal_done at 10 MHz)

The trials after the larger trim steps are longer, because a step into bit k's trial moves I_d by 2^k I_u and the inputs settle through Rf into the 2 pF column with a time constant of about 120 ns.

A set bit sinks its units from inn and a cleared bit from inp, and a centring unit sinks from inp during calibration only. In normal operation the trim adds (2 · code − 63) · I_u to I_d. With I_u of 10.33 nA at tt a code step is 20.7 nA of I_d, and the range is ±651 nA, about ±26 mV at the outputs. The input common-mode loop's two 30 kΩ paths bring the OTA's offset voltage to the input through 60 kΩ as well as through Rf. With the input pair of eight units the σ of the offset before calibration is 115 nA over 100 samples at tt, so the range covers 5.7 σ, and at least 5.0 σ at every corner (130 nA at ff_cold; ``make offset-spread`` on commit 3414324, extracted core). On the schematic the same 100 samples at tt read 135 nA, 4.8 σ. The row trim_coverage holds the σ of the 10 samples of the calibration bench at tt to 144 nA, the range over 4.5.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
     - model
   * - offset before calibration over 10 samples at tt, worst (nA)
     - 342.6
     - 93.0
     -
   * - σ of the offset before calibration over 10 samples at tt (nA), at most 144
     - 124.2
     - 50.1
     -
   * - σ of the offset before calibration over 100 samples at tt (nA)
     - 135
     - 115
     -
   * - offset after calibration over 10 samples at tt, worst (nA)
     - 14.6
     - 9.8
     -
   * - offset after calibration over 200 offsets of 130 nA sigma, worst / mean (nA)
     -
     -
     - 10.3 / 5.3
   * - logic bench, 28 offsets beside every bit's threshold, failures
     -
     -
     - 0

The samples come from the runs named under Results, the 100 samples from ``make offset-spread`` and the same run with ``--schematic``, the 200 offsets from ``make records-calibration OFFSET_SIGMA_NA=130`` (the largest 100-sample σ over the corners, seed 1), and the logic bench from the signoff run on commit 3414324; the 100 samples gave the same σ on commits c7149d0 and 3414324, and the model record, whose top leaves out the input loop's control, ran on commit c7149d0. In the model record every code is the ideal one, and none leaves more than 10.3 nA. ``make cal-directed`` on the transistors with the drawn core puts offsets beside the bit thresholds and at the major carry at tt, ss_hot and ff_cold, and every case ends at the code nearest its offset with at most 9.9 nA left (commit c7149d0, before the input loop's sense mirror was widened).

PPF gain enhancement
--------------------

``make ppf-gain`` (commit c7149d0) sweeps the OTA of the run's netlist and a copy without its twelve cross-coupled fingers in the same run, both with the extracted core. The cross-coupled devices are 0.6 of the diode, and the enhancement is close to 10 dB at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - gm_eff with / without (uS)
     - DC gain with / without (dB)
     - enhancement (dB)
   * - tt
     - 844.3 / 375.3
     - 46.26 / 36.15
     - 10.1
   * - ss_hot
     - 737.0 / 327.2
     - 45.57 / 34.71
     - 10.9
   * - ss_cold
     - 961.1 / 425.5
     - 46.25 / 35.53
     - 10.7
   * - ff_cold
     - 1023.6 / 454.9
     - 46.97 / 37.17
     - 9.8

Model
-----

``model/birch_column.va`` contains two modules, compiled with OpenVAF. The OTA is a transconductor with a cubic input term and a transconductance that falls with the output swing, a PPF node whose conductance is gm_diode (1 − α) + g_node, an output conductance with its own swing terms, output and input capacitances and an input offset. Its output common mode has a conductance, an offset and a fall with the swing of its own, and gm_eff follows it. Seven shape terms stand beside the offset, each kept because the THD agreement loses more than 0.5 dB at some corner without it, and every even term leaves its fitted range along a tanh of matching value and slope. The copy of the top keeps the input common-mode loop's two poly paths and leaves out its control. The trim DAC sinks (2 · code − 63) · I_u, or (2 · code − 64) · I_u during calibration. The model replaces the OTA and the DAC in a copy of the top, and the kit's Rf, Cf, gates, comparator and logic buffers stay in place.

.. list-table::
   :header-rows: 1

   * - fitted figure (extracted core, model bench of ``signoff run signoff/birch_column.toml``, commit 3414324)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gm_eff (uS), row window 300 to 1790
     - 844.3
     - 737.0
     - 961.1
     - 1023.6
   * - α = gm7/gm3, row window 0.55 to 0.65
     - 0.600
     - 0.600
     - 0.600
     - 0.600
   * - PPF pole (MHz)
     - 48.4
     - 44.0
     - 57.0
     - 54.8
   * - r_out (kΩ)
     - 243.6
     - 257.7
     - 213.7
     - 218.0
   * - common-mode conductance g_cm (uS per output)
     - 57.4
     - 54.2
     - 85.1
     - 63.8
   * - I_u (nA), row window 9.82 to 10.84
     - 10.33
     - 10.27
     - 10.25
     - 10.41

The gm_eff window is the narrowest range over the four corners in which the model keeps 5 MHz of bandwidth and 55 degrees of main-loop margin. The other fitted figures are in the design notes.

Logic
-----

sar_cal passes a reset test in Icarus with no unknown output, 25 cases of its own testbench, and the logic bench around the model. The kit's OpenROAD flow scripts place and route it on sky130hd with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, −40 C) Liberty corners and a 5 % derate, in the bench sar_flow of the signoff run. comp is timed with a minimum input delay of 0.352 ns, the comparator's fastest delay from the strobe pin (ff_cold, schematic). The hold figure comes from ``signoff sim signoff/birch_column.toml sar_flow --corner tt`` with that delay.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - worst setup slack over both corners (ns)
     - 76.38
   * - worst hold slack over both corners (ns)
     - 0.167
   * - violations after detailed routing
     - 0
   * - design area (um²)
     - 1645, 38 % of the core

Layout
------

The OTA core measures 79.3 um × 86.7 um (6876 um²). The input pair is a cross-coupled quad with dummies on its own diffusion, the sensors and sinks are two rows each, mirrored about the centre line, and the PPF diodes and cross-coupled devices are interdigitated about one centroid with the output mirrors. Every matched net is drawn as the mirror image of its partner, and guard rings close the NMOS rows and the n-well. Magic extracts 50.2 fF on d1, 50.0 fF on d2, 33.0 fF on oa_p and 32.7 fF on oa_n with the eight-unit input pair. ``signoff run signoff/ota.toml`` finds no DRC error in Magic or KLayout and an LVS match.

.. image:: ota_layout.png

Limits of the estimates
-----------------------

- Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The calibration's kT/C and comparator noise are not simulated.
- The kit's res_high_po model has no voltage coefficient, so the simulated THD leaves out the resistor's own nonlinearity.
- Only the OTA core is drawn. The other blocks and the wiring between blocks carry estimated capacitances.
- The model's input cubic is fitted over ±20 mV and its fall of gm_eff with the output swing over ±0.4 V, which cover the THD bench's swing. Its common mode is ideal, and its output swing limit (0.2 V from each rail) is not fitted.
- The mismatch figures come from 10 samples at tt and 5 at ss_hot. Ten samples give a sigma only to about ±24 %.

Plots
-----

The plots are drawn by ``make plots`` (``meas/plot_datasheet.py``) from the run folders of the last ``signoff run signoff/birch_column.toml``, with the extracted core. Their figures are those of the tables above.

.. image:: plots/transfer.png

.. image:: plots/thd_spectrum.png

.. image:: plots/closed_loop.png

.. image:: plots/loop_gain.png

.. image:: plots/calibration.png
