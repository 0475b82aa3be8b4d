.subckt icmfb vdd vss inp inn sense_p sense_n vcm vbn
* SENSE AMPLIFIER
* Two pairs compare each input with vcm. The sense-side drains share the diode XLX, whose mirror XLG drives the
* gate line against the vcm-side drains, so the line follows the input common mode and the difference cancels.
* Degenerated, the pairs keep their transconductance within 15 % of its value at vcm from 0.3 V below vcm to
* 0.4 V above it (ss_hot), so a step of column current does not make them slew.
XT1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.3 uA off the bias line
XT2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XT1
XA1 x sense_p sa1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low Vgs, which leaves the tail 0.25 V against its 0.17 V saturation voltage at ss_hot
XB1 g vcm sb1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XA1
XRA1 sa1 tail1 vss sky130_fd_pr__res_high_po w=0.35 l=280 $ 275 kOhm, about 2.5 uS a pair at vcm
XRB1 sb1 tail1 vss sky130_fd_pr__res_high_po w=0.35 l=280 $ matched to XRA1
XA2 x sense_n sa2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XA1
XB2 g vcm sb2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XA1
XRA2 sa2 tail2 vss sky130_fd_pr__res_high_po w=0.35 l=280 $ matched to XRA1
XRB2 sb2 tail2 vss sky130_fd_pr__res_high_po w=0.35 l=280 $ matched to XRA1
XLX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the sense side, Vdsat near 0.2 V at ff, 85 C; the area divides the mirror's own share of the input common mode's spread by the square root of 2
XLG g x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror into the gate line; with the line at 1.28 V at 1.71 V it keeps 0.43 V against its 0.2 V Vdsat, and the loop's DC gain with it

* PROPORTIONAL-INTEGRAL NETWORK
* The amplifier's current into Rz sets the proportional gain, and Ci integrates. The zero sits near 0.8 MHz,
* at the common-mode pole of the inputs. The gate line carries about 0.15 pF, so its pole with Rz is near 8 MHz.
XRZ g pi vss sky130_fd_pr__res_high_po w=0.69 l=261 $ 120 kOhm
XCI pi vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, zero near 0.8 MHz; a MOS cap would lose its inversion at the ends of the gate range

* WIND-UP CLAMP
* A small copy of the source compares its current with a fixed sink. Once the source falls below about 2.4 uA
* (twelve times the sink), under the 10 uA floor of the range, the copy loses to the sink, cn falls and XCH
* holds the gate line there, so the source stays on and the line has little way back after an overload.
* The clamp follows the source's own threshold, where a clamp to vcm leaked into the working range at ff, 85 C.
XCC cn g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of one 12th of the source, 0.8 uA at the floor of the range
XCR cn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.2 uA off the bias line
XCH vss cn g vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp, off while cn sits near vdd; low Vt so that it sinks the sense mirror's 2.6 uA at the copy's level at ss_cold

* CURRENT PATHS
* One PMOS source and one sink meet at the drive node, and two matched poly resistors carry the difference
* into the inputs, so only the resistors' match sets how the current splits (0.09 % sigma between paths).
* The sink is a 20 uA floor that keeps the source between 10 uA and 40 uA over the range. The drive node
* reaches 1.28 V at ss_hot with 10 uA out, so the degeneration stops at 0.1 V to leave the source
* in saturation. The 60 kOhm between the inputs raises the noise gain of the OTA's offset and noise.
XRS vdd s vss sky130_fd_pr__res_high_po w=5.73 l=36 $ 2 kOhm, 0.1 V at the top of the range
XS_1 drive g s vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two units, small gate for the line pole
XS_2 drive g s vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit
XK_1 drive vbn k1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ floor of 20 uA, four strings of two tail units
XK_2 k1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XK_3 drive vbn k2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XK_4 k2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XK_5 drive vbn k3 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XK_6 k3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XK_7 drive vbn k4 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XK_8 k4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XRP_1 drive rp1 vss sky130_fd_pr__res_high_po w=5.73 l=135 $ 30 kOhm in four segments, 3090 um2 a path
XRP_2 rp1 rp2 vss sky130_fd_pr__res_high_po w=5.73 l=135 $ segment
XRP_3 rp2 rp3 vss sky130_fd_pr__res_high_po w=5.73 l=135 $ segment
XRP_4 rp3 inp vss sky130_fd_pr__res_high_po w=5.73 l=135 $ segment
XRN_1 drive rn1 vss sky130_fd_pr__res_high_po w=5.73 l=135 $ matched to XRP
XRN_2 rn1 rn2 vss sky130_fd_pr__res_high_po w=5.73 l=135 $ segment
XRN_3 rn2 rn3 vss sky130_fd_pr__res_high_po w=5.73 l=135 $ segment
XRN_4 rn3 inn vss sky130_fd_pr__res_high_po w=5.73 l=135 $ segment
.ends
