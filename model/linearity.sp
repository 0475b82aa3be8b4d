* linearity: closed-loop DC transfer over +-10 uA of column current
.include benches/closed_loop.spice
.include benches/normal_mode.spice

* Half of I_d flows from inn to inp, so I_d = 2 * i(iin)
iin inn inp dc 0

.control
set num_threads=1
save outp outn
dc iin -5u 5u 5n
let id = 2 * v("i-sweep")
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt id vod
.endc
