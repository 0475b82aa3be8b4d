.subckt dac vdd vss iref inp inn cal cal_b trim0 trim1 trim2 trim3 trim4 trim5 trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b

* UNIT SINKS
* Every unit is W=1 L=20 (20 um2) and runs near 10 nA in moderate inversion (gm/Id about 21 /V).
* The kit gives 0.9 mV of threshold sigma for this area, so a unit has 1.9% current sigma and the
* code 31 to 32 step has 3 nA sigma of I_d. Bits are built from repeated units, never from wider devices,
* because the kit's threshold shift depends on W at the slow and fast corners.
XU0_1 sink0 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

XU1_1 sink1 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU1_2 sink1 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

XU2_1 sink2 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU2_2 sink2 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU2_3 sink2 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU2_4 sink2 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

XU3_1 sink3 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU3_2 sink3 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU3_3 sink3 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU3_4 sink3 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU3_5 sink3 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU3_6 sink3 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU3_7 sink3 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU3_8 sink3 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

XU4_1 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_2 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_3 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_4 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_5 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_6 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_7 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_8 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_9 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_10 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_11 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_12 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_13 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_14 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_15 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU4_16 sink4 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

XU5_1 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_2 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_3 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_4 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_5 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_6 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_7 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_8 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_9 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_10 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_11 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_12 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_13 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_14 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_15 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_16 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_17 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_18 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_19 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_20 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_21 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_22 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_23 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_24 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_25 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_26 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_27 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_28 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_29 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_30 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_31 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XU5_32 sink5 iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* REFERENCE
* The diode is 100 separate units, so it has the units' narrow-width shift at every corner. A unit then carries
* 1.026/100 of the 1 uA reference, a little more than 1/100 because its drain sits at 0.9 V and the diode's at
* 0.54 V. The gate line carries 12 pF, so its time constant is 0.56 us at tt and 0.64 us at ss_hot.
* Keep the reference after the units. Placed first, it made the whole circuit's operating point fall back to a
* transient one at ff_cold, where the bias block's PMOS cascodes already need source stepping.
XREF_1 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_2 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_3 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_4 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_5 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_6 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_7 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_8 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_9 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_10 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_11 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_12 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_13 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_14 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_15 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_16 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_17 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_18 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_19 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_20 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_21 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_22 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_23 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_24 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_25 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_26 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_27 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_28 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_29 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_30 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_31 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_32 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_33 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_34 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_35 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_36 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_37 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_38 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_39 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_40 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_41 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_42 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_43 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_44 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_45 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_46 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_47 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_48 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_49 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_50 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_51 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_52 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_53 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_54 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_55 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_56 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_57 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_58 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_59 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_60 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_61 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_62 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_63 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_64 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_65 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_66 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_67 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_68 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_69 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_70 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_71 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_72 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_73 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_74 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_75 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_76 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_77 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_78 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_79 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_80 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_81 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_82 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_83 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_84 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_85 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_86 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_87 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_88 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_89 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_90 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_91 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_92 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_93 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_94 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_95 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_96 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_97 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_98 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_99 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XREF_100 iref iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* STEERING
* A set bit sinks from inn, a cleared bit from inp. The lvt switches are minimum size for the low bits to keep
* the injected charge small. From bit 3 up their width doubles with the bit, because at ss_cold the drop across a
* minimum switch at 320 nA lowers the bit 5 drains by 0.1 V, which moves the major carry by 2 nA of I_d.
XN0 inn trim0 sink0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small injection
XP0 inp trim0_b sink0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small injection
XN1 inn trim1 sink1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small injection
XP1 inp trim1_b sink1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small injection
XN2 inn trim2 sink2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small injection
XP2 inp trim2_b sink2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small injection
XN3 inn trim3 sink3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drop near the lower bits
XP3 inp trim3_b sink3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drop near the lower bits
XN4 inn trim4 sink4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drop near the lower bits
XP4 inp trim4_b sink4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drop near the lower bits
XN5 inn trim5 sink5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drop near the lower bits
XP5 inp trim5_b sink5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drop near the lower bits

* CENTRING UNIT
* The extra unit keeps conducting into vdd outside calibration. Its gate load and current then never change,
* so the shared gate line and the inputs see no step when cal toggles.
XUC sink_cal iref vss vss sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XNC inp cal sink_cal vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small injection
XPC vdd cal_b sink_cal vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the inp switch

.ends dac
