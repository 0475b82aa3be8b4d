Design notes
============

These notes keep each design failure we met, with its cause and fix, and the results of the runs that stay outside CI. Each figure says whether it comes from the schematic, from the circuit with the extracted OTA core, or from the Verilog-A model.

Amplifier
---------

Output common mode at 1.15 V
   The first CMFB replica copied one output branch, while the sensors XM11 and XM12 carry both branches. The replica sensors were therefore half as wide as they should have been, and the output common mode settled at 1.15 V with vcm at 0.9 V. The replica is now scaled to both branches.

Sensors too weak at vcm
   With regular-Vt sensors of W/L = 1.5, the sensor node rose to 0.38 V at vcm and the sensors left deep triode. They are now nfet_01v8_lvt, and the replica uses the same finger width as the sensors and sinks it copies, because narrow fingers in the kit carry more current per micron.

Second operating point with the tail in triode
   In the whole circuit the operating point landed at an output common mode of 0.63 V, with the inputs low enough to push the tail into triode. The tail current then fell with the common mode, and the sources followed it down faster than the CMFB could lift the outputs. The common-mode loop gain was only 14 dB, and the replica current came from the bias block, so it did not track the output sources. We then took the replica current from one finger of each output mirror (XM15, XM16, now two units each), so the sinks follow the sources at every corner. The sinks run at low overdrive and the sensors sit near 0.1 V. The output common-mode error at tt fell from 55 mV to 19 mV, and the CMFB loop gain rose to 23 dB. That figure no longer holds: since the input common-mode loop holds the far end of each Rf, the CMFB drives 22 kΩ and its DC loop gain is 5.8 dB to 10.8 dB (Costs of the input loop).

Transimpedance 5 % low
   With Rf = 39.4 kΩ the transimpedance was 37.5 kΩ. The loss is the feedthrough term 1/gm_eff (about 2 kΩ for gm_eff near 500 uS), which the loop gain does not remove. Rf is now 42 kΩ (128 squares of res_high_po), and the transimpedance at tt is 40.08 kΩ.

DAC step 17 % large
   The DAC reference mirror took 1/10 of the bias current with a single 1.2 um PMOS against a single 12 um one, and gave 1.19 uA instead of 1 uA. The code step in closed loop was about 23.5 nA of I_d. The 12 um devices are now ten fingers of 1.2 um, the reference is 1.007 uA, and a +330 nA offset ends at code 15 as expected.

Phase margin lost at the PPF pole
   The main loop had 57.0 degrees at ff, 85 C, 1.71 V with res and cap low, and the drawn core was expected to cost 3 to 4 degrees more. A hand estimate of the loop phase from the two poles and the Rf·Cf zero of the feedback network left about 4 degrees at tt unaccounted for, and the runs below placed most of them at the PPF pole of d1 and d2. More gm_eff did not help: B = 1.0 raised the crossover from 11.3 MHz to 13.3 MHz at that corner but lowered the margin to 56.1 degrees, because XM5 added capacitance to the same node. Halving the load width gave 2.7 degrees, and L = 0.5 gave 9 degrees but cost 5 dB of open-loop gain (39.4 dB at tt). The loads are now units of W = 0.8 um, L = 0.8 um at the old W/L, about two thirds of the old gate area on d1 and d2, and the tail is seven bias units (70 uA), which added another degree. Cf stays 0.5 pF, because the bandwidth at ss_hot and at ff, 85 C, 1.71 V with res and cap high is set almost entirely by Rf·Cf.

HD3 rose with narrower loads
   A first cut with half the total load width (5, 3 and 4 units of W = 0.8 um) gained one more degree, but HD3 at ss_hot rose from −70.5 dBc to −65.4 dBc and missed the stretch row. With 10, 6 and 8 units the THD at ss_hot is −71.8 dBc on the schematic.

Replica ratio moved with the corner
   The output common mode still sat 19 mV to 39 mV below vcm. One cause was the replica scaling. XM5 (W = 3.2 um, nf = 4) against its replica finger XM15 (W = 0.8 um, nf = 1) gave a ratio of exactly 4.00 at tt, 3.90 at ff and 4.18 at ss in a bench of the two devices alone, because the kit's corner shift of the threshold depends on the instance width. The sinks and the DAC reference mirror moved in the same way. Every ratioed device of the OTA is now a repeated unit instance, and the layout draws one finger for each unit.

DC load on the outputs
   The other cause was a DC load. In normal operation the DAC sinks 63 I_u from the inputs, and the 10 MΩ of the column model takes about 86 nA more on each side. Only Rf can feed that current, so each output had to supply about 0.41 uA, which the CMFB's transconductance of about 20 uS on each side turns into 20 mV. Sixteen DAC units now sink from the replica node (vbs), so the output sinks carry 64 I_u less in total. The column leakage is not compensated and still accounts for about 4 mV.

Replica drain below the outputs
   With unit devices alone the error ran from −12.6 mV (ss_cold_hv) to −33.4 mV (ff_hot_lv_rc_high), and with the DAC return added it still ran from −3.6 mV to −14.7 mV at the same crossings (schematic). The replica's PMOS drained into vbs, 0.06 V to 0.15 V below the outputs, and so carried up to 1 % more current than the mirror it copies. Two res_high_po halves of 8 kΩ (XRL_1, XRL_2) now lift the replica drain by about 0.15 V. With the drawn core the error is 1.7 mV at tt and lies between −3.2 mV (ff_hot_lv) and +6.2 mV (ss_hot) over the four corners and the crossings. The output common mode follows vcm at 0.85 V/V (ff_hot_lv) to 0.92 V/V (ss_cold_hv), against 0.82 V/V to 0.86 V/V without the lift. vbs, and the replica drain with it, falls as vcm rises, which we take to be the cause. A servo amplifier on the replica would take the remaining error out. We did not build one, since the error is inside its own row's 10 mV.

Drawn core
----------

``layout/ota.py`` draws the OTA with its CMFB, replica and start-up guard from ``cells/ota.spice`` in ten rows of unit fingers, NMOS below PMOS. From the bottom up they are the tail, two rows each of sensors, input pair, sinks and loads, and the pull-up. The second row of each pair of rows is made from the first by exchanging every matched device and net for its partner (XM1 for XM2, d1 for d2 and so on). For the sensors and sinks it is also mirrored about the centre line, so the two rows together are symmetric. For the input pair and the loads it keeps the order, so the two rows form a cross-coupled quad. The script checks that every device of a matched group is centred on one point.

- The input pair is two rows, XM1 XM1 XM2 XM2 and XM2 XM2 XM1 XM1, each on one island that ends on tail with a dummy at each end.
- Every sensor, sink and load island ends in a dummy of its neighbour's size. A dummy has every terminal on the island's end node and its gate tied to its outer source/drain on metal 1.
- The matched nets take mirrored trunks. d1 and vip are innermost on the left against d2 and vin on the right, then a vss trunk, then oa_p and sense_p against oa_n and sense_n, then vdd. Both supplies have a trunk on each side over the whole core, and every other net's tracks reach as far left as right.
- Where both nets of a pair reach both halves of a row, each net runs on the lower track on its own trunk's half and on the upper one on the other half. The two cross at the centre line, one of them on metal 3. A pair whose stubs lie on opposite halves shares one track.
- A substrate ring (p+ tap to vss) closes the NMOS rows, and an n-tap ring to vdd runs inside the edge of the n-well.

The core measured 75.1 um × 86.8 um (6515 um²) after these repairs, against 73.3 um × 62.9 um before, and 79.3 um × 86.7 um (6876 um²) once the CMFB replica went to full scale (see Full-scale replica for the output common mode under mismatch). ``signoff run signoff/ota.toml`` finds no DRC error in Magic or KLayout and an LVS match.

Sensor row of two thresholds
   The CMFB sensors XM11, XM12 and XM13 became standard-Vt units of W = 1 um, while the start-up sensors XMG3 and XMG4 in their row stayed lvt, and the script stopped because a row was one threshold. Each island now has its own threshold, with 0.8 um to an island of the other. XMG3 and XMG4 moved to the ends of the sink rows, next to the outputs they sense, which keeps the outputs' trunks off the lower rows.

Input pair ended on XM1
   The input pair's dummies stood on islands of their own, so XM1 held both ends of the pair's island and saw a shorter length of diffusion than XM2, an offset that extraction does not show. The pair is now the quad above, with its dummies on its own diffusion, and each device holds one island end in each row, on opposite sides. A finger-level ABBA (d1 XM1 tail XM2 d2 XM2 tail XM1 d1) ends every island on a drain. The LVS setup drops only dummies whose terminals are all on one net, so the dummies beside d1 and d2 had to take their gates on those nodes too. We drew it that way once, and the dummies' gate capacitance on the PPF nodes cost 2.2 degrees of main-loop margin at tt (60.1 against 62.2 degrees). Dummies with their gates on vss beside d1 and d2 would need to be devices of the netlist.

Islands without end dummies
   The sensor and sink islands ended on a live finger, while the loads already had a dummy at each end. Every island of the three now has one at both ends. The sensor and load islands end on their rail, so their dummies are tied to vss and vdd. The sink islands end on cs and csr, and their dummies sit on those nodes for the same LVS reason. The CMFB margin at tt is 110.4 degrees against 110.6 on the schematic.

Trunks paired the nets but not their neighbours
   The side channels gave each matched net the same place as its partner but not the same neighbours, and the tracks of the other nets ran to one side only. vip coupled 5.1 fF to tail against 2.0 fF for vin, and sense_p 3.6 fF to sg against 0.3 fF for sense_n. With the mirrored trunks, crossing tracks and symmetric rows above, no coupling of a matched net differs from its mirror image on the partner by more than 0.28 fF (table below).

No guard ring
   The rows had their own taps but nothing closed the NMOS area or the n-well. The two rings above now do.

The table and the figures after it are those of the landing of these repairs, before the full-scale CMFB replica. With the replica and the eight-unit input pair, d1 and d2 carry 50.2 fF and 50.0 fF, oa_p and oa_n 33.0 fF and 32.7 fF, vip and vin 26.6 fF and 26.5 fF, and the largest mirror difference is 0.26 fF (oa_p to vss) (``python3 layout/caps.py`` on the netlist of ``signoff run signoff/ota.toml`` on commit c7149d0). The table gives Magic's wiring capacitance of each matched net in the extracted layout, without the devices' own capacitance, read by ``python3 layout/caps.py build/signoff/ota/netlists/ota.spice``. Before is ``signoff run signoff/ota.toml`` on commit 0873a7a with that commit's netlist, in a scratch worktree, and after is the same run on this landing. The mirror difference is the largest difference between a coupling of the first net of the pair and the mirror image of that coupling on the second.

.. list-table::
   :header-rows: 1

   * - net
     - to vss, before / after (fF)
     - to vdd, before / after (fF)
     - total, before / after (fF)
     - largest couplings before (fF)
     - largest couplings after (fF)
   * - vip
     - 4.27 / 7.54
     - 0.65 / 0.00
     - 13.53 / 17.37
     - tail 5.12, d1 1.81, vin 1.33
     - tail 6.30, d1 2.08, vin 1.11
   * - vin
     - 4.27 / 7.52
     - 2.18 / 0.00
     - 12.33 / 17.30
     - d2 1.98, tail 1.96, vip 1.33
     - tail 6.35, d2 2.01, vip 1.11
   * - d1
     - 5.27 / 7.59
     - 13.94 / 14.35
     - 35.60 / 41.87
     - d2 7.49, oa_p 4.43, vip 1.81
     - d2 8.88, rep 2.66, tail 2.61
   * - d2
     - 4.66 / 7.46
     - 14.97 / 14.33
     - 35.19 / 41.71
     - d1 7.49, oa_n 3.87, vin 1.98
     - d1 8.88, tail 2.71, rep 2.69
   * - oa_p
     - 6.52 / 7.11
     - 5.46 / 5.95
     - 29.23 / 30.26
     - vbs 4.47, d1 4.43, oa_n 3.01
     - vbs 4.79, oa_n 3.68, cs 3.22
   * - oa_n
     - 5.44 / 6.82
     - 5.06 / 5.93
     - 28.92 / 30.04
     - cs 4.12, d2 3.87, vbs 3.57
     - vbs 4.81, oa_p 3.68, cs 3.33
   * - sense_p
     - 3.87 / 4.04
     - 0.00 / 0.47
     - 11.40 / 15.98
     - sg 3.63, sense_n 2.11, cs 1.28
     - csr 5.37, vcm 3.41, sense_n 1.75
   * - sense_n
     - 3.40 / 3.89
     - 0.00 / 0.47
     - 11.45 / 15.87
     - vcm 3.42, sense_p 2.11, cs 1.88
     - csr 5.44, vcm 3.43, sense_p 1.75

