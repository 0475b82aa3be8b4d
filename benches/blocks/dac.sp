dac unit bench: sink per code, centring unit, major carry over 10 mismatch seeds

* CORNER
* Edit the section, temperature and supply together. The deck sets no .option seed, because on every
* mc_source it would override the seed that the control block gives.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param supply=1.8

.include ../../cells/dac.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {supply}
Iref vdd iref DC 1u

* VIRTUAL GROUNDS
Vinp inp 0 0.9
Vinn inn 0 0.9

* CODE AND CAL
Vcal cal 0 0
Vcal_b cal_b 0 {supply}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vtrim0_b trim0_b 0 {supply}
Vtrim1_b trim1_b 0 {supply}
Vtrim2_b trim2_b 0 {supply}
Vtrim3_b trim3_b 0 {supply}
Vtrim4_b trim4_b 0 {supply}
Vtrim5_b trim5_b 0 {supply}

Xdac vdd 0 iref inp inn cal cal_b trim0 trim1 trim2 trim3 trim4 trim5
+ trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b dac

.control
set num_threads=1
set total = 0
set square = 0

foreach seed 1 2 3 4 5 6 7 8 9 10
  setseed $seed
  mc_source
  op
  let high = v(vdd)
  if length(high) = 0
    echo "error: no operating point at seed $seed"
    quit 1
  end
  set high = "$&high"

  * SINK PER CODE
  * Differential sink is the current taken from inn minus the current taken from inp.
  foreach code 0 31 32 63
    foreach bit 0 1 2 3 4 5
      let level = $high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
      let level_b = $high - level
      alter vtrim$bit dc = $&level
      alter vtrim{$bit}_b dc = $&level_b
    end
    op
    let sink = i(vinp) - i(vinn)
    if length(sink) = 0
      echo "error: no operating point at seed $seed, code $code"
      quit 1
    end
    set sink_$code = "$&sink"
    let lowest = v(xdac.sink0)
    foreach bit 1 2 3 4 5
      if v(xdac.sink$bit) lt lowest
        let lowest = v(xdac.sink$bit)
      end
    end
    echo "lowest_drain_v_{$seed}_$code = $&lowest"
  end

  * CENTRING UNIT
  * Taken at code 63, where every bit sinks from inn, so inp carries only the centring unit.
  let inp_off = -i(vinp)
  set inp_off = "$&inp_off"
  let gate = v(iref)
  echo "gate_v_$seed = $&gate"
  alter vcal dc = $high
  alter vcal_b dc = 0
  op
  let centring_na = (-i(vinp) - $inp_off) * 1e9
  echo "centring_na_$seed = $&centring_na"

  * STEPS
  let lsb = ($sink_63 - $sink_0) / 63
  let carry = $sink_32 - $sink_31
  let lsb_na = lsb * 1e9
  let carry_na = carry * 1e9
  echo "lsb_na_$seed = $&lsb_na"
  echo "carry_na_$seed = $&carry_na"
  if lsb lt 10n or lsb gt 30n
    echo "error: code step out of range at seed $seed"
    quit 1
  end
  let total = $total + carry_na
  let square = $square + carry_na^2
  set total = "$&total"
  set square = "$&square"
end

* CARRY SPREAD
* Sample sigma over the 10 seeds.
let carry_mean_na = $total / 10
let carry_sigma_na = sqrt(($square - 10 * carry_mean_na^2) / 9)
echo "carry_mean_na = $&carry_mean_na"
echo "carry_sigma_na = $&carry_sigma_na"
if carry_sigma_na gt 5
  echo "error: major carry sigma above 5 nA"
  quit 1
end
quit 0
.endc
.end
