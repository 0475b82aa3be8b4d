* strobe_comp: delay from the strobe pin through the two kit inverters and the comparator to comp
.param input_mv=1
.csparam input_mv={input_mv}

* STROBE
* The strobe pin is driven with 0.1 ns edges, faster than the flow's output buffer gives, and the
* buffered strobe carries no wire load, as in the column's top, so the minimum is not overstated.
* Strobe rises at 40 ns and every 100 ns after.
vdd vdd 0 {vdd}
vstrobe strobe 0 pulse(0 {vdd} 40n 0.1n 0.1n 49.9n 100n)
xbst0 strobe 0 0 vdd vdd strobe_b sky130_fd_sc_hd__inv_1
xbst1 strobe_b 0 0 vdd vdd strobe_i sky130_fd_sc_hd__inv_1

* INPUTS
* The differential is -d, +d, +d, -d, -d (d = input_mv) over the five strobes, changed while strobe is
* low. The first strobe only settles the hold latch, which the operating point can leave on its saddle.
* Each input comes through 10 kOhm into 1 pF, as in the comparator's unit bench.
vcm cm 0 0.9
vstep_p drive_p cm pwl(0 {-input_mv * 0.5m} 95n {-input_mv * 0.5m} 96n {input_mv * 0.5m}
+ 295n {input_mv * 0.5m} 296n {-input_mv * 0.5m})
vstep_n drive_n cm pwl(0 {input_mv * 0.5m} 95n {input_mv * 0.5m} 96n {-input_mv * 0.5m}
+ 295n {-input_mv * 0.5m} 296n {input_mv * 0.5m})
rsource_p drive_p inp 10k
rsource_n drive_n inn 10k
cload_p inp 0 1p
cload_n inn 0 1p

xcomparator vdd 0 inp inn strobe_i comp comparator

* COMP LOAD
* The flow buffers the comp pin with a clkdlybuf4s15_1 (2.2 fF), and about 100 um of metal 2 reaches it.
cpin_comp comp 0 2.2f
cw_comp comp 0 10f

.control
set num_threads=1
save strobe comp vdd
tran 5p 500n
let half = v(vdd)[0] / 2
set half = "$&half"

* DECISIONS
let first = -1
let plus = -1
let minus = -1
meas tran first find v(comp) at=90n
meas tran plus find v(comp) at=290n
meas tran minus find v(comp) at=490n
if first lt -0.5 or plus lt -0.5 or minus lt -0.5
  echo "error: comp not found in the transient"
  quit 1
end
if first gt $half or plus lt $half or minus gt $half
  echo "error: wrong decision at $&input_mv mV"
  quit 1
end

* DELAYS
* Both edges of comp are taken from 20 ns before their strobe, so an edge ahead of strobe reads negative.
let strobe_rise_at = -1
let strobe_fall_at = -1
let rise_at = -1
let fall_at = -1
meas tran strobe_rise_at when v(strobe)=$half rise=2
meas tran strobe_fall_at when v(strobe)=$half rise=4
meas tran rise_at when v(comp)=$half rise=1 from=120n to=190n
meas tran fall_at when v(comp)=$half fall=1 from=320n to=390n
if strobe_rise_at lt 0 or strobe_fall_at lt 0 or rise_at lt 0 or fall_at lt 0
  echo "error: comp did not switch after both strobes"
  quit 1
end
let delay_rise_ns = (rise_at - strobe_rise_at) * 1e9
let delay_fall_ns = (fall_at - strobe_fall_at) * 1e9
if delay_rise_ns le 0 or delay_fall_ns le 0
  echo "error: comp moved ahead of strobe"
  quit 1
end
let delay_min_ns = delay_rise_ns
let delay_max_ns = delay_fall_ns
if delay_fall_ns lt delay_rise_ns
  let delay_min_ns = delay_fall_ns
  let delay_max_ns = delay_rise_ns
end

* REPEATED DECISIONS
* comp must hold its level through a strobe that decides the same way.
let held_high = -1
let held_low = -1
meas tran held_high min v(comp) from=200n to=300n
meas tran held_low max v(comp) from=400n to=500n
let glitch_mv = 1e3 * (v(vdd)[0] - held_high)
if held_low gt glitch_mv / 1e3
  let glitch_mv = 1e3 * held_low
end

print input_mv delay_rise_ns delay_fall_ns delay_min_ns delay_max_ns glitch_mv
.endc
