wrdata layout of a DC transfer with two single-point bumps
* Half of I_d flows from inn to inp, as in model/linearity.sp. The swapped output has the bump sizes exchanged.
iin 0 x dc 0
rx x 0 1
bvod vod 0 v = 2*4e4*v(x) + 0.4e-3 + 3e-3*exp(-((v(x)-1.25e-6)/1e-10)^2) - 2e-3*exp(-((v(x)+3e-6)/1e-10)^2)
bswap swap 0 v = 2*4e4*v(x) + 0.4e-3 + 2e-3*exp(-((v(x)-1.25e-6)/1e-10)^2) - 3e-3*exp(-((v(x)+3e-6)/1e-10)^2)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iin -5u 5u 5n
let id = 2 * v("i-sweep")
let vod = v(vod)
let vod_swapped = v(swap)
wrdata linearity_dc.txt id vod vod_swapped
.endc
.end
