* The comparator's hold latch and the loop's dead operating point need the same nodesets as in the
* transistor benches. The model has no bias block, so its nodesets are left out.
.nodeset v(xdut.xcomp.hold_p)=0 v(xdut.xcomp.hold_n)={vdd}
.nodeset v(inp)=0.9 v(inn)=0.9 v(outp)=0.9 v(outn)=0.9 v(xdut.oa_p)=0.9 v(xdut.oa_n)=0.9