.. list-table::
   :header-rows: 1

   * - pair
     - largest mirror difference before (fF)
     - after (fF)
   * - vip / vin
     - +3.16 (tail)
     - +0.07 (d1)
   * - d1 / d2
     - −1.03 (vdd)
     - +0.13 (vss)
   * - oa_p / oa_n
     - −2.74 (rep)
     - +0.28 (vss)
   * - sense_p / sense_n
     - +3.33 (sg)
     - +0.16 (vss)

The PPF nodes carry 6.3 fF (d1) and 6.5 fF (d2) more wiring than before, on a core a third taller. The drawn core costs 3.7 degrees of main-loop margin at tt, against 3.1 to 3.5 degrees for the earlier core on the earlier netlist. The figures below come from the whole circuit with this extracted core.

.. list-table::
   :header-rows: 1

   * - run
     - figure
     - extracted
     - schematic
   * - ``signoff sim signoff/birch_column.toml stability --corner tt``
     - PM main / CMFB (deg)
     - 62.2 / 110.4
     - 66.0 / 110.6
   * - same, ``--corner ff_cold``
     - PM main (deg)
     - 59.0
     - 62.9
   * - ``signoff sim benches/crossings.toml stability --samples 0``
     - PM main at ff_hot_lv / ss_hot_rc_low (deg)
     - 57.3 / 56.6
     - 61.0 / 60.4
   * - ``signoff sim signoff/birch_column.toml thd --corner ss_hot``
     - THD, nominal / worst of 5 mismatch samples (dBc)
     - −72.8 / −70.6
     - −72.8 / −70.8
   * - ``signoff sim signoff/birch_column.toml common_mode --corner tt --samples 10 -j 2``
     - output common-mode error, nominal / worst of 10 samples (mV)
     - 4.9 / 20.9
     - 4.9 / 18.1

Output common mode under mismatch at its limit
   With the drawn core the row output_common_mode_mismatch reads 20.9 mV at sample 10 and misses its 20 mV. On the schematic the same ten seeds give 18.1 mV. The nominal error is 4.9 mV on both, and the signed error has a sample sigma of 11.4 mV (extracted) and 12.5 mV (schematic). A normal spread with that mean and sigma puts the worst of ten draws above 20 mV in about two sets of three, on either netlist. The extracted core draws differently because its fingers and dummies are devices of their own, in Magic's order. The row holds no margin with this CMFB, and more sensor and replica area would be the fix, which is not made here.

Full-scale replica for the output common mode under mismatch
   On commit daf5415, with the first cut of the input loop in place, the same row read 13.2 mV extracted and 16.3 mV on the schematic, with a sigma of 7.6 mV and 10.0 mV, so an unheld set of ten seeds would pass 20 mV about one time in four. We stepped the threshold of one matched group at a time by 2 mV in a closed-loop DC run at tt on the schematic, and weighted each slope by the kit's mismatch coefficients. The sum over the groups was 9.2 mV, against the sampled 7.6 mV and 10.0 mV.

   .. list-table::
      :header-rows: 1

      * - group
        - before: units, slope of output common mode (mV/mV), share (mV)
        - after: units, slope, share (mV)
      * - replica PMOS XM15, XM16
        - 4 each, +0.75, 5.1 each
        - 8 each, +0.67, 3.2 each
      * - output mirrors XM5, XM6
        - 8 each, −0.79, 3.8 each
        - 8 each, −0.70, 3.4 each
      * - replica sensors XM13
        - 4, +0.60, 1.4
        - 8 of L = 1.5, +0.62, 0.8
      * - replica sinks XM9R
        - 8, +1.32, 0.9
        - 16, +0.81, 0.4
      * - sensors XM11, XM12
        - 4 each, −0.31, 0.7 each
        - 4 each of L = 1.5, −0.33, 0.6 each
      * - sinks XM9, XM10
        - 8 each, −0.67, 0.5 each
        - 8 each, −0.42, 0.3 each
      * - every other group
        - under 0.15 each
        - under 0.1 each
      * - root sum of squares
        - 9.2
        - 6.7

   The lvt PMOS units of 0.64 um² in the replica and the output mirrors carry 95 % of the variance. They must stay units of XM3, and more area on d1 and d2 costs main-loop margin, so the replica is now full scale (eight units from each diode node, sixteen sink units, eight sensor units) instead of larger units. The sensors are L = 1.5, which lifts their node from 0.08 V to 0.12 V and lowers the slope of the PMOS groups. The replica drain then sits only 0.06 V below the outputs, so the lift resistors XRL_1 and XRL_2 were removed. Sensors of L = 2 reached a sigma of 4.3 mV, but cost 2.4 dB of THD and a quarter of the tracking of vcm at ss_cold, and were not kept.

   The row reads 10.1 mV extracted and 9.0 mV on the schematic, with a sigma of 6.1 mV and 5.8 mV (``signoff sim signoff/birch_column.toml common_mode --corner tt --samples 10``, with and without ``--schematic``, on the OTA of this change before Rf was raised). The four extra replica gates on d1 and d2 lower the PPF pole and cost about 1.5 degrees of main-loop margin, the replica adds 19 uA of supply current, and the core grows to 79.3 um × 86.7 um (6876 um²).

Input common-mode loop
----------------------

A column carries one sign of current on each bitline, so it also delivers a common-mode current I_cm = (I(inp) + I(inn))/2. The leaf icmfb gives that current a path other than Rf and holds the inputs at vcm over 10 uA drawn out of each input to 5 uA pushed into each. I_cm must have settled before cal_en rises, because the calibration reads the offset at the I_cm of that moment.

- Two degenerated NMOS pairs compare inp and inn with vcm, each on a tail of about 1.3 uA. Their sense-side drains share one PMOS diode, whose mirror drives the gate line g against the vcm-side drains, so the line follows the input common mode and the difference cancels. With the gate line held, their transconductance stays within 15 % of its value at vcm from 0.3 V below vcm to 0.4 V above it at ss_hot (a DC sweep of the block on the schematic).
- Rz (120 kΩ) and Ci (1.6 pF MIM to vdd) make the loop proportional-integral, with its zero near 0.8 MHz at the inputs' common-mode pole. The gate line carries about 0.15 pF (read from the operating point at ss_hot with 10 uA out), so its pole with Rz lies near 8 MHz.
- A copy of the source (one twelfth of its width) races a 0.2 uA sink. Once the source falls below about 2.4 uA, under the floor of the range, the copy loses, and XCH, a low-Vt PMOS, holds the gate line there, so the loop does not wind up while more current is pushed in than the range allows. With 15 uA pushed into each input the line stops between 1.07 V and 1.47 V over the four corners and the six crossings (wind_up bench, Recovery from overload below).
- One PMOS source (two units of W = 12 um, L = 1 um over 2 kΩ) and a 20 uA sink floor meet at a drive node. Two matched res_high_po paths of 30 kΩ (four segments of W = 5.73 um, L = 135 um, 3090 um² a path) carry the difference into the inputs. The source runs from 10 uA to 40 uA over the range.

The drive node sits at vcm + I_cm · R, from 0.74 V with 5 uA pushed in to 1.28 V with 10 uA out at ss_hot (operating point of the input_common_mode bench). The 2 kΩ of degeneration drops 0.1 V at the top of the range, which leaves the source 0.33 V across it against a saturation voltage of 0.25 V.

Results at the ends of the range
   Each cell gives the figure at 10 uA out / 5 uA in, from ``signoff run signoff/birch_column.toml`` on commit 3414324 with the extracted OTA core. The step rows start once from zero and once from 5 uA in, in that order.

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
      * - return from 10 uA / 15 uA pushed into each input, lowest input (V)
        - ≥ 0.55 (own row)
        - 0.645 / 0.639
        - 0.610 / 0.604
        - 0.660 / 0.633
        - 0.692 / 0.677
      * - return from 10 uA / 15 uA pushed into each input, settling to 5 mV (us)
        - ≤ 2 (own row)
        - 1.00 / 1.08
        - 1.35 / 1.42
        - 1.17 / 1.31
        - 0.71 / 0.78

Settling with the signal removed
   The cm_step bench writes the input common mode, (v(inp) + v(inn))/2 − v(vcm), on a 1 ns grid, and ``meas/settling.py`` judges each edge. It fits a level and the 1 MHz sine and cosine by least squares over the last 2 us before the next edge (or the end of the run), where the loop's response has died, subtracts that tone from the whole stretch after the edge, and reads the last time at which the rest lies more than 5 mV from the fitted level. The tone is fitted after the edge and not before it, because the signal's share of the common mode moves with the operating point. Only 1 MHz is removed, so ringing near the loop's crossover (1.2 MHz to 3.1 MHz) stays in the judged waveform. The 1 us average that this replaces nulled 1, 2 and 3 MHz, and it also smeared each edge over half a microsecond.

   The signal reaches the input common mode mostly at 2 MHz, through the even-order terms of the circuit, and only 4 uV to 29 uV of it at 1 MHz, so the fit takes almost nothing off. The 2 MHz ripple stays in the judged waveform. The script also prints the largest distance from the settled level over the fitted stretch (ripple_up_mv, ripple_down_mv). It is 0.6 mV to 1.0 mV at tt, ss_hot and ff_cold, and 4.1 mV to 5.0 mV at ss_cold. At ss_cold the ripple alone fills almost the whole band (4.98 mV after the down edge from 5 uA in), so the row there reads the time at which the loop's tail has fallen to a few tenths of a millivolt. A little more ripple at that corner would make it read the whole 5 us stretch and fail. That is why the new figure is longer than the old one at ss_cold and shorter at the other corners.

   .. list-table::
      :header-rows: 1

      * - settling to 5 mV, from 0 / from 5 uA in
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - 1 us average, before (us)
        - 1.01 / 1.08
        - 1.29 / 1.37
        - 1.16 / 1.23
        - 0.81 / 0.85
      * - 1 MHz removed (us)
        - 0.85 / 0.92
        - 1.18 / 1.22
        - 1.33 / 1.56
        - 0.60 / 0.65
      * - ripple left in the settled stretch, larger edge (mV)
        - 0.82 / 0.92
        - 0.88 / 0.97
        - 4.46 / 4.98
        - 0.73 / 0.84

   All rows come from ``signoff sim signoff/birch_column.toml cm_step --corner tt,ss_hot,ss_cold,ff_cold -j 2`` with the extracted OTA core, the first on the deck of commit ab8bf7a, and the settling row of the table above is the second. The settled levels did not change.

