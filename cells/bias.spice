.subckt bias vdd vss ibias vbn iref_dac
* NMOS CASCODE MIRROR
* The resistor sets the cascode gate 0.2 V above the mirror gate, so XN1 keeps about 0.2 V of drain voltage.
XR1 ibias vbn vss sky130_fd_pr__res_high_po w=1 l=60
XNC1 vbn ibias xn1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, short L for headroom
XN1 xn1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit of the OTA tail, same L and W/L

* PMOS REFERENCE
XN2 xn2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of XN1, 10 uA
XNC2 pcas ibias xn2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of XNC1
XR2 vbp pcas vss sky130_fd_pr__res_high_po w=1 l=60
* XP1 is ten separate copies of XP3. One ten-finger device moved the 1/10 ratio from 0.97 at ss_cold to 1.04 at
* ff_cold, because the kit's models treat nf=10 and nf=1 differently by corner. The cascode only sets the drain
* voltage and stays one device. Ten cascode copies made the THD deck's operating point fall back to a transient
* one at ff_cold.
XPC1 vbp pcas xp1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=12 nf=10 ad=3.48 as=3.48 pd=30.96 ps=30.96 $ cascode, 1.2 um fingers like XPC3
XP1_1 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_2 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_3 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_4 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_5 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_6 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_7 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_8 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_9 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3
XP1_10 xp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ copy of XP3

* DAC REFERENCE, 1 uA
XP3 xp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 1/10 of the XP1 copies
XPC3 iref_dac pcas xp3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.2 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ cascode, one finger of XPC1
.ends
