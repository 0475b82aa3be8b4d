#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import extract, fit

CODES = 64
UNITS_PER_STEP = 2             # a code step moves I_d by 2 I_u
MARGIN_UNITS = 0.3             # distance of each case from its threshold, in I_u of I_d
SCHEDULE_CYCLES = 48           # 2 synchroniser, 1 start, 4 settle, 40 of the six bits, 1 finish
CLOCK_PERIOD = 100e-9
ENABLE_TO_EDGE = 30e-9         # cal_en crosses vdd/2 at 1.5205 us, the clock at 1.5505 us
DONE_WINDOW = 5e-9             # bridge and cosimulation delays after the edge


def ideal_code(offset_units):
    """Final code of the search for a column offset of I_d in units of I_u.

    In calibration the trim adds (2 code - 64) I_u, and a trial bit is kept while the sum is
    not positive, so the search ends at the largest code with offset + 2 code - 64 <= 0.
    """
    best = 0
    for bit in reversed(range(6)):
        trial = best | (1 << bit)
        if offset_units + UNITS_PER_STEP * trial - CODES <= 0:
            best = trial
    return best


def threshold(code):
    """Offset in I_u at which the search turns from code to code - 1."""
    return CODES - UNITS_PER_STEP * code


def cases(margin=MARGIN_UNITS):
    """Offsets beside a threshold of every bit, at the major carry and beyond both ends of the range."""
    codes = [
        32,          # bit 5, the major carry from 31 to 32
        16, 48,      # bit 4
        24, 56,      # bit 3
        28, 60,      # bit 2
        30, 2,       # bit 1
        31, 63,      # bit 0
        1,           # last step, to code 0
    ]
    offsets = []
    for code in codes:
        offsets += [threshold(code) - margin, threshold(code) + margin]
    offsets += [-80.0, -150.0, 80.0, 150.0]
    return offsets


def judge(case, code, cal_time_us):
    expected = ideal_code(case)
    expected_time = (ENABLE_TO_EDGE + SCHEDULE_CYCLES * CLOCK_PERIOD) * 1e6
    problems = []
    if code != expected:
        problems.append(f"code {code:.0f}, expected {expected}")
    if not 0 <= cal_time_us - expected_time <= DONE_WINDOW * 1e6:
        problems.append(f"cal_done after {cal_time_us:.4f} us, expected {expected_time:.4f} us")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sar_bench.py", description="self-checking bench of sar_cal around the fitted model")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    replace = extract.ON_MODEL

    try:
        params, i_unit, f_ppf, card = extract.fit_card(folder)
        output = extract.run("trim_gain", extract.compose("trim_gain", "model/trim_gain.sp", [card], replace), folder)
        volts_per_unit = extract.printed(output, ["volts_per_unit"], "trim_gain")["volts_per_unit"]
        if not volts_per_unit > 0:
            raise extract.RunError(f"the trim moves the inputs by {volts_per_unit:g} V a unit, the wrong way")

        failures = 0
        offsets = cases()
        for number, offset in enumerate(offsets):
            case_folder = folder / f"case_{number:02d}"
            case_folder.mkdir(exist_ok=True)
            case_params = dict(params, vos=offset * volts_per_unit)
            case_card = case_folder / "model_fit.spice"
            case_card.write_text(extract.model_card(case_params, i_unit))
            deck = extract.compose(f"sar_bench case {number}", "benches/calibration.sp", [case_card], replace)
            output = extract.run("calibration", deck, case_folder)
            result = extract.printed(output, ["code", "cal_time_us"], f"case {number}")
            problems = judge(offset, result["code"], result["cal_time_us"])
            status = "; ".join(problems) if problems else "pass"
            print(f"case {number:2d}: offset {offset:+8.2f} I_u ({offset * i_unit * 1e9:+8.2f} nA of I_d), "
                  f"code {result['code']:.0f}, cal_done {result['cal_time_us']:.4f} us: {status}")
            failures += bool(problems)
    except (extract.RunError, fit.FitError, OSError) as error:
        print(f"sar_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"cases = {len(offsets)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