Recovery from overload
   The wind_up bench pushes push_ua into each input from 2 us to 8 us with the 1 MHz signal running, and then returns to zero column current. Rows column_cm_wind_up_headroom and column_cm_wind_up_settling run it at 10 uA (twice the range) and 15 uA (three times), and hold both inputs above 0.55 V from the return on and the input common mode within 5 mV of its level 2 us after the return, judged by ``meas/settling.py`` as above.

   Twice the range lies only just past the loop's own reach. The sink floor is nominally 20 uA, so 10 uA pushed into each input asks the source for almost no current, which it can nearly give. At ss_cold and ff_cold the loop holds the inputs through the overload and the clamp does not act, at tt it moves the gate line by 11 mV and at ss_hot by 42 mV, and without XCH the lowest input moves by at most 47 mV and stays above the row's limit (0.563 V at ss_hot). A row at twice the range alone therefore cannot tell whether the clamp is there. At 15 uA the source is asked for less than nothing at every corner, so the clamp holds the line at each of them, and without it the line runs to within 0.06 V of vdd and the source is off when the current returns.

   .. list-table::
      :header-rows: 1

      * - figure at 10 uA / 15 uA pushed in
        - limit
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - lowest input from the return on (V)
        - ≥ 0.55
        - 0.645 / 0.639
        - 0.610 / 0.604
        - 0.660 / 0.633
        - 0.692 / 0.677
      * - the same without XCH (V)
        -
        - 0.635 / 0.141
        - 0.563 / 0.156
        - 0.660 / 0.062
        - 0.693 / 0.134
      * - the same with the first clamp, commit 58ae876 (V)
        -
        - 0.642 / 0.629
        - 0.607 / 0.582
        - 0.665 / 0.171
        - 0.696 / 0.668
      * - settling to 5 mV after the return (us)
        - ≤ 2
        - 1.00 / 1.08
        - 1.35 / 1.42
        - 1.17 / 1.31
        - 0.71 / 0.78
      * - gate line at the end of the overload (V)
        -
        - 1.364 / 1.370
        - 1.295 / 1.300
        - 1.052 / 1.074
        - 1.398 / 1.415
      * - the same without XCH (V)
        -
        - 1.375 / 1.761
        - 1.338 / 1.672
        - 1.052 / 1.683
        - 1.398 / 1.851

   The figures with the built clamp come from ``signoff run signoff/birch_column.toml`` on commit 3414324, and those without XCH from ``signoff sim signoff/birch_column.toml wind_up --corner tt,ss_hot,ss_cold,ff_cold -j 2`` in a copy of the same commit patched with ``tests/faults/wind_up_clamp_missing.patch``, both with the extracted OTA core. The first clamp's row is ``signoff sim signoff/birch_column.toml wind_up --corner tt,ss_hot,ss_cold,ff_cold --at push_ua=10,15,20 -j 4`` on commit 58ae876 (a regular-Vt XCH and the sense mirror at W = 4 um); at 20 uA it read 0.135 V at ss_cold, where the built clamp read at least 0.611 V on a copy of commit c7149d0. At the six crossings of benches/crossings.toml the built clamp reads at least 0.607 V and settles within 1.48 us at both overloads (``signoff sim benches/crossings.toml input_common_mode wind_up --corner`` with the six crossings ``--samples 0 -j 2``, commit 3414324).

   The planted fault wind_up_clamp_missing leaves XCH out and fails column_cm_wind_up_headroom at every corner at 15 uA, by 394 mV or more.

Crossings of the range
   At the six crossings of benches/crossings.toml, with 0, 10 uA out and 5 uA in, the input common mode stays within 5.67 mV of vcm and the output common mode within 6.97 mV, and the margins are at least 62.2 degrees (main loop), 98.8 degrees (CMFB) and 66.0 degrees (input loop), with the drawn core (``make crossings`` and ``signoff sim benches/crossings.toml input_common_mode wind_up --corner C --samples 0`` for the six crossings, commit 3414324). The CMFB's DC gain misses its own row at ff_hot_lv (Runs outside CI, ``make crossings``).

Choice of the current paths
   A change of I_cm after calibration turns the mismatch of the two paths into a differential current, I_cm · ΔI/I. The calibrated-offset row needs about 0.16 % between the paths. We measured both candidates at the block level with ``signoff sim benches/path_match.toml path_match --corner tt --samples 10`` (schematic, 10 samples).

   .. list-table::
      :header-rows: 1

      * - path
        - area a path
        - σ of ΔI/I over 10 samples
        - load on the gate line
      * - two res_high_po paths of 20 kΩ from one driven node (4 × W = 5.73 um, L = 90 um)
        - 2060 um²
        - 0.094 %
        - none
      * - two cascoded PMOS sources (4 × W = 10 um, L = 12 um, cascode W = 10 um, L = 1 um) at 20 uA
        - 480 um²
        - 0.174 %
        - 5.6 pF, a pole near 0.24 MHz with Rz

   The sources need a buffer on the gate line, and the buffer's headroom and pole come on top. The resistors need no buffer, but they put 2R between the inputs, which raises the noise gain and refers the OTA's offset voltage to the input as V_os (1/(2R) + 1/(2 Rf)). We chose the resistors, with the costs measured in the table below.

   .. list-table::
      :header-rows: 1

      * - current paths
        - offset after calibration, worst of 10 at 10 uA out / 5 uA in (nA)
        - offset before calibration, largest of 10 (nA)
        - bandwidth, tt / ss_hot (MHz)
        - noise at 10 uA out, tt / ss_hot (nA rms)
        - PM main, tt (deg)
      * - separate degenerated sources (commit daf5415)
        - 72.5 / 71.4
        - 428
        - 8.93 / 6.67
        - 6.40 / 6.70
        - 62.7
      * - resistor paths of 40 kΩ, 4 kΩ degeneration
        - 18.8 / 13.9
        - 320
        - 8.19 / 6.15
        - not run
        - 68.8
      * - resistor paths of 20 kΩ, 4 kΩ degeneration
        - 27.2 / 21.0
        - 474
        - 7.59 / 5.73
        - 5.02 / 5.27
        - 75.2
      * - resistor paths of 30 kΩ, 2 kΩ degeneration (built)
        - 14.7 / 20.6
        - 372
        - 7.99 / 6.01
        - 4.39 / 4.65
        - 70.9

   The figures come from ``signoff sim signoff/birch_column.toml BENCH`` on the drawn core with the other blocks from their schematics: calibration with ``--corner tt --samples 10 --at read_icm_ua=10`` and ``=-5``, bandwidth, noise and stability with ``--corner tt,ss_hot --at icm_ua=10``. Every row has the OTA core of commit daf5415. The degenerated sources were the first cut, on that commit. The other rows are working copies with only the path resistors and the degeneration changed, and the last row's icmfb is the one built here (commit 7cddddb).

Separate sources did not match
   The first cut gave each input its own PMOS source (W = 12 um, L = 1 um over 8 kΩ) and its own 10 uA sink from the bias line. Read with 10 uA drawn out after a calibration at zero, the offset reached 72.5 nA, with 3 of 10 samples over 40 nA, and 71.4 nA with 4 over at 5 uA pushed in. A threshold mismatch δV_t moves each source's current by gm δV_t/(1 + gm R_s), and gm R_s was only 1 to 2, because the sources had no headroom for more degeneration at ss_cold. The sinks' own mismatch added to it. One driven node with matched resistors removes both, because the split no longer depends on any transistor.

Source in triode with 40 kΩ paths
   With 40 kΩ paths the drive node rose to 1.39 V at ss_hot with 10 uA out, and the source, below 0.2 V of degeneration, was left with 0.11 V across it against a saturation voltage of 0.33 V. The loop's DC gain fell from 42 dB to 22 dB at ss_hot and its crossover from 1.2 MHz to 0.1 MHz. The paths dropped to 20 kΩ first. That cost 0.4 MHz of bandwidth at ss_hot and lifted the offset before calibration to 474 nA, against 661 nA of trim range at tt. The built circuit uses 30 kΩ paths with 2 kΩ of degeneration, which keeps the source in saturation and brings the degeneration to 0.1 V.

Positive feedback found a balance
   A sense pair wired with inp and vcm swapped feeds back positively, and .op still lands on the unstable balance with the inputs at vcm, so the DC bench read 0.4 mV of error. The stability bench now reads the loop phase at 1 kHz, and a loop that starts near 180 degrees has its margin printed 360 degrees down (−95 degrees for that slip). The cm_step bench also prints the settled level after each edge, where the same slip sits 322 mV and 539 mV above vcm. The planted fault icmfb_sense_swapped keeps this slip.

Swapped sense pair off its balance
   Once the sense pairs were four times wider, the slip of icmfb_sense_swapped no longer landed on the balance at every corner: at ff_cold with 10 uA out the operating point put the inputs 841 mV from vcm. The stability bench's measures then found no crossover, and the fault check counts a bench that cannot measure as a crash, not a catch. The fault is now aimed at column_cm_step_level, whose transient leaves any balance: the row reads 764 mV to 930 mV at the four corners from both starting points, and every edge alone settles at least 539 mV from vcm (``signoff sim signoff/birch_column.toml cm_step --corner tt,ss_hot,ss_cold,ff_cold`` in a copy patched with the fault, commit 3414324).

Clamp too weak at ss_cold
   The first clamp device was a regular-Vt PMOS of W = 0.42 um. At ss_cold its threshold, not the copy, set where it held the gate line, 1.345 V with 15 uA pushed in, where the source was all but off, and on the return the inputs fell to 0.171 V before the loop came back. XCH is now a low-Vt PMOS of W = 1 um, which sinks the sense mirror's 2.6 uA at the copy's level, and the inputs stay above 0.633 V there (Recovery from overload).

A fault that the row stopped catching
   The wind-up fault was first caught at ss_hot alone, by 1.5 mV. After the input pair grew to eight units the same fault read 0.576 V there, above the row's 0.55 V, so the fault check would have failed. The row was not tightened to catch it. It now also runs at three times the range, where the clamp has to act at every corner and its absence costs at least 394 mV of headroom.

Settling read a steady harmonic as ringing
   With only the 1 MHz tone removed, the steady 2 MHz ripple of the signal (5.2 mV at ss_cold on the circuit with the eight-unit pair) filled the whole 5 mV band, and column_cm_step_settling read 4.83 us there. ``meas/settling.py`` now fits the tone and its harmonics to 3 MHz over the last two periods and removes that periodic steady state. A decaying ringing is not periodic, so a ringing at 2 MHz after an edge stays in the judged waveform, and tests/test_meas_settling.py holds a case of it.

The output common mode under mismatch ran at tt alone
   To run output_common_mode_mismatch at every corner, its line ``corners = ["tt"]`` was taken out. A row with samples runs them at the typical corner unless it names its corners, so the row still ran at tt alone, and the signoff run's table showed it. The row now names all four corners. Its worst sample reads 7.4 mV at tt, 6.4 mV at ss_hot, 5.1 mV at ss_cold and 8.2 mV at ff_cold on the extracted core, and 9.2 mV to 9.8 mV on the schematic (``signoff sim signoff/birch_column.toml common_mode --corner tt,ss_hot,ss_cold,ff_cold``, with and without ``--schematic``, commit c7149d0).

Cf sweep without the compiled model
   ``make cf-sweep`` built the layout in its copies but not the compiled Verilog-A, and every bench loads it, so each run of the sweep failed to start. The target now builds ``gds osdi`` in each copy.

Sense mirror in triode at ff, 85 C, 1.71 V
   At the crossings of benches/crossings.toml the input common mode sat 11.8 mV from vcm with no column current at ff_hot_lv, and 26.1 mV with 5 uA pushed in at ff_hot_lv_rc_high. The sense mirror XLX, XLG (W = 1 um, L = 4 um) ran at a saturation voltage of 0.49 V, and with the gate line at 1.28 V it had 0.43 V across it, so its output conductance took most of the amplifier's gain. Both became W = 4 um, L = 4 um, at about 0.25 V, and later W = 8 um (see Input loop's gain at ff, 85 C, 1.71 V). The error is at most 4.8 mV over the four corners and the six crossings at 0, 10 uA out and 5 uA in (``signoff sim benches/crossings.toml input_common_mode --corner C --at icm_ua=0,10,-5,-15 --samples 0`` for every corner and crossing), where the same error had been between 2.6 mV and 8.3 mV at the four corners before. The x node's pole moved down to about 10 MHz, and the loop keeps at least 68.5 degrees (same runs of the stability bench).

