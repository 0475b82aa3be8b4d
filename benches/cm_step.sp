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
set lowest = "$&input_min_v"

* PERIOD AVERAGE
* The signal leaves a few mV of ripple on the input common mode in steady state, which the loop is not
* meant to remove. The step is judged on the common mode averaged over one signal period, centred on
* each point of a 1 ns grid.
linearize v(inp) v(inn) v(vcm)
let cm = (v(inp) + v(inn)) / 2 - v(vcm)
let area = integ(cm)
let last = length(cm) - 1
let average = (area[1000, last] - area[0, last - 1000]) / 1u
let centre = time[500, last - 500]

* SETTLING
* The last time after each edge that the averaged common mode lies more than 5 mV from its level over
* the last half period before the next edge (centres of 7 us to 7.5 us and 12 us to 12.5 us).
let window_up = (centre ge 7u) and (centre le 7.5u)
let window_down = (centre ge 12u) and (centre le 12.5u)
let final_up = mean(average * window_up) / mean(window_up)
let final_down = mean(average * window_down) / mean(window_down)
let out_up = (abs(average - final_up) gt 5m) and (centre ge 3u) and (centre le 7.5u)
let out_down = (abs(average - final_down) gt 5m) and (centre ge 8u) and (centre le 12.5u)
if vecmax(out_up) = 0 or vecmax(out_down) = 0
  echo "error: a step never left the 5 mV band, so the bench did not see it"
  quit 1
end
let settle_up_us = (vecmax(centre * out_up) - 3u) * 1e6
let settle_down_us = (vecmax(centre * out_down) - 8u) * 1e6
let settle_us = max(settle_up_us, settle_down_us)
let input_min_v = $lowest
let final_up_mv = final_up * 1e3
let final_down_mv = final_down * 1e3
let final_error_mv = max(abs(final_up_mv), abs(final_down_mv))
print input_min_v settle_up_us settle_down_us settle_us final_up_mv final_down_mv final_error_mv
.endc
