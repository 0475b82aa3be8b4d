* path_match: match of the two icmfb current paths, matched poly paths against large cascoded PMOS sources

* POLY PATHS
* The icmfb paths as drawn, from one driven node at 1.1 V into two inputs held at 0.9 V.
vdrive drive 0 1.1
vinp_r inp_r 0 0.9
vinn_r inn_r 0 0.9
xrp_1 drive rp1 0 sky130_fd_pr__res_high_po w=5.73 l=90
xrp_2 rp1 rp2 0 sky130_fd_pr__res_high_po w=5.73 l=90
xrp_3 rp2 rp3 0 sky130_fd_pr__res_high_po w=5.73 l=90
xrp_4 rp3 inp_r 0 sky130_fd_pr__res_high_po w=5.73 l=90
xrn_1 drive rn1 0 sky130_fd_pr__res_high_po w=5.73 l=90
xrn_2 rn1 rn2 0 sky130_fd_pr__res_high_po w=5.73 l=90
xrn_3 rn2 rn3 0 sky130_fd_pr__res_high_po w=5.73 l=90
xrn_4 rn3 inn_r 0 sky130_fd_pr__res_high_po w=5.73 l=90

* CASCODED SOURCES
* Two PMOS sources of 480 um2 each (four units of W=10 L=12), the size that a 0.16 % match needs by
* Pelgrom's law at 0.35 V of overdrive, each under a cascode, from one gate line set by a 20 uA diode.
vdd vdd 0 {vdd}
vcas cas 0 0.3
iref gate 0 20u
xd_1 gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xd_2 gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xd_3 gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xd_4 gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xsp_1 sp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xsp_2 sp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xsp_3 sp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xsp_4 sp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xsn_1 sn gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xsn_2 sn gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xsn_3 sn gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xsn_4 sn gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=12 W=10 nf=1
xcp inp_s cas sp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1
xcn inn_s cas sn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1
vinp_s inp_s 0 0.9
vinn_s inn_s 0 0.9

.control
set num_threads=1
op
let i_r = (i(vinp_r) + i(vinn_r)) / 2
let res_mismatch_pct = 100 * (i(vinp_r) - i(vinn_r)) / i_r
let i_s = (i(vinp_s) + i(vinn_s)) / 2
let source_mismatch_pct = 100 * (i(vinp_s) - i(vinn_s)) / i_s
let source_ua = -1e6 * i_s
let path_ua = -1e6 * i_r
print res_mismatch_pct path_ua source_mismatch_pct source_ua
show m.xsp_1.msky130_fd_pr__pfet_01v8_lvt : cgg vgs vdsat
.endc