Input loop's gain at ff, 85 C, 1.71 V
   ``make crossings`` on commit c7149d0 read the input loop's DC gain as 35.04 dB at ff_hot_lv and 34.70 dB at ff_hot_lv_rc_high with 5 uA pushed in, under the 37 dB of row loop_gain_input_cm, while every corner held at least 41.56 dB. There the gate line sits at 1.28 V against 1.71 V, and an operating point of the closed loop on the schematic (an @m probe in a deck that is not kept) read the mirror XLG at 0.43 V against a saturation voltage of 0.27 V, with an output conductance of 0.19 uS against 0.046 uS at tt. XLG's conductance is most of the gate line's load at DC, so it sets the loop's gain. We tried two widths of XLX and XLG at L = 4 um, each in a copy of the tree with only that change (``signoff sim benches/crossings.toml stability --corner`` with the crossings and corners ``--samples 0``):

   .. list-table::
      :header-rows: 1

      * - XLX, XLG
        - least DC gain at the crossings (dB)
        - least DC gain at the four corners (dB)
        - least input-loop margin (deg)
      * - W = 4 um (commit c7149d0)
        - 34.70
        - 41.56
        - 65.3 (ff_cold, 10 uA out)
      * - W = 6 um
        - 37.16
        - not run
        - 64.6 (ff_cold, 10 uA out)
      * - W = 8 um (built)
        - 37.92
        - 41.30
        - 64.0 (ff_cold, 10 uA out)

   At W = 8 um XLG's saturation voltage is 0.20 V there and its output conductance 0.11 uS. The larger x node costs 1.3 degrees of the input loop's margin. The wider mirror also moves the input common mode's systematic error by about +1.5 mV: with 10 uA out it is now 3.3 mV to 5.3 mV over the corners (3.4 mV at most before), and with 5 uA in at most 0.5 mV (2.0 mV before), within the 10 mV of the row (``signoff run signoff/birch_column.toml`` on commits c7149d0 and 3414324). The CMFB's gain at ff_hot_lv (3.23 dB against its 4 dB) is not a matter of this loop and stays open (design review, P5).

Clamp to vcm
   The first clamp held the gate line a regular-Vt threshold above vcm, a level that follows the clamp device and not the source that it guards. The clamp now compares a copy of the source's current with a sink, so it engages at the same source current at every corner. Inside the range the change moved no figure of the input_common_mode bench at ff_hot_lv or ff_hot_lv_rc_high.

Transimpedance 5 % low with the resistor paths
   With the 30 kΩ paths in place R_t fell from 40.11 kΩ to 37.87 kΩ at tt and missed its 38 kΩ. The feedthrough term of the OTA, 1/gm_eff, is multiplied by the noise gain 1 + Rf/R_path, which the paths raised from about 1 to 2.4, so it took about 4 kΩ in place of 1.6 kΩ. Rf is now 135 squares (about 44 kΩ), and R_t is 39.99 kΩ at tt (``signoff sim signoff/birch_column.toml transfer --corner tt``, on a working copy with the drawn core before the CMFB resizing). The transfer linearity at ss_hot rose from 0.163 % to 0.192 % of 0.8 V on the same runs.

Open-loop benches lost their ports
   The input loop added the ports icm_p and icm_n to column_open, and the open_loop bench and the model's loop-gain deck (``model/loop_gain.sp``) still used the old port list, so the open_loop_gain row had no value. Both now tie the sense of the input loop to the inputs.

Start-up guard no longer needed in the column
   The fault dead_start_up_guard ties the guard's pull-downs off, and the start_up row failed with it (900 mV) while the inputs had no path but Rf. The input loop's source now pulls the inputs up during the supply ramp, and the same fault leaves start_up at 2.9 mV and late_bias_start_up at 2.9 mV. The guard stays, because the OTA must leave the all-zero state on its own whenever the input loop cannot act, for example when its current is out of range. The bench ota_power_up in signoff/ota.toml ramps the OTA alone, closed through Rf and Cf with no other path at its inputs, and the row ota_start_up holds its output error to 50 mV. With the fault the four corners read 858 mV to 874 mV, against 0.7 mV to 4.0 mV without it (``signoff sim signoff/ota.toml ota_power_up --corner tt,ss_hot,ss_cold,ff_cold``, extracted core).

Costs of the input loop
-----------------------

The input loop holds both inputs at vcm through two 30 kΩ paths, so 60 kΩ sits between the inputs and each output reaches a held node through Rf. This section records what that did to the other loops and how we recovered it. Figures are from the circuit with the drawn OTA core and the other blocks from their schematics, unless they say otherwise. Those of the built circuit come from ``signoff run signoff/birch_column.toml`` on commit 3414324, whose circuit differs from that of commit d681b68 in the wind-up clamp and the input loop's sense mirror.

DC loop gains
   The stability bench prints each loop's gain at 1 kHz, where all three are flat, and rows of our own hold them at every corner and at I_cm of 0, 10 uA out and 5 uA in. Each limit comes from what that loop must hold.

   - Main loop, at least 20 dB. Rf is sized so that R_t is 40.04 kΩ at tt, where the loop gain is 26.0 dB (T = 20). R_t follows T/(1 + T), so it reaches the 38 kΩ limit of its row when T falls to 19.4 dB.
   - Output CMFB, at least 4 dB. Before the input loop we gave this loop 23 dB (Amplifier, Second operating point with the tail in triode). Each output now drives Rf/2, 22 kΩ, into the held inputs, and the loop reads 5.8 dB at ff_cold to 10.8 dB at ss_cold. The output common mode is therefore set mostly by the replica's match, and its row under mismatch now runs at every corner. Over 100 samples at tt its sigma is 5.5 mV at T = 6.4 dB (``make offset-spread``), so the open-loop spread is 17.1 mV. Three sigma stays within the 20 mV of the row while 1 + T is at least 2.57, which is 3.9 dB. We did not rebuild the CMFB. A gain of 20 dB needs an amplifier of about 5 after the sensors with its pole near 40 MHz, 33 uA to 67 uA a column, and a slower one would cross over on top of the input loop.
   - Input common-mode loop, at least 37 dB. Each input sees Rf plus the CMFB's own impedance, about 70 kΩ at DC, so 10 uA drawn out of each input would move them 0.7 V open loop. The loop must bring that within the 10 mV of the input common-mode row, so 1 + T must be at least 70.

   .. list-table:: DC loop gains (dB), least over I_cm of 0, 10 uA out and 5 uA in
      :header-rows: 1

      * - loop
        - limit
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - main
        - ≥ 20
        - 25.97
        - 25.96
        - 27.41
        - 26.17
      * - output CMFB
        - ≥ 4
        - 6.45
        - 7.23
        - 10.76
        - 5.84
      * - input common mode
        - ≥ 37
        - 41.89
        - 41.30
        - 42.25
        - 42.64

   The input loop's gain is lowest with 5 uA pushed in, where its source carries the least current, and highest with 10 uA drawn out.

Trim coverage
   The OTA's offset voltage now reaches the input as a current through both Rf and the paths, about 2.5 times what Rf alone would give. Over the 10 samples of the calibration bench at tt the offset before calibration had a sigma of 180.5 nA, and over 100 samples of the operating point 165 nA (an operating-point deck like ``benches/offset_spread.sp``, with the offset referred to 40 kΩ in place of the corner's own R_t). The trim range of ±651 nA covered 3.9 sigma, and a product column needs 4.5, so that a bank of hundreds of columns is trimmed whole. The row trim_coverage holds the sigma of the 10 samples to 651/4.5, 144 nA.

   The threshold coefficients of the kit (10.89 mV·um for pfet_01v8_lvt against 5.456 mV·um for nfet_01v8_lvt) make the PPF loads the largest source, followed by the input pair. A seventh bit costs at least 0.5 us and does not fit in the 5 us of calibration, so we measured four other candidates, each in a copy of the tree with only its change.

   .. list-table:: Trim coverage candidates
      :header-rows: 1

      * - candidate
        - offset before calibration, sigma of the 10 samples / of 100 samples (nA)
        - offset after calibration, worst of 10 (nA)
        - read at 10 uA out / 5 uA in, worst of 10 (nA)
        - bandwidth tt / ss_hot (MHz)
        - noise at 10 uA out, tt / ss_hot (nA rms)
        - main loop gain at tt (dB)
        - PM main tt / ff_cold (deg)
      * - before (30 kΩ paths, four-unit pair)
        - 181 / 165
        - 17.2
        - 15.6 / 17.9
        - 7.64 / 5.73
        - 4.33 / 4.59
        - 23.5
        - 70.3 / 67.3
      * - larger unit (DAC reference of 72 units, I_u 14.3 nA, range ±901 nA)
        - 181 / 165
        - 26.1
        - 34.8 / 21.7
        - 7.64 / 5.73
        - 4.41 / 4.67
        - 23.5
        - 70.3 / 67.3
      * - less noise gain (40 kΩ paths, 1 kΩ degeneration)
        - 154 / 143
        - 19.6
        - 26.9 / 15.9
        - 7.85 / 5.87
        - 4.02 / 4.30
        - 25.7
        - 68.2 / 65.1
      * - lower OTA offset (input pair of eight units)
        - 49.7 / 117
        - 11.3
        - 9.3 / 13.1
        - 8.00 / 5.91
        - 3.97 / 4.17
        - 25.9
        - 67.1 / 64.3
      * - eight-unit pair and 40 kΩ paths
        - 42.6 / 101
        - 11.9
        - 15.3 / 13.7
        - 8.20 / 6.05
        - 3.70 / 3.91
        - 28.1
        - 65.5 / 62.6

   The figures come from ``signoff sim signoff/birch_column.toml BENCH`` in each copy: calibration with ``--corner tt --samples 10`` (its rows read at both ends of the I_cm range), noise and bandwidth with ``--corner tt,ss_hot --at icm_ua=10``, and stability with ``--corner tt,ss_hot,ff_cold``. The 100 samples come from the same operating-point deck in each copy, with the offset referred to 40 kΩ.

   - The larger unit leaves the offset as it is and covers 5.5 sigma, but the residue grows with the step. After a change of I_cm one sample reads 34.8 nA against the 40 nA row.
   - The 40 kΩ paths take away only a quarter of the noise gain, raise the drive node's level (its I_cm · R term grows by a third, which put the 40 kΩ paths of the first cut in triode; see Source in triode with 40 kΩ paths), and cost 8 degrees of the input loop's margin at ff_cold (60.9 degrees). The offset after a change of I_cm also grows, to 26.9 nA.
   - Doubling the input pair raises gm1 from about 360 uS to 490 uS at the same 35 uA, which halves the pair's own contribution (twice the area) and divides the loads' contribution by the gain of gm1. It lowers the noise, widens the bandwidth and raises the main loop's gain, at a cost of 3 degrees of margin at ff_cold. Its sigma over 100 samples is 117 nA, 5.6 sigma of the range.

   We built the eight-unit pair alone, because the paths of 40 kΩ bring little more coverage for their cost in headroom and in the input loop's margin. The pair's larger gm also lowered the feedthrough 1/gm_eff, so R_t rose to 40.96 kΩ, and Rf is now 132 squares (R_t 40.04 kΩ). Over 100 samples of the built circuit, referred to each corner's own R_t, the sigma is 115 nA at tt, 103 nA at ss_hot, 109 nA at ss_cold and 130 nA at ff_cold (``make offset-spread`` on commits c7149d0 and 3414324 alike), so the range covers 5.7, 6.3, 6.0 and 5.0 sigma. The row's 10 samples read 50.2 nA. They happen to fall low, so we judge the coverage by the 100, and the row keeps its margin against the row's own uncertainty.

Bandwidth centring
   With Cf 15 % high the bandwidth at ss_hot was 4.89 MHz before the pair was doubled. Cf is now 0.48 pF (plate length 16.3 um against 17 um), chosen so that both ends of ``make cf-sweep`` hold their limits with about the same share to spare. With the built circuit the thin ends are 5.39 MHz at ss_hot with Cf high and 59.98 degrees at ff_cold with Cf low (table in Runs outside CI).

Sense tails of the input loop
   The sense tails XT1 and XT2 had 0.196 V against a saturation voltage of 0.172 V at ss_hot with 10 uA out, and went into triode when the inputs fell. The tails still carry the same current off the bias line (1.3 uA at tt), and the sense pairs are four times wider (W = 16 um, L = 1 um). Their gate-source voltage falls by about 55 mV, so the tails sit at 0.247 V at ss_hot with 10 uA out (sense_tail_v of ``signoff sim signoff/birch_column.toml input_common_mode --corner ss_hot``), 0.076 V above their saturation voltage (read with an @m probe in an operating point of the closed loop on the schematic, in a deck that is not kept). The input loop's margin at ff_cold with 10 uA out fell from 69.0 to 65.3 degrees, and the input common mode under mismatch is held by its own row (20 mV over 10 samples at tt, worst 13.4 mV, and 22.6 mV at most over 100 samples at ss_cold in ``make offset-spread``, both on commit 3414324).

Comparator
----------

Hysteresis from a latch on the StrongARM nodes
   A NAND latch hung directly on the StrongARM nodes loaded them according to the held state, and gave more than 1 mV of hysteresis (+1 mV was decided wrongly). Inverters now take the latch nodes first, and a NOR latch holds the decision.

