#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.printed import printed_runs  # noqa: E402

NEEDED = ("offset_before_signed_na", "offset_after_na", "rt_kohm", "code")


class ReadbackError(Exception):
    pass


def parse_runs(text):
    runs = printed_runs(text, "calibration", "offset_na", ReadbackError)
    for (corner, offset), figures in runs.items():
        missing = [name for name in NEEDED if name not in figures]
        if missing:
            raise ReadbackError(f"no {', '.join(missing)} at {corner}, offset_na={offset:g}")
    return runs


def compare(runs, corners, offsets, tolerance_pct):
    cases = []
    for corner in corners:
        zero = runs.get((corner, 0.0))
        if zero is None:
            raise ReadbackError(f"no zero-offset run at {corner}")
        for offset in offsets:
            if offset == 0:
                raise ReadbackError("an injected offset of 0 has no readback to judge")
            run = runs.get((corner, offset))
            if run is None:
                raise ReadbackError(f"no run at {corner}, offset_na={offset:g}")

            # The zero case's own offset at the reset code is taken out of every case at its corner.
            readback = run["offset_before_signed_na"] - zero["offset_before_signed_na"]
            error_pct = 100 * abs(readback - offset) / abs(offset)
            cases.append(
                {
                    "corner": corner,
                    "injected_na": offset,
                    "readback_na": readback,
                    "error_pct": error_pct,
                    "rt_kohm": run["rt_kohm"],
                    "code": int(run["code"]),
                    "after_na": run["offset_after_na"],
                    "passed": error_pct <= tolerance_pct,
                }
            )
    return cases


def number_list(text):
    return [float(item) for item in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="cal_readback.py",
        description="offset before calibration read back against the injected column current, from signoff sim output",
    )
    parser.add_argument("file")
    parser.add_argument("--corners", required=True, help="comma-separated corners that must be present")
    parser.add_argument("--offsets", required=True, type=number_list, help="injected offsets in nA, comma-separated")
    parser.add_argument("--tolerance-pct", type=float, default=5.0)
    args = parser.parse_args(argv)

    try:
        with open(args.file) as handle:
            runs = parse_runs(handle.read())
        cases = compare(runs, args.corners.split(","), args.offsets, args.tolerance_pct)
    except (OSError, ReadbackError) as error:
        print(f"cal_readback.py: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<8} {'injected_nA':>11} {'readback_nA':>11} {'error_%':>8} {'rt_kohm':>8} {'code':>4} {'after_nA':>8}  result")
    for case in cases:
        print(
            f"{case['corner']:<8} {case['injected_na']:>11.1f} {case['readback_na']:>11.3f} {case['error_pct']:>8.3f}"
            f" {case['rt_kohm']:>8.3f} {case['code']:>4d} {case['after_na']:>8.3f}  {'pass' if case['passed'] else 'miss'}"
        )
    misses = sum(not case["passed"] for case in cases)
    print(f"readback_misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
