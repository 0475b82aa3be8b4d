* The comparator's hold latch has a symmetric saddle that the operating point can land on,
* and a noiseless transient never leaves it. A nodeset starts it in one of its stable states.
.nodeset v(xdut.xcomp.hold_p)=0 v(xdut.xcomp.hold_n)={vdd}

* The loop has a second, dead operating point with every node low (the start-up guard ends it in a
* transient), so the solver is pointed at the normal one.
.nodeset v(inp)=0.9 v(inn)=0.9 v(outp)=0.9 v(outn)=0.9 v(xdut.oa_p)=0.9 v(xdut.oa_n)=0.9

* At ff_cold the bias block's PMOS cascode reference defeats Newton, gmin and source stepping from a cold
* start, and the calibration deck then fell back to a transient operating point. Its nodes are pointed at
* their typical levels below vdd.
.nodeset v(xdut.xbias.vbp)={vdd-0.72} v(xdut.xbias.pcas)={vdd-0.9} v(xdut.iref_dac)=0.55 v(xdut.vbn)=0.62