Metastable hold latch in the operating point
   The hold latch has a symmetric saddle. The operating point lands on it with strobe low, and a noiseless transient never leaves it. 90 uA of crowbar current then showed up in the supply bench, which read 199 uA instead of 109 uA. The normal-mode benches and the calibration bench now set a nodeset on the latch. In calibration the first strobe settles it anyway.

Supply current on the latch's saddle
   The supply bench read 257 uA at ff_cold on the schematic, against 127 uA at tt. The operating point had put the comparator's hold latch on its saddle (both outputs at 0.86 V) in spite of the nodeset, and the noiseless transient stayed there with 130 uA through the latch. The bench now forces the latch's state with .ic for the operating point only, and reads 129.3 uA at ff_cold. The row is held at tt, where the figure is unchanged.

Operating point
---------------

Fallback to a transient operating point
   The direct operating point failed at several corners and fell back to a transient one. Removing either the comparator's input pair or the DAC made it converge. The StrongARM tail floats while strobe is low, and the DAC nodes carry nanoamperes. The simulator options now give 1000 iterations and a 100 GΩ shunt on each node (10 pA at 1 V, a thousandth of a DAC unit). The THD deck also dropped vntol = 1e-7, which stopped the operating point at ff_cold.

Bias reference at ff_cold
   With the unit-built DAC reference the calibration deck fell back to a transient operating point at ff_cold again. Newton, gmin and source stepping all fail on the bias block's PMOS cascode reference there, even with the bias and DAC alone. The closed-loop benches now set nodesets on vbp, pcas, iref_dac and vbn at their typical levels, and the common-mode bench sweeps vcm in 5 mV steps from the nominal solution with 500 iterations a step. In the last whole run no deck fell back, though several still need gmin stepping at ff_cold.

DAC
---

Major carry moved by switch drop at ss_cold
   With minimum steering switches everywhere, ss_cold with the inputs at 1.0 V moved the major carry by −1.9 nA of I_d, because the 320 nA of bit 5 dropped 0.1 V across its switch. The switches now double in width from bit 3 up, and the error is +0.7 nA.

Unit current moves with the corner
   The reference diode was one W = 68 um device, while the units are W = 1 um. The narrow-width effect differs by corner, so I_u was 8.7 nA at ss, 10.1 nA at tt and 11.7 nA at ff_cold. The diode is now 100 unit instances, and the 1/10 PMOS mirror of the bias block that feeds it is ten copies of its one-finger output device (a single nf = 10 device gave a ratio of 0.967 at ss_cold and 1.038 at ff_cold). I_u is 10.25 nA to 10.46 nA over the four corners and the six crossings, within 1.3 % of its tt value of 10.33 nA. It sits 2.6 % above a hundredth of the reference because the unit drains are at 0.9 V and the diode at 0.54 V. The gate line now carries about 12 pF, with a time constant of 0.49 us to 0.64 us over the corners.

Unit bench without mismatch
   The DAC unit bench called the tt section, so its 10 seeds all drew the same devices and its 2.1 nA of major-carry sigma measured nothing. It now calls tt_mm and sets the seed in the control block, because an .option seed in the deck is read again at every reload.

Logic
-----

Icarus versions
   Two Icarus installs are on the machine. A file compiled by /usr/bin/iverilog (12.0) is refused by ngspice's d_cosim, which links the 13.0 runtime. The Makefile calls the iverilog on PATH, which is 13.0.

Reset from time zero
   With rst_n low from time zero Icarus sees no falling edge, so the logic's outputs take their reset values only at the first clock edge, about 50 ns in. The power-up bench starts its supply ramp at zero anyway, and the reset test checks the outputs from the first falling clock edge.

Model
-----

The Verilog-A model (``model/birch_column.va``) replaces the OTA and the trim DAC in a copy of the top (``model/birch_column.spice``), so it drives the kit's Rf, Cf, gates and comparator exactly as the transistors do. The copy keeps the input common-mode loop's two poly paths between the inputs and leaves out its control, which acts on the common mode only. The drive node floats there, so the DAC's common-mode current flows through Rf and the model's input common mode sits about 20 mV below the transistors'. The OTA is a transconductor. A cubic input stage drives the PPF node, whose conductance is gm_diode (1 − α) + g_node, and the outputs carry gm_eff (1 − k4_od v_od⁴) times that node with r_out, terms of the output conductance in v_od² and v_od⁴, a fall of that conductance with the square of the diode-node swing (k_in), and c_out. The output common mode is a block of its own: a conductance g_cm to its level, an offset, and a fall k4_cm v_od⁴, with gm_eff following the common mode (k_gm_cm). Each of these seven shape terms was kept because the THD agreement needs it (see Shape terms below). Beyond the edge of its fitted range every even term leaves the polynomial along a tanh with the same value and slope, a quarter of the range wide, so calibration's large swings cannot turn the output conductance negative and the model's slopes have no kink. ``model/extract.py`` fits it at the corner of each run from block runs of the same netlist:

- a DC sweep of the input with the outputs held at vcm, for gm_eff, the offset and the input cubic over ±20 mV,
- a DC sweep of the output with the inputs at vcm, for r_out and its terms in v_od² and v_od⁴,
- a grid of input (±30 mV) and output (±0.4 V in 17 levels) holds, for k4_od from the slope at each output level and k_in from the square term,
- an output sweep with the common-mode hold released, for the common mode's offset and fall, and input sweeps with the common mode held at nine levels within ±40 mV, for k_gm_cm,
- AC of the input, output and diode-node admittances, a current into the outputs' common node at 1 MHz for g_cm, the gm of the PPF devices found by their connections, and the DAC unit bench.

The fit range of ±20 mV is just over the OTA input's largest peak in the THD bench, which was 19.0 mV at ss_hot before the input loop's resistor paths. With the paths the transistors' peak is 14.7 mV at tt and 13.5 mV at ss_cold (read in the transistors' THD deck of the model bench with a measure of v(inp) − v(inn) added, before Rf was raised to 44 kΩ), so the range still covers it. The fitted figures and the THD below come from ``signoff sim signoff/birch_column.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4`` on the model with seven shape terms and the circuit with the eight-unit input pair (merge of the model's terms into commit d681b68's circuit), with the drawn OTA core (its extracted netlist) and the other blocks from their schematics. The model's bandwidth and margin come from ``make gm-window`` (the runs at the fitted gm_eff) on the same tree, and the transistors' from ``signoff run signoff/birch_column.toml`` on commit d681b68.

.. list-table::
   :header-rows: 1

   * - fitted figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gm_eff (uS)
     - 844.3
     - 737.0
     - 961.1
     - 1023.6
   * - input cubic k3 (1/V²), over ±20 mV
     - −22.70
     - −19.51
     - −21.55
     - −28.07
   * - k4_od (1/V⁴)
     - 0.0721
     - 0.1520
     - 0.0809
     - 0.0366
   * - k_in (1/V²)
     - 20.4
     - −3.9
     - 41.0
     - 45.7
   * - α = gm7/gm3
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
   * - output terms k3_out (1/V²), k5_out (1/V⁴)
     - 0.062, 0.185
     - 0.118, 0.258
     - 0.154, 0.356
     - 0.042, 0.213
   * - c_out, c_in (fF)
     - 121.5, 514.6
     - 121.1, 509.3
     - 121.6, 525.3
     - 121.8, 525.7
   * - g_cm (uS per output)
     - 57.4
     - 54.2
     - 85.1
     - 63.8
   * - common-mode offset (mV)
     - −3.09
     - −1.31
     - −1.28
     - −4.43
   * - k4_cm (1/V³)
     - 0.234
     - 0.104
     - 1.475
     - 0.475
   * - k_gm_cm (1/V)
     - −0.105
     - −0.114
     - −0.126
     - −0.106
   * - I_u (nA)
     - 10.33
     - 10.27
     - 10.25
     - 10.41
   * - THD, transistors / model (dBc)
     - −79.20 / −78.83
     - −73.10 / −72.06
     - −82.54 / −80.14
     - −85.16 / −84.99
   * - THD difference (dB), at most 3
     - 0.37
     - 1.04
     - 2.41
     - 0.17
   * - bandwidth, transistors / model (MHz)
     - 8.62 / 8.67
     - 6.39 / 6.41
     - 6.73 / 6.74
     - 12.02 / 12.09
   * - main-loop margin, transistors / model (deg)
     - 66.1 / 65.7
     - 68.3 / 67.9
     - 68.4 / 68.1
     - 63.2 / 62.7

The row model_thd_corners holds the THD difference to 3 dB at every corner, beside the locked row model_thd_agreement at tt. The model gives the higher THD at every corner. The widest difference is at ss_cold, 2.41 dB, where the output terms largely cancel against the run gates' own distortion (see Where the third harmonic comes from). On the schematic OTA the ten-term model read 3.27 dB at ss_cold, over the 3 dB that the row holds on the extracted core (``signoff sim signoff/birch_column.toml model --schematic``, in the schematic runs of the datasheet). The seven-term model read 0.17, 0.79, 1.87 and 0.15 dB on the schematic OTA at tt, ss_hot, ss_cold and ff_cold with the four-unit input pair (``signoff sim signoff/birch_column.toml model --corner C --schematic`` at commit 5404cd5). The study of the terms below ran on that circuit too, before the input pair was doubled.

α is exactly 0.600 at every corner, because at zero input the diode and cross-coupled units share their gate, source and drain voltages, so their gm ratio is their count ratio. Only mismatch and a slip in the unit count move it.

