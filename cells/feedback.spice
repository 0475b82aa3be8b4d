.subckt feedback in out vss
XRF in out vss sky130_fd_pr__res_high_po w=1 l=132 $ 43 kOhm, because the 1/gm_eff feedthrough times the noise gain of the icmfb paths takes about 3 kOhm of the transimpedance
XCF out in sky130_fd_pr__cap_mim_m3_1 w=15 l=16.3 $ 0.48 pF, centred between the bandwidth at ss_hot with Cf 15 % high and the margin at ff_cold with Cf 15 % low
.ends
