* OTA, bias and DAC held at the closed-loop operating point
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vbias_sup bias_sup 0 {vdd}
ib bias_sup ibias 10u

xbias vdd 0 ibias vbn iref_dac bias
xdac vdd 0 iref_dac vip vin 0 vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd dac
xota vdd 0 vip vin oa_p oa_n oa_p oa_n vcm vbn vbs ota
cw_vbn vbn 0 20f

* Without these the DC sweeps at ff_cold needed gmin stepping at every point and took two minutes.
.nodeset v(xbias.vbp)={vdd-0.72} v(xbias.pcas)={vdd-0.9} v(iref_dac)=0.55 v(vbn)=0.62

* INPUT AND OUTPUT HOLDS
* vo sets the output difference about mid. rch holds mid at vch, and the deck raises it to 1e12 to leave
* the common mode to the OTA's own CMFB.
vd vd 0 dc 0 ac 0
vo vo 0 dc 0 ac 0
bip drive_p 0 v = 0.9 + v(vd) / 2
bin drive_n 0 v = 0.9 - v(vd) / 2
vmip drive_p vip 0
vmin drive_n vin 0
vch cm_ref 0 dc 0.9
rch cm_ref mid 1m
icm 0 mid dc 0 ac 0
bop hold_p mid v = v(vo) / 2
bon hold_n mid v = -v(vo) / 2
vmp oa_p hold_p 0
vmn oa_n hold_n 0

* DIODE-NODE PROBES
* Current sources on the OTA's own nets d1 and d2, for the PPF node's admittance
idp 0 xota.d1 dc 0 ac 0
idn 0 xota.d2 dc 0 ac 0