Shape terms
   The model once carried ten shape terms beside its offset: k3, k3_out, k5_out, k_in, k_od, k4_od, k_gm_cm, k_out_cm, k_cm and k4_cm. We keep a term only where holding it at zero costs more than 0.5 dB of THD agreement at some corner. A term is held at zero in the fit, not only in the card, so that the other terms of its polynomial are fitted without it (``MODEL_WITHOUT=TERM``, or ``model/extract.py --without TERM``, several joined by ``+``). Every figure below is thd_error_db from ``MODEL_WITHOUT=TERM signoff sim signoff/birch_column.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`` on the extracted OTA core, and the figures with the term come from the same command without MODEL_WITHOUT. The first pass ran on commit f1542e4, with all ten terms fitted and one held at zero at a time. The corners are given as tt, ss_hot, ss_cold, ff_cold.

   .. list-table::
      :header-rows: 1

      * - term
        - thd_error_db with it (dB)
        - thd_error_db without it (dB)
        - largest cost (dB)
        - first pass
      * - k3
        - 0.81, 0.77, 2.05, 0.40
        - 5.59, 1.34, 4.72, 14.68
        - 14.27 at ff_cold
        - kept
      * - k3_out
        - 0.81, 0.77, 2.05, 0.40
        - 0.30, 0.55, 2.71, 0.30
        - 0.66 at ss_cold
        - kept
      * - k5_out
        - 0.81, 0.77, 2.05, 0.40
        - 1.06, 0.83, 1.94, 1.05
        - 0.64 at ff_cold
        - kept
      * - k_in
        - 0.81, 0.77, 2.05, 0.40
        - 1.62, 0.66, 0.75, 2.46
        - 2.06 at ff_cold
        - kept
      * - k_od
        - 0.81, 0.77, 2.05, 0.40
        - 0.09, 0.77, 2.37, 0.47
        - 0.32 at ss_cold
        - dropped
      * - k4_od
        - 0.81, 0.77, 2.05, 0.40
        - 0.89, 0.73, 2.04, 0.49
        - 0.08 at tt
        - dropped
      * - k_gm_cm
        - 0.81, 0.77, 2.05, 0.40
        - 1.10, 0.97, 0.90, 1.12
        - 0.71 at ff_cold
        - kept
      * - k_out_cm
        - 0.81, 0.77, 2.05, 0.40
        - 0.98, 0.93, 2.02, 0.86
        - 0.45 at ff_cold
        - dropped
      * - k_cm
        - 0.81, 0.77, 2.05, 0.40
        - 0.76, 0.77, 2.02, 0.50
        - 0.10 at ff_cold
        - dropped
      * - k4_cm
        - 0.81, 0.77, 2.05, 0.40
        - 0.56, 0.84, 2.18, 0.60
        - 0.19 at ff_cold
        - dropped

   The five terms that the first pass dropped cannot go together. Held at zero at once they give 1.42, 4.31, 2.23 and 0.03 dB, over the row's 3 dB at ss_hot. The two members of a polynomial stand in for each other: k_od and k4_od held together give 2.18, 5.00, 4.67 and 1.47 dB, and k_cm and k4_cm together give 1.51, 1.17, 4.12 and 1.81 dB (same command, commit f1542e4). We therefore kept the fourth-order member of each pair, k4_od and k4_cm. With k_od, k_out_cm and k_cm held at zero the agreement is 0.26, 0.95, 2.24 and 0.08 dB, at most 0.19 dB worse than the ten-term model at any corner and better at tt and ff_cold. The seven-term model of commit da53a3d gives the same four figures to the last digit. Keeping a square term in place of a fourth-order one fails at ss_cold: k4_od, k_out_cm and k4_cm held give 0.88, 0.90, 3.05 and 0.17 dB, and k_od, k_out_cm and k4_cm held give 0.10, 1.00, 3.67 and 0.84 dB (same command, commit f1542e4).

   The model now has seven terms, and the fit leaves out the square terms of gm_eff and of the common-mode fall. The table below confirms the set on the seven-term model itself (commit da53a3d), each kept term held at zero in turn. The figures with every term are those of the fitted figures' table above.

   .. list-table::
      :header-rows: 1

      * - term
        - thd_error_db with it (dB)
        - thd_error_db without it (dB)
        - largest cost (dB)
        - seven-term model
      * - k3
        - 0.26, 0.95, 2.24, 0.08
        - 5.66, 0.64, 4.88, 10.73
        - 10.65 at ff_cold
        - kept
      * - k3_out
        - 0.26, 0.95, 2.24, 0.08
        - 0.29, 0.80, 2.04, 0.73
        - 0.65 at ff_cold
        - kept
      * - k5_out
        - 0.26, 0.95, 2.24, 0.08
        - 0.53, 0.98, 2.39, 0.79
        - 0.71 at ff_cold
        - kept
      * - k_in
        - 0.26, 0.95, 2.24, 0.08
        - 1.11, 0.85, 1.76, 2.22
        - 2.15 at ff_cold
        - kept
      * - k4_od
        - 0.26, 0.95, 2.24, 0.08
        - 2.08, 4.76, 2.37, 0.98
        - 3.81 at ss_hot
        - kept
      * - k_gm_cm
        - 0.26, 0.95, 2.24, 0.08
        - 0.63, 1.18, 5.38, 0.85
        - 3.14 at ss_cold
        - kept
      * - k4_cm
        - 0.26, 0.95, 2.24, 0.08
        - 0.82, 1.19, 4.37, 1.04
        - 2.14 at ss_cold
        - kept

   Each kept term has its reason beside its equation in the model. Four can be tied to the circuit:

   - k3 sets the HD3 of the THD bench. Holding it at zero raises thd_error_db by up to 14.27 dB in the first pass and 10.65 dB in the seven-term model (both at ff_cold).
   - k3_out and k5_out come from the output sweep with the inputs held at vcm, where only the drains of the output mirrors (XM5, XM6) and sinks (XM9, XM10) carry the outputs' current, so they are the drain conductance of those devices over the swing.
   - k_gm_cm is −0.106/V to −0.126/V over the corners. A rise of the output common mode lowers the source-drain voltage of the output mirrors and with it their current, and the mirror units change their current by about 1 % for each 0.08 V of drain voltage (12.5 %/V), close to the fitted figure.

   k_in, k4_od and k4_cm are fitted shapes whose mechanism we did not establish. k_in changes sign between the corners (−2.0/V² at ss_hot, +11.8/V² to +26.9/V² elsewhere).

Held terms given as text to --at
   ``signoff sim ... --at without=k3`` stopped the extraction at its first deck, because every value given with --at reaches the decks as a .param and ngspice cannot read ``.param without=k3``. The held terms are read from MODEL_WITHOUT in the environment instead, which signoff passes to the bench's command. The fitted card's title line names the held terms, and extract.py prints them on stderr.

Diode-node pole above the loop's
   The diode node alone (G_d 63.8 uS, C_d 141.5 fF) puts the PPF pole at 71.7 MHz, but the phase of gm_eff falls as if the pole were at 63 MHz, because the output mirrors add their own delay. The model's node capacitance is therefore fitted to gm_eff's phase from 3 MHz to 30 MHz. With it the model's loop gives 63.1 degrees and 8.89 MHz at tt, where the transistors give 63.4 degrees and 8.89 MHz.

Where the third harmonic comes from
   In the model's THD deck at tt, on the OTA before the full-scale CMFB replica, with one group of the fitted card set to zero, the THD is −84.84 dBc without the input cubic, −80.53 dBc without k_od and k4_od, −79.62 dBc without the output-conductance terms, −76.99 dBc without k_in, −77.47 dBc without k_out_cm and k_gm_cm, and −77.24 dBc without the common-mode fall, against −77.79 dBc with everything. The input stage sets HD3, and the output terms add to it or take from it by up to 2 dB. At ss_cold the terms largely cancel against the run gates' own distortion, and single groups move the THD by 1.5 dB to 4.7 dB.

Model THD 5.4 dB low at ss_hot
   The first fit gave −77.2 dBc at ss_hot against −71.8 dBc on the transistors, while tt, ss_cold and ff_cold were within 1.5 dB. The gap was all HD3. The fit was separable, with gm_eff read only with the outputs held at vcm, so its fall with the output swing was missing. That fall is small (0.39 % at 0.4 V at ss_hot, k_od = 0.0243/V²), but at the bench's 0.37 V output peak it is as large as the input cubic's k3 v² at the 19 mV input peak, and the two add. The cubic was also fitted over ±30 mV, where a fifth-order part makes k3 about 7 % larger than over the bench's swing.

   The model now carries gm_eff (1 − k_od v_od²), with k_od fitted from a grid of input and output holds, and the cubic is fitted over ±20 mV. In the model's THD deck of the ss_hot run above, k_od with the old ±30 mV cubic gives −71.83 dBc, and the ±20 mV cubic moves it to −72.04 dBc, so k_od closes the gap. The model's common mode was still ideal then, and the transistors' 1.13 mV common-mode ripple at 2 MHz was not needed to explain that gap.

Model THD high at ss_cold and ff_cold after the CMFB change
   With the standard-Vt sensors and the half-scale replica, the model's THD moved 4.2 dB above the transistors' at ss_cold and 3.5 dB at ff_cold. The block runs held both outputs at vcm. There the CMFB answers the square of the output swing with its sinks, and 2.6 uA of common-mode current at ±0.4 V flowed into the holds, which put the sinks' response into the differential fits. At ss_cold the output cubic read 0.173/V² with the outputs held and 0.045/V² with the common mode left to the CMFB, and k_od changed sign. In the closed loop the common mode moves instead (7.3 mV at 2 MHz in the transistors' THD deck), while the model held it with a fixed 1 mS, against the OTA's 67 uS per output. The input cubic, c_in, c_out (flat from 100 kHz to 10 MHz) and the PPF pole were not the cause.

   The differential fits stay at vcm, and the model now has the output common mode as a block of its own, fitted with the common mode free (see the list above). A quadratic fall over ±0.4 V overstated the 2 MHz common-mode ripple by 20 % at a 0.34 V swing and by a factor of two at the 0.26 V swing of ff_cold, so the output terms carry fourth and fifth orders. Played the transistors' closed-loop terminal voltages, the model block's third-harmonic current was 8.7 nA off the transistors' with the old card and is 1.4 nA off now, at ss_cold. On that OTA the THD differences went from 2.04, 0.92, 4.23 and 3.51 dB to 0.53, 0.51, 0.13 and 0.39 dB at tt, ss_hot, ss_cold and ff_cold (``signoff sim signoff/birch_column.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0``, extracted core).

Model THD at the crossings
   At the six crossings of benches/crossings.toml the model's THD lies within 1.0 dB of the transistors' at five of them, and 8.2 dB above at ss_cold_hv (ss, −40 C, 1.89 V), where the transistors give −87.59 dBc and the model −79.36 dBc (``signoff sim benches/crossings.toml model --corner C --samples 0`` for the six crossings, extracted core). There the transistors' HD3 (−87.4 dBc) and HD5 (−106.3 dBc) are the lowest of all corners, and the model gives −80.0 dBc and −89.0 dBc. The output common-mode ripple at 2 MHz agrees (11.3 mV on the transistors, 11.9 mV on the model). With k_out_cm set to zero in that card the model gives −86.71 dBc, and with any other single term set to zero it stays between −74.8 dBc and −82.1 dBc, so the rise of the output conductance with the common mode, read from DC holds, turns the common-mode ripple into more HD3 than the transistors show at that crossing. The model is pessimistic there, and no row holds it. We did not change the fit for it. k_out_cm was later dropped (see Shape terms above), and the crossings were not rerun with the seven-term model.

Electrical alpha below the window
   α from the diode node's differential and common-mode conductances is (G_c − G_d)/(G_c + G_d) = 0.559 at tt, because the output conductance on the node (8.6 uS) adds to both. The fitted α is the ratio of the devices' gm, as the loads were sized, and g_node is kept as a parameter of its own.

Nodesets of the bias block
   The transistor decks point the bias block's nodes at their levels, and the model top has no bias block, so ngspice stopped on the nodeset. The model runs take ``model/nodesets.spice`` in place of the bench's nodesets, and ``model/extract.py`` inlines the bench decks with that and the model top substituted.

Block sweeps slow at ff_cold
   The extraction's DC sweeps needed gmin stepping at every point at ff_cold and took two minutes, because the bias block's PMOS cascode reference starts badly there, as in the whole circuit. ``model/ota_block.spice`` carries the same nodesets on the bias nodes as the transistor benches, and the deck now runs in about 4 s.

Logic bench
-----------

The bench sar_bench (``model/sar_bench.py``) fits the model at tt, measures the OTA input voltage per DAC unit in calibration mode, and then runs the whole calibration deck on the model with the model's offset set beside a threshold of every bit, at the major carry and beyond both ends of the range (28 cases, 0.3 I_u from each threshold). It checks the final code against the ideal search and cal_done against 48 clock cycles after cal_en.

Off by one code after the large trim steps
   The first run with the old schedule (three equalized and three integrating cycles for every bit) failed 4 of its 28 cases. The cases 0.3 I_u beside the bit-4 thresholds (±32 I_u) and below the bit-3 thresholds ended one code off, as the transistor cases at ±325 nA had. The step into bit k's trial moves I_d by 2^k I_u, and the inputs settle through Rf into the 2 pF column with about 120 ns. Integrated from the third cycle, 3.8 % of the step was still there, 1.2 I_u at bit 4. The trials of bits 4 to 1 now last 7, 6, 5 and 4 cycles and the integration two cycles, with the strobe in the second. The residue is then below 0.2 I_u at tt for every bit, the calibration takes 48 cycles (4.83 us, limit 5 us), and all 28 cases pass.

Logic flow
----------

The calibration logic goes from RTL to GDS through the kit's OpenROAD flow scripts on sky130hd in the bench sar_flow (``flow/sar_flow.sh``), so every signoff run places and routes it again. The flow reads ``rtl/sar_cal.sv`` through Yosys's slang front end and builds into build/flow. Timing uses two Liberty corners, ss at 1.60 V and 100 C and ff at 1.95 V and −40 C, which lie outside the column's supply and temperature range on both sides. The constraints in ``flow/constraint.sdc`` give clk a 100 ns period with 0.2 ns of setup and 0.05 ns of hold uncertainty, derate every delay by 0.95 early and 1.05 late, and put 20 ns of input and output delay on the other ports, with a minimum of zero. comp takes its input delay from the comparator instead (see Input delay on comp below). Hold repair works to a margin of 0.1 ns. A hook after the final report (``flow/corner_slack.tcl``) writes, at each corner and for setup and hold, the worst path of each group, the worst path from comp and the worst register-to-register path. ``flow/flow_figures.py`` takes the worst of all paths over both corners for the rows, gives the comp and register-to-register paths of each corner beside them, and counts the violations in the detailed router's report.

