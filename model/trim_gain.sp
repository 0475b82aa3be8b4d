* trim_gain: OTA input voltage per DAC unit in calibration mode, on the model
.include benches/closed_loop.spice

* CALIBRATION MODE AT CODES 0 AND 63
vlcal lcal 0 {vdd}
vleq leq 0 {vdd}
vlst lst 0 0
vlt lt 0 0
rlcal lcal cal 1k
rleq leq equalize 1k
rlst lst strobe 1k
rlt0 lt trim0 1k
rlt1 lt trim1 1k
rlt2 lt trim2 1k
rlt3 lt trim3 1k
rlt4 lt trim4 1k
rlt5 lt trim5 1k

.control
set num_threads=1
op
let vid_low = v(inp) - v(inn)
set vid_low = "$&vid_low"
let high = v(vdd)
set high = "$&high"
alter vlt dc = $high
op
let vid_high = v(inp) - v(inn)
let volts_per_unit = (vid_high - $vid_low) / 126
print volts_per_unit
.endc
