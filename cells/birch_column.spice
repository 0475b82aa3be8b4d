.subckt birch_column vdd vss inp inn outp outn vcm ibias cal equalize strobe trim0 trim1 trim2 trim3 trim4 trim5 comp
* CORE
xbias vdd vss ibias vbn iref_dac bias
xota vdd vss inp inn oa_p oa_n oa_p oa_n vcm vbn vbs ota
xicm vdd vss inp inn inp inn vcm vbn icmfb
xfbp inp outn vss feedback $ current into inp pulls outn down
xfbn inn outp vss feedback
xdac vdd vss iref_dac inp inn cal_i cal_ib trim0_i trim1_i trim2_i trim3_i trim4_i trim5_i trim0_ib trim1_ib trim2_ib trim3_ib trim4_ib trim5_ib dac
xcomp vdd vss oa_p oa_n strobe_i comp comparator

* GATES
* The pins sit on the resistor side of the run gates, so the gates are inside the loop and their Ron leaves the transfer.
xrunp oa_p outp cal_ib cal_i vdd vss tgate
xrunn oa_n outn cal_ib cal_i vdd vss tgate
xcalp outp vcm cal_i cal_ib vdd vss tgate
xcaln outn vcm cal_i cal_ib vdd vss tgate
xeq oa_p oa_n eq_i eq_ib vdd vss tgate

* LOGIC BUFFERS
xbcal0 cal vss vss vdd vdd cal_ib sky130_fd_sc_hd__inv_1
xbcal1 cal_ib vss vss vdd vdd cal_i sky130_fd_sc_hd__inv_1
xbeq0 equalize vss vss vdd vdd eq_ib sky130_fd_sc_hd__inv_1
xbeq1 eq_ib vss vss vdd vdd eq_i sky130_fd_sc_hd__inv_1
xbst0 strobe vss vss vdd vdd strobe_b sky130_fd_sc_hd__inv_1
xbst1 strobe_b vss vss vdd vdd strobe_i sky130_fd_sc_hd__inv_1
xbt00 trim0 vss vss vdd vdd trim0_ib sky130_fd_sc_hd__inv_1
xbt01 trim0_ib vss vss vdd vdd trim0_i sky130_fd_sc_hd__inv_1
xbt10 trim1 vss vss vdd vdd trim1_ib sky130_fd_sc_hd__inv_1
xbt11 trim1_ib vss vss vdd vdd trim1_i sky130_fd_sc_hd__inv_1
xbt20 trim2 vss vss vdd vdd trim2_ib sky130_fd_sc_hd__inv_1
xbt21 trim2_ib vss vss vdd vdd trim2_i sky130_fd_sc_hd__inv_1
xbt30 trim3 vss vss vdd vdd trim3_ib sky130_fd_sc_hd__inv_1
xbt31 trim3_ib vss vss vdd vdd trim3_i sky130_fd_sc_hd__inv_1
xbt40 trim4 vss vss vdd vdd trim4_ib sky130_fd_sc_hd__inv_1
xbt41 trim4_ib vss vss vdd vdd trim4_i sky130_fd_sc_hd__inv_1
xbt50 trim5 vss vss vdd vdd trim5_ib sky130_fd_sc_hd__inv_1
xbt51 trim5_ib vss vss vdd vdd trim5_i sky130_fd_sc_hd__inv_1

* ESTIMATED WIRE LOADS
* Routing between blocks, estimated for the first floorplan (about 100 um of metal 2 per net at 0.1 fF/um,
* more on the long runs). The OTA core's own wiring comes from its extraction, so no estimate sits inside it.
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_oap oa_p vss 15f
cw_oan oa_n vss 15f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vcm vcm vss 30f
cw_vbn vbn vss 20f
.ends
