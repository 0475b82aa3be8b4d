.subckt feedback in out vss
XRF in out vss sky130_fd_pr__res_high_po w=1 l=135 $ 44 kOhm, because the 1/gm_eff feedthrough takes about 4 kOhm of the transimpedance with the icmfb paths
XCF out in sky130_fd_pr__cap_mim_m3_1 w=15 l=17 $ 0.5 pF, bandwidth at ss_hot against margin at ff_cold
.ends
