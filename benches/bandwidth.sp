* bandwidth: closed-loop transimpedance with the column model
.include benches/closed_loop.spice
.include benches/normal_mode.spice

* ac 0.5 on the source is 1 A of I_d
iin inn inp dc 0 ac 0.5

.control
set num_threads=1
save outp outn
ac dec 50 1k 200meg
let zt = mag(v(outp) - v(outn))
let zt_db = db(zt)
set wr_singlescale
set wr_vecnames
wrdata closed_loop.txt zt_db
meas ac zt_low find zt_db at=10k
let zt_3db = zt_low - 3
meas ac f3db when zt_db=zt_3db fall=1
meas ac zt_peak max zt_db
let bw_mhz = f3db / 1e6
let peaking_db = zt_peak - zt_low
let zt_kohm = 10^(zt_low/20) / 1e3
print bw_mhz peaking_db zt_kohm
.endc
