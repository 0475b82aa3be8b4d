* cm_step: input common mode through a 10 uA step of column common-mode current, with the 1 MHz signal running
.include benches/closed_loop.spice
.include benches/normal_mode.spice

* 8 uA peak of I_d, half of it on the source
iin inn inp sin(0 4u 1meg 0 0 0)

* STEP
* 10 uA more is drawn out of each input at 3 us and returned at 8 us, with 1 ns edges.
istep_p inp 0 pwl(0 0 3u 0 3.001u 10u 8u 10u 8.001u 0)
istep_n inn 0 pwl(0 0 3u 0 3.001u 10u 8u 10u 8.001u 0)

.control
set num_threads=1
save inp inn vcm
tran 1n 13u 0 1n
meas tran inp_min min v(inp) from=2u to=13u
meas tran inn_min min v(inn) from=2u to=13u
let input_min_v = min(inp_min, inn_min)
print input_min_v

* COMMON MODE
* Written on a 1 ns grid for meas/settling.py, which removes the 1 MHz tone and judges each edge.
linearize v(inp) v(inn) v(vcm)
let cm = (v(inp) + v(inn)) / 2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata cm_step.txt cm
.endc
