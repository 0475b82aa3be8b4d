.subckt ota vdd vss vip vin oa_p oa_n sense_p sense_n vcm vbn vbs
* INPUT PAIR AND TAIL
* Every ratioed device in this cell is built from repeated unit instances. The kit shifts the threshold
* by instance width at the slow and fast corners, so a W=3.2 nf=4 device carries 3.90 to 4.18 times a W=0.8 one.
XM1_1 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm about 490 uS at 35 uA, eight units (64 um2), because more gm refers less of the loads' mismatch to the input
XM1_2 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM1_3 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM1_4 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM1_5 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM1_6 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM1_7 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM1_8 d1 vip tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM2_1 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM1
XM2_2 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM2_3 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM2_4 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM2_5 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM2_6 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM2_7 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM2_8 d2 vin tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM0_1 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ seven units of the bias mirror, 70 uA
XM0_2 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XM0_3 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XM0_4 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XM0_5 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XM0_6 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XM0_7 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit

* PPF LOADS
* Units of W=0.8 L=0.8 keep the diode-node capacitance low, which holds the main-loop phase margin
* above 60 degrees at every corner. Half the total width gains another degree but costs 5 dB of HD3 at ss_hot.
XM3_1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ diode, ten units, 22 uA
XM3_2 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM3_3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM3_4 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM3_5 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM3_6 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM3_7 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM3_8 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM3_9 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM3_10 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_1 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ matched to XM3
XM4_2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_5 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_6 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_7 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_8 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_9 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM4_10 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM7_1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ six units, alpha = 0.6 of XM3
XM7_2 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM7_3 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM7_4 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM7_5 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM7_6 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM8_1 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ matched to XM7
XM8_2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM8_3 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM8_4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM8_5 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM8_6 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit

* OUTPUT MIRRORS
XM5_1 oa_p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ eight units, B = 0.8 of XM3
XM5_2 oa_p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM5_3 oa_p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM5_4 oa_p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM5_5 oa_p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM5_6 oa_p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM5_7 oa_p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM5_8 oa_p d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM6_1 oa_n d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ matched to XM5, mirrors XM4
XM6_2 oa_n d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM6_3 oa_n d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM6_4 oa_n d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM6_5 oa_n d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM6_6 oa_n d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM6_7 oa_n d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM6_8 oa_n d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit

* OUTPUT SINKS AND CMFB SENSORS
XM9_1 oa_p vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units at low overdrive, so the sensors steer the sink current
XM9_2 oa_p vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9_3 oa_p vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9_4 oa_p vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9_5 oa_p vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9_6 oa_p vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9_7 oa_p vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9_8 oa_p vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM10_1 oa_n vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM9
XM10_2 oa_n vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM10_3 oa_n vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM10_4 oa_n vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM10_5 oa_n vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM10_6 oa_n vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM10_7 oa_n vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM10_8 oa_n vbs cs vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM11_1 cs sense_p vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt, triode near 0.12 V, L = 1.5 lifts the sensor node and cuts the CM error of a current mismatch
XM11_2 cs sense_p vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM11_3 cs sense_p vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM11_4 cs sense_p vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM12_1 cs sense_n vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM11
XM12_2 cs sense_n vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM12_3 cs sense_n vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM12_4 cs sense_n vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* CMFB REPLICA AT VCM
* Eight mirror units from each diode node feed a full-scale copy of the sinks and sensors, so the sinks
* follow the sources at every corner. The replica PMOS drains straight into vbs, which the longer sensors
* hold about 0.06 V below the outputs. The mirror units lose 1 % of current for each 0.08 V of extra drain
* voltage, so this leaves about 1 mV of output common mode at tt. The PMOS mirror units set most of the
* output common mode under mismatch, about 0.7 mV for each mV of one group's threshold shift. Sensors of
* L = 2 would cut that to 0.6 mV, but at ss_cold they cost 2 dB of THD and a quarter of the tracking of vcm.
* vbs is a port only for probing.
XM15_1 vbs d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ eight units, full scale of XM5 for matching
XM15_2 vbs d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM15_3 vbs d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM15_4 vbs d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM15_5 vbs d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM15_6 vbs d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM15_7 vbs d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM15_8 vbs d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM16_1 vbs d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ eight units, full scale of XM6
XM16_2 vbs d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM16_3 vbs d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM16_4 vbs d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM16_5 vbs d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM16_6 vbs d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM16_7 vbs d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM16_8 vbs d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ unit
XM9R_1 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteen units, full scale of XM9 and XM10
XM9R_2 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_3 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_4 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_5 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_6 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_7 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_8 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_9 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_10 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_11 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_12 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_13 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_14 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_15 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM9R_16 vbs vbs csr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XM13_1 csr vcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units, full scale of XM11 and XM12
XM13_2 csr vcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM13_3 csr vcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM13_4 csr vcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM13_5 csr vcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM13_6 csr vcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM13_7 csr vcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
XM13_8 csr vcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* START-UP GUARD
* While both outputs sit below about 0.45 V the sense node floats high and pulls the diode nodes down,
* which turns the output mirrors on. In normal operation the sense node sits at vss and the guard leaks picoamperes.
XMG5 sg_mid vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, needs no bias
XMG6 sg vss sg_mid vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second half of the pull-up
XMG3 sg oa_p vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sense
XMG4 sg oa_n vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output sense
XMG1 d1 sg vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick
XMG2 d2 sg vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick
.ends
