.subckt icmfb vdd vss inp inn sense_p sense_n vcm vbn
* SENSE AMPLIFIER
* Two pairs compare each input with vcm, and their sense-side drains share one diode, so the output
* current follows the input common mode and the difference cancels. A fall of the input common mode
* pulls the gate line down, which raises the source current into both inputs. The pairs are degenerated
* so that they stay linear over the 0.3 V of error that a step of column current leaves before the loop
* answers; an undegenerated pair at this transconductance would slew instead.
XT1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 uA off the bias line
XT2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XT1
XA1 x sense_p sa1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, low Vgs leaves the tail its headroom
XB1 g vcm sb1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XA1
XRA1 sa1 tail1 vss sky130_fd_pr__res_high_po w=0.35 l=280 $ 275 kOhm, gm of the pair 1.5 uS
XRB1 sb1 tail1 vss sky130_fd_pr__res_high_po w=0.35 l=280 $ matched to XRA1
XA2 x sense_n sa2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XA1
XB2 g vcm sb2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XA1
XRA2 sa2 tail2 vss sky130_fd_pr__res_high_po w=0.35 l=280 $ matched to XRA1
XRB2 sb2 tail2 vss sky130_fd_pr__res_high_po w=0.35 l=280 $ matched to XRA1
XLX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of the sense side
XLG g x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror into the gate line

* PROPORTIONAL-INTEGRAL NETWORK
* The amplifier's current into Rz sets the proportional gain, and Ci integrates. The zero sits near 0.6 MHz,
* below the common-mode pole of the inputs, and the gate line's own pole with Rz stays above 5 MHz.
XRZ g pi vss sky130_fd_pr__res_high_po w=0.69 l=261 $ 120 kOhm
XCI pi vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, zero near 0.8 MHz; a MOS cap would lose its inversion at the ends of the gate range

* WIND-UP CLAMP
* Once the sources are off, XCH holds the gate line a threshold above vcm, so a return of the current
* finds the line near its working range. Below, the amplifier's own swing bounds the line, where the
* degeneration limits each source to about 40 uA.
XCH vss vcm g vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ upper clamp

* CURRENT PATHS
* Each input gets a degenerated PMOS source from the one gate line and a fixed sink off the bias line. The
* sources carry 5 uA to 20 uA over the range. Degeneration of about 0.3 V at the top of the range makes
* the poly resistors set the match and holds the loop gain within 1.5 times over the range.
XRSP vdd s_p vss sky130_fd_pr__res_high_po w=6.6 l=166 $ 8 kOhm, 1100 um2 for 0.11 % match
XRSN vdd s_n vss sky130_fd_pr__res_high_po w=6.6 l=166 $ matched to XRSP
XSP inp g s_p vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source into inp, small gate for the line pole
XSN inn g s_n vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XSP
XKP_1 inp vbn kp vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink of 10 uA, two tail units in series
XKP_2 kp vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XKP_3 inp vbn kp vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ second string
XKP_4 kp vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XKN_1 inn vbn kn vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XKP
XKN_2 kn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XKN_3 inn vbn kn vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
XKN_4 kn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit
.ends
