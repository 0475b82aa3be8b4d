#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import extract, fit

BW_MIN_MHZ = 5.0      # the specification's closed-loop bandwidth
PM_MIN_DEG = 55.0     # the specification's main-loop phase margin
SCALES = [0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.7, 2.0, 2.5, 3.0, 4.0]


def crossing(x, y, level, rising):
    """First x at which y passes level in the given direction, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise fit.FitError("sweep and response differ in length or hold fewer than 2 points")
    for k in range(len(x) - 1):
        below, above = (y[k], y[k + 1]) if rising else (-y[k], -y[k + 1])
        target = level if rising else -level
        if below < target <= above:
            return x[k] + (target - below) * (x[k + 1] - x[k]) / (above - below)
    raise fit.FitError(f"the response never passes {level:g} in the sweep")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gm_window.py", description="gm_eff window of the bounded GBW on the fitted model")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()

    try:
        params, i_unit, f_ppf = extract.extract(folder)
        gm = []
        bandwidth = []
        margin = []
        for scale in SCALES:
            case = folder / f"scale_{scale:g}"
            case.mkdir(exist_ok=True)
            card = case / "model_fit.spice"
            card.write_text(extract.model_card(dict(params, gm_eff=scale * params["gm_eff"]), i_unit))
            output = extract.run("bandwidth", extract.compose("bandwidth", "benches/bandwidth.sp", [card], extract.ON_MODEL), case)
            bw = extract.printed(output, ["bw_mhz"], f"bandwidth at {scale:g} gm_eff")["bw_mhz"]
            output = extract.run("loop_gain", extract.compose("loop_gain", "model/loop_gain.sp", [card], extract.ON_MODEL), case)
            pm = extract.printed(output, ["pm_main_deg"], f"loop gain at {scale:g} gm_eff")["pm_main_deg"]
            gm.append(scale * params["gm_eff"] * 1e6)
            bandwidth.append(bw)
            margin.append(pm)
            print(f"gm_eff {gm[-1]:8.1f} uS: bandwidth {bw:6.2f} MHz, phase margin {pm:5.1f} deg")
        low = crossing(gm, bandwidth, BW_MIN_MHZ, rising=True)
        high = crossing(gm, margin, PM_MIN_DEG, rising=False)
    except (extract.RunError, fit.FitError, OSError) as error:
        print(f"gm_window.py: {error}", file=sys.stderr)
        return 1

    print(f"gm_eff_us = {params['gm_eff'] * 1e6:.6g}")
    print(f"gm_low_us = {low:.6g}")
    print(f"gm_high_us = {high:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