The figures below come from ``signoff sim signoff/birch_column.toml sar_flow --corner tt`` on the committed RTL with the 48-cycle schedule, and ``make flow`` gave the same. The routed block has 28 flip-flops and 4 hold buffers on a die of 69.9 um × 69.9 um, at 38 % utilization (1645 um² of cells). One run took 91 s of wall time on two cores (NUM_CORES = 2). Earlier, two runs gave identical databases at every step. The first flow run, on the 44-cycle RTL with a 2-bit phase counter, gave 76.53 ns and 0.165 ns with 27 flip-flops.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - reported
     - slow
     - fast
   * - setup slack (ns)
     - ≥ 0
     - 76.38
     - 76.38
     - 78.53
   * - hold slack (ns)
     - ≥ 0
     - 0.167
     - 0.656
     - 0.167
   * - setup slack from comp (ns)
     - reported
     -
     - 78.66
     - 79.50
   * - hold slack from comp (ns)
     - reported
     -
     - 0.876
     - 0.475
   * - setup slack, register to register (ns)
     - reported
     -
     - 95.09
     - 98.41
   * - hold slack, register to register (ns)
     - reported
     -
     - 0.656
     - 0.167
   * - route violations
     - 0
     - 0
     -
     -

The worst setup path is the recovery check of rst_n at count[1], because rst_n is timed as an input with 20 ns of external delay. The worst hold path is the second stage of the cal_en synchronizer at the fast corner, which has no logic between its two flip-flops.

Input delay on comp
   comp changes only after a strobe, which the logic raises one clock edge before it samples comp. Its earliest change therefore follows that edge by at least the comparator's own delay from the strobe pin. The bench strobe_comp (``benches/strobe_comp.sp``, in benches/crossings.toml) drives the strobe pin with 0.1 ns edges through the top's two kit inverters into the comparator's schematic. Each input comes through 10 kΩ into 1 pF, as in the comparator's unit bench, and comp carries 12.2 fF (the flow's input buffer and about 100 um of metal 2). The bench takes the delay from strobe to comp at vdd/2 for a rising and a falling decision, and fails if a decision is wrong or comp moves before the strobe. ``make strobe-comp`` runs it at ff_cold and ss_cold with 1 mV and 800 mV of differential input, and ``flow/comp_delay.py`` writes the fastest and the slowest delay to ``flow/comp_delay.sdc``, which ``flow/constraint.sdc`` sources. The generated file carries the SHA-256 of the comparator and the deck, and make all (through make netlists) refuses it once either has changed.

   The minimum input delay on comp is the fastest delay. It leaves out the clock tree and the strobe flip-flop's clock-to-Q, so it is a lower bound. The maximum keeps the 20 ns budget of the other inputs, and takes the slowest delay only if that is ever longer. Mismatch is left out. An offset close to the input would lengthen the slowest decision, which only the 20 ns budget has to cover. The delays below are from the schematic, in the run of ``make strobe-comp`` on this landing.

   .. list-table::
      :header-rows: 1

      * - corner
        - input (mV)
        - comp rising (ns)
        - comp falling (ns)
      * - ff_cold
        - 1
        - 0.560
        - 0.620
      * - ff_cold
        - 800
        - 0.352
        - 0.413
      * - ss_cold
        - 1
        - 1.049
        - 1.157
      * - ss_cold
        - 800
        - 0.601
        - 0.708

   The constraints therefore hold 0.352 ns as the minimum and 20 ns as the maximum. A separate signoff sim run of the same deck at tt, ss_hot, ss_cold_hv and ff_hot_lv put every delay between these, from 0.442 ns (ff_hot_lv, 800 mV) to 1.057 ns (ss_hot, 1 mV). The deck holds no resistor or capacitor of the kit, so the res and cap corners do not move it. At ff_cold the fastest decision takes 0.387 ns at 100 mV and 0.361 ns at 400 mV, so an input larger than 800 mV would shorten it little.

Hold of comp timed from zero
   comp had the zero minimum input delay of the other inputs, so the worst hold path of the flow was comp at the fast corner (0.123 ns, and 0.524 ns at the slow corner), a figure that said nothing about the comparator. With the measured minimum the same path has 0.475 ns at the fast corner, and the cal_en synchronizer is the worst hold path. The earlier figures come from a run of the flow on the constraints before the change.

No slack for each corner
   report_worst_slack in the OpenROAD on the machine has no -corner option (STA-0562), and the flow's own final report gives one worst slack over both corners together. The hook therefore runs report_checks with -scenes once for each corner.

Final report stopped by the hook
   The first hook redirected report_units into its report, which that command does not accept (STA-0564), and the flow stopped in its last step. The hook now takes the output with with_output_to_variable and writes it itself. The parser refuses a report whose time unit is not 1ns.

Runs outside CI
---------------

Each run below names the circuit that it ran on. Runs on an earlier circuit are marked with its commit and were not repeated on the present one. Figures are with the drawn OTA core unless they say schematic.

``make crossings``
   The shortest bench of each block at the six crossings in benches/crossings.toml: ss at −40 C and 1.89 V (ss_cold_hv), ff at 85 C and 1.71 V with res and cap low (ff_hot_lv) and high (ff_hot_lv_rc_high), ff at −40 C and 1.89 V with res and cap high (ff_cold_rc_high), and ss at 85 C (ss_hot_rc_low) and −40 C (ss_cold_rc_low), both 1.71 V with res and cap low. The figures are from ``make crossings JOBS=3`` on commit 3414324. The margins, bandwidth and DC loop gains are the least over I_cm of 0, 10 uA out and 5 uA in.

   .. list-table::
      :header-rows: 1

      * - crossing
        - open-loop gain (dB)
        - PM main, extracted / schematic (deg)
        - PM CMFB (deg)
        - PM input loop (deg)
        - DC loop gain main / CMFB / input (dB)
        - bandwidth (MHz)
        - CM error (mV)
        - start-up (mV)
        - I_u (nA)
        - calibration code, residual (nA)
      * - ss_cold_hv
        - 46.6
        - 69.4 / 73.3
        - 98.8
        - 68.8
        - 27.69 / 11.12 / 42.34
        - 6.68
        - 0.21
        - 0.44
        - 10.27
        - 32, 10.2
      * - ff_hot_lv
        - 45.3
        - 63.2 / 67.2
        - 112.4
        - 66.2
        - 24.02 / **3.25** / 38.26
        - 10.82
        - 4.84
        - 5.02
        - 10.46
        - 32, 10.3
      * - ff_hot_lv_rc_high
        - 45.3
        - 69.2 / 73.1
        - 109.0
        - 73.2
        - 25.86 / 5.17 / 37.92
        - 6.20
        - 5.71
        - 5.96
        - 10.40
        - 32, 10.3
      * - ff_cold_rc_high
        - 47.0
        - 68.8 / 72.9
        - 103.1
        - 67.0
        - 27.99 / 7.80 / 42.48
        - 6.54
        - 3.71
        - 3.94
        - 10.36
        - 32, 10.3
      * - ss_hot_rc_low
        - 45.5
        - 62.2 / 66.3
        - 108.6
        - 66.7
        - 24.11 / 5.44 / 41.36
        - 11.17
        - 1.22
        - 1.39
        - 10.30
        - 32, 10.2
      * - ss_cold_rc_low
        - 46.3
        - 62.6 / 66.9
        - 107.2
        - 66.0
        - 25.60 / 9.00 / 42.25
        - 12.25
        - 0.39
        - 0.56
        - 10.26
        - 32, 10.2

   Every row of the specification that these benches feed is met at every crossing. One row of our own is not, and it stands in the pending list: loop_gain_cmfb reads 3.25 dB at ff_hot_lv against its 4 dB. The CMFB drives 22 kΩ into the held inputs, and at 85 C on fast devices its sensors' gain is lowest. By the limit's own derivation (DC loop gains, under Costs of the input loop) three sigma of the output common mode under mismatch would reach about 21 mV there, while the 10 samples of output_common_mode_mismatch read at most 9.75 mV at ff_hot_lv and 11.10 mV at ff_hot_lv_rc_high (``signoff sim benches/crossings.toml common_mode --corner ff_hot_lv,ff_hot_lv_rc_high -j 2`` on commit c7149d0, whose output common mode the sense mirror barely moves). The CMFB is not rebuilt in this work (design review, P5), and no design change was tried for it.

   On commit c7149d0 the input loop's DC gain also missed, 34.70 dB at ff_hot_lv_rc_high with 5 uA pushed in; the wider sense mirror brought it to 37.92 dB (see Input loop's gain at ff, 85 C, 1.71 V).

   On the schematic the main-loop margin is at least 66.3 degrees at the four corners and the crossings (ss_hot_rc_low), and the bandwidth at least 6.02 MHz (ff_hot_lv_rc_high). The drawn core costs 3.9 to 4.3 degrees of margin and adds 2 % to 5 % of bandwidth. The calibration at the crossings runs with nominal devices, so it ends at the reset code with the circuit's own 10 nA.

   The THD mismatch samples of the row thd_mismatch run in ``make crossings`` at ff_hot_lv_rc_high, where THD has the least margin of all corners and crossings. CI runs the same samples at ss_hot. The figures below are from the same run (``signoff sim benches/crossings.toml thd --corner ff_hot_lv_rc_high --samples 5 -j 3``). Every sample meets −60 dBc, the worst with 4.7 dB to spare, and none meets the −66 dBc stretch row. The differential output swing is 0.753 V peak to peak. HD3 sets the THD in every sample, although mismatch lifts HD2 by up to 31 dB. At I_cm of 10 uA out and 5 uA in the nominal device reads −65.13 dBc and −65.06 dBc.

   .. list-table::
      :header-rows: 1

      * - sample
        - THD (dBc)
        - HD2 (dBc)
        - HD3 (dBc)
      * - nominal
        - −65.10
        - −108.52
        - −65.10
      * - 1
        - −64.85
        - −78.82
        - −65.03
      * - 2
        - −64.70
        - −82.64
        - −64.77
      * - 3
        - −65.07
        - −97.69
        - −65.07
      * - 4
        - −64.88
        - −88.78
        - −64.90
      * - 5
        - −65.11
        - −77.29
        - −65.38

   The input-loop benches at the crossings come from ``signoff sim benches/crossings.toml input_common_mode wind_up --corner`` with the six crossings ``--samples 0 -j 2`` on the same commit. The input common mode stays within 5.67 mV of vcm and the output common mode within 6.97 mV at 0, 10 uA out and 5 uA in, and the wind-up rows read as in Recovery from overload.

``make cf-sweep``
   Stability and bandwidth with the drawn core and Cf at −15.3 % (plate length 13.8 um) and +15.3 % (18.8 um) against the built 16.3 um, in copies of the tree. The figures are from ``make cf-sweep JOBS=3`` on commit 3414324, the built circuit with the eight-unit input pair and Cf of 0.48 pF, each the least over I_cm of 0, 10 uA out and 5 uA in.

   .. list-table::
      :header-rows: 1

      * - Cf
        - PM main tt / ss_hot / ss_cold / ff_cold (deg)
        - bandwidth tt / ss_hot / ss_cold / ff_cold (MHz)
      * - −15 %
        - 63.3 / 66.0 / 66.4 / 60.0
        - 10.31 / 7.74 / 8.23 / 14.04
      * - +15 %
        - 68.0 / 69.7 / 69.4 / 65.5
        - 7.28 / 5.39 / 5.66 / 10.23

   Both limits hold at both ends. The margin at ff_cold with low Cf (60.0 degrees, 5.0 to spare) and the bandwidth at ss_hot with high Cf (5.39 MHz, 7.7 % to spare) are the thin ends. Before Cf was centred (plate length 17 um, four-unit pair) the high end read 4.89 MHz at ss_hot. The same runs print the other loops: the input loop keeps at least 64.0 degrees and the CMFB at least 104.3 degrees at both ends, over I_cm of 0, 10 uA out and 5 uA in.

``make alpha-samples``
   The PPF ratio of each half over 10 mismatch samples on the schematic stays inside 0.55 to 0.65 at every corner and crossing, from 0.5629 (alpha_p, ss_cold) to 0.6460 (alpha_n, ss_cold). Its sigma is 0.006 to 0.029, largest at ss_cold and ss_cold_rc_low for alpha_n. Three sigma at ss_cold would reach about 0.51 and 0.69, so the window holds over these samples but not over a 3-sigma bound. Larger load units would narrow it at a cost in phase margin. The figures are from ``make alpha-samples JOBS=2`` on commit c7149d0.

