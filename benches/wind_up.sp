* wind_up: recovery of the input common mode from push_ua pushed into each input (10 uA is twice the range), with the 1 MHz signal running
.include benches/closed_loop.spice
.include benches/normal_mode.spice

* 8 uA peak of I_d, half of it on the source
iin inn inp sin(0 4u 1meg 0 0 0)

* OVERLOAD
* push_ua is pushed into each input from 2 us to 8 us, with 1 ns edges. The gate line stops moving about
* 2 us after the first edge at every corner, so the return starts from the loop's end of travel, or from
* the clamp where the source is asked for less than its floor.
.param push_ua=10
ipush_p 0 inp pwl(0 0 2u 0 2.001u {push_ua*1e-6} 8u {push_ua*1e-6} 8.001u 0)
ipush_n 0 inn pwl(0 0 2u 0 2.001u {push_ua*1e-6} 8u {push_ua*1e-6} 8.001u 0)

.control
set num_threads=1
save inp inn vcm xdut.xicm.g
tran 1n 13u 0 1n
meas tran gate_line_v find v(xdut.xicm.g) at=7.99u
meas tran inp_min min v(inp) from=8u to=13u
meas tran inn_min min v(inn) from=8u to=13u
let input_min_v = min(inp_min, inn_min)
print input_min_v

* COMMON MODE
linearize v(inp) v(inn) v(vcm)
let cm = (v(inp) + v(inn)) / 2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata wind_up.txt cm
.endc
