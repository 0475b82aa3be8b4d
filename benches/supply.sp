* supply: current from vdd in normal operation, zero column current
.include benches/closed_loop.spice
.include benches/normal_mode.spice

* The comparator's hold latch keeps its last decision in operation. At ff_cold the operating point
* lands on the latch's saddle despite the nodeset, and 130 uA then flow through it for the whole
* transient, so its state is forced for the operating point and released in the transient.
.ic v(xdut.xcomp.hold_p)=0 v(xdut.xcomp.hold_n)={vdd}

.control
set num_threads=1
save vdd#branch
tran 10n 4u 0 10n
meas tran ivdd avg i(vdd) from=2u to=4u
let idd_ua = -ivdd * 1e6
print idd_ua
.endc