``make cal-directed``
   Calibration at tt, ss_hot and ff_cold with a DC column current standing in for an offset, and meas/cal_readback.py reading each injected offset back before calibration as the signed offset of the case minus that of the zero case, referred to the R_t measured in the same transient. The figures are from ``make cal-directed`` on commit c7149d0 (eight-unit input pair, before the sense mirror was widened), with the 48-cycle schedule and the drawn core. All 30 cases read back within 0.020 % (the limit is 5 %). R_t is 40.05 kΩ at tt, 46.61 kΩ at ss_hot and 33.60 kΩ at ff_cold. The residual after calibration is at most 9.7 nA at tt, 9.9 nA at ss_hot and 8.6 nA at ff_cold, and every case ends at the code nearest its offset: at ss_hot −165 nA ends at code 40 and +165 nA at code 23, each one step past the code that the same offsets take at tt, because I_u is 10.27 nA there and the next code leaves less.

   .. list-table::
      :header-rows: 1

      * - offset (nA)
        - tt code, residual (nA)
        - ss_hot code, residual (nA)
        - ff_cold code, residual (nA)
      * - −325
        - 47, 4.1
        - 47, 5.9
        - 47, 1.7
      * - −315
        - 47, 5.9
        - 47, 4.1
        - 47, 8.3
      * - −165
        - 39, 9.7
        - 40, 9.9
        - 39, 8.6
      * - −155
        - 39, 0.3
        - 39, 0.6
        - 39, 1.4
      * - −5
        - 32, 5.2
        - 32, 5.2
        - 32, 5.3
      * - +5
        - 31, 5.2
        - 31, 5.2
        - 31, 5.3
      * - +155
        - 24, 0.3
        - 24, 0.6
        - 24, 1.5
      * - +165
        - 24, 9.7
        - 23, 9.9
        - 24, 8.5
      * - +315
        - 16, 5.9
        - 16, 4.2
        - 16, 8.3
      * - +325
        - 16, 4.1
        - 16, 5.8
        - 16, 1.7

   With the earlier 44-cycle schedule the ±325 nA cases at tt and ss_hot ended at codes 48 and 15, which left 16.0 nA and 14.3 nA. The logic bench traced this to the input settling after the bit-4 step (see Logic bench above).

``make gm-window``
   The model fitted at each corner, with gm_eff scaled from 0.1 to 4 times its fitted value and every other parameter kept, runs the bandwidth bench and a differential loop-gain bench (``model/loop_gain.sp`` on the generated ``model/column_open.spice``). The window is where the bandwidth is at least 5 MHz and the main-loop margin at least 55 degrees. The row model_transconductance takes the narrowest window, rounded inwards at its lower end to 300 uS, and keeps 1790 uS at its upper end, inside the window. The figures below are from ``make gm-window`` on the circuit with the eight-unit input pair and the seven-term model. The narrowest window is now 263 uS to 1813 uS (ss_hot), so the row's 300 uS to 1790 uS stays inside it. With the four-unit pair the window was 294.6 uS to 1871 uS at ss_hot, and before the input loop's resistor paths 197 uS to 1796 uS. The smaller Cf of 0.48 pF lowers the gm_eff that 5 MHz needs.

   .. list-table::
      :header-rows: 1

      * - corner
        - fitted gm_eff (uS)
        - 5 MHz reached at (uS)
        - 55 degrees reached at (uS)
      * - tt
        - 844.3
        - 180.6
        - 2005
      * - ss_hot
        - 737.0
        - 262.8
        - 1813
      * - ss_cold
        - 961.1
        - 246.3
        - 2241
      * - ff_cold
        - 1023.6
        - 135.5
        - 2145

   The margin moves little with gm_eff, because the crossover and the Rf·Cf zero move together. It falls below 55 degrees only when the crossover nears the PPF pole.

``make ppf-gain``
   The extraction deck's DC sweeps on the run's OTA netlist and on a copy without the twelve cross-coupled fingers, found by connection, in the same run with the extracted core. The figures are from ``make ppf-gain JOBS=4`` on commit c7149d0, with the eight-unit input pair.

   .. list-table::
      :header-rows: 1

      * - corner
        - gm_eff with / without (uS)
        - r_out with / without (kΩ)
        - DC gain with / without (dB)
        - enhancement (dB)
      * - tt
        - 844.3 / 375.3
        - 243.6 / 171.1
        - 46.26 / 36.15
        - 10.11
      * - ss_hot
        - 737.0 / 327.2
        - 257.7 / 166.2
        - 45.57 / 34.71
        - 10.86
      * - ss_cold
        - 961.1 / 425.5
        - 213.7 / 140.5
        - 46.25 / 35.53
        - 10.72
      * - ff_cold
        - 1023.6 / 454.9
        - 218.0 / 158.8
        - 46.97 / 37.17
        - 9.80

   Without the cross-coupled devices the diodes carry the whole pair current, so the mirrors and the output sinks run at a higher current and r_out falls as well.

``make power-up-cal-low``
   Both power-up benches at every corner. The run with the logic in reset, the run with cal held low and the run with the bias current 20 us late all settle to the static common-mode error: 2.4 mV at tt, 1.4 mV at ss_hot, 0.5 mV at ss_cold and 3.0 mV at ff_cold (``make power-up-cal-low`` on commit c7149d0, before the sense mirror was widened; the signoff run on commit 3414324 reads 2.8 mV, 1.9 mV, 0.8 mV and 3.4 mV in the start-up rows).

``make blocks``
   The DAC unit bench over 10 seeds gives a major-carry step of 19.0 nA mean with 2.78 nA sigma of I_d (limit 5 nA), and the comparator bench decides ±1 mV correctly with a delay of 0.72 ns at tt (``make blocks`` on commit c7149d0 with the bench repaired, below). A 200-seed run of the same DAC deck gave 3.0 nA on an earlier DAC, before its common-mode return units were removed, and was not repeated.

   The DAC deck still wired the return units' port after the units left the cell, so ngspice refused the instance and the target failed. That port is gone from the deck.

Records on the model
--------------------

The runs below take too long for CI with the transistor OTA and run on the Verilog-A model in its place. Each bench of ``benches/records.toml`` first fits the model at tt in its own run, with model/extract.py on the extracted OTA core (the ``ota`` cell carries its layout key, and the bench's netlist holds the drawn core), and then runs one long deck on ``model/birch_column.spice``. The comparator, the gates, the feedback network and the logic buffers stay in transistors there, and the logic runs in Icarus. Every figure in this section comes from that model, fitted at tt (gm_eff = 844.3 uS, I_u = 10.33 nA), and not from the transistors.

.. list-table::
   :header-rows: 1

   * - target
     - command
     - wall time
   * - ``make records-linearity``
     - ``signoff sim benches/records.toml linearity --corner tt -j 1 --out build/records/linearity``
     - 57 s
   * - ``make records-spectrum``
     - ``signoff sim benches/records.toml spectrum --corner tt -j 1 --out build/records/spectrum``
     - 53 s
   * - ``make records-calibration``
     - ``signoff sim signoff/birch_column.toml calibration --corner tt --samples 10 -j 2 --out build/records/mismatch``, then ``signoff sim benches/records.toml calibration_offsets --corner tt --at offset_sigma_na=180.504 -j 1 --out build/records/calibration``
     - 297 s with OFFSET_SIGMA_NA set

Each target writes its output and wall time to ``build/records_*.txt``, and the calibration record writes its cases to ``build/records_calibration_cases.csv`` as well. ``make records`` runs all three. No run failed. The figures below come from the three targets on commit c7149d0, with the seven-term model and the eight-unit input pair.

``make records-linearity``
   A DC sweep of the column current over ±10 uA of I_d in 2001 points (``model/linearity.sp``), closed loop in normal operation at code 32. The transimpedance is the slope of the line fit in meas/transfer.py, and the INL is the largest deviation from that line over 0.8 V. The same card also runs through the transfer bench's triangle.

   .. list-table::
      :header-rows: 1

      * - figure
        - DC sweep
        - triangle
      * - transimpedance (kΩ)
        - 40.047
        - 40.046
      * - INL (% of 0.8 V)
        - 0.013, largest at +10 uA
        - 0.110

   The transistors give 40.04 kΩ and 0.107 % in the transfer row. With the same card the static INL is about 9 times smaller than the triangle's. Most of the row's INL is therefore the triangle's dynamic error, not the static curve. The model's own nonlinearity is its two fitted cubic terms and the fall of gm_eff with the output swing, and the static figure is only as good as those fits.

``make records-spectrum``
   The stimulus of ``benches/thd.sp`` (1 MHz, 16 uA peak to peak of I_d) runs for 68 us at the bench's 1 ns step, and meas/thd.py measures the last 64 periods. The noise floor is the median power of the FFT bins between DC and the ninth harmonic, with the harmonic bins left out, per bin and against the fundamental.

   .. list-table::
      :header-rows: 1

      * - THD (dBc)
        - HD2 (dBc)
        - HD3 (dBc)
        - noise floor (dBc per bin)
      * - −78.83
        - −121.23
        - −78.85
        - −168.2

   The ``model`` bench gives −78.83 dBc over 4 periods with the same fit and −79.20 dBc on the transistors. The longer record moves the model's figure by less than 0.01 dB. The floor lies 89 dB under HD3.

``make records-calibration``
   The offsets come from a normal distribution. By default its sigma is the sample sigma of offset_before_signed_na over the 10 mismatch samples of the calibration bench at tt with the drawn core; the target runs those samples first, and setting OFFSET_SIGMA_NA skips them. With the eight-unit input pair those 10 samples read 50.1 nA, lower than the 100 samples of ``make offset-spread`` (115 nA at tt, 130 nA at ff_cold), so this run takes OFFSET_SIGMA_NA=130, the largest of the 100-sample sigmas. 200 offsets are drawn with seed 1 (−352.5 nA to +373.3 nA), inside the trim range of ±651 nA, and each is calibrated by ``benches/calibration.sp`` on the model in its own ngspice run.

   The ideal code for an offset I of I_d is the code c from 0 to 63 with the smallest magnitude of I + (2c − 63) I_u, which follows the trim polarity in model/birch_column.va (a set bit sinks its units from inn). The sign was checked by hand on the first draw of the earlier records, and again on this one: an offset of 44.93 nA leaves 6.72 nA at code 29, against 13.94 nA at code 30 and 27.4 nA at code 28, and the run ended at code 29 with 6.719 nA.

   The run below is ``make records-calibration OFFSET_SIGMA_NA=130`` on commit c7149d0, with the seven-term model fitted at tt (297 s). The table of the records before it, with a sigma of 180.5 nA on the four-unit pair and the ten-term model, read a worst residual of 10.27 nA and a mean of 5.00 nA, with every code ideal.

   .. list-table::
      :header-rows: 1

      * - figure
        - value
      * - runs, failed
        - 200, 0
      * - residual after calibration, worst (nA)
        - 10.29, at an offset of −144.56 nA
      * - residual after calibration, mean (nA)
        - 5.32
      * - residuals above 40 nA
        - 0
      * - codes other than the ideal
        - 0
      * - offset before calibration less the injected one, mean (nA)
        - 10.33

   The last figure is the +I_u of the reset code, and the model's own offset is below 0.01 nA.

   With the 39.18 nA sigma of the earlier circuit, nine codes missed, each one step nearer mid-scale than the ideal. Those offsets lay within 0.08 I_u (0.84 nA) of a threshold between two codes, at ±2, ±4 and +8 I_u, and the code taken left 0.08 nA to 1.65 nA more than the ideal one would. The wider draw of this run put no offset that close to a threshold.

   The first run of this record, with the 44-cycle schedule, gave a worst residual of 11.44 nA, a mean of 5.37 nA and 8 codes one step off. In that run +325 nA also ended at code 15 with 15.9 nA on the model, as on the transistors. A trace showed the bit-4 trial strobed while the differential input was at −0.02 mV, where it settles to about −0.24 mV, and with the column model's 2 pF halved the run ended at code 16 with 4.8 nA. The logic bench found the same error, and the schedule was changed (see Logic bench above).
