#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import extract, fit


def without_cross(netlist, devices):
    """The run's netlist with the cross-coupled PPF devices of the ota left out."""
    names = {name for (kind, node), found in devices.items() if kind == "cross" for name, model in found}
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+ota\s.*?^\s*\.ends", text, re.M | re.S | re.I)
    kept = [line for line in body.group(0).splitlines() if not (line.split() and line.split()[0].lower() in names)]
    if len(body.group(0).splitlines()) - len(kept) != len(names):
        raise extract.RunError(f"{netlist}: the cross-coupled devices are not one line each")
    return text[:body.start()] + "\n".join(kept) + text[body.end():], len(names)


def gain(folder, name, netlist):
    """gm_eff, r_out and the DC gain of the OTA in a netlist, from the extraction deck's DC sweeps."""
    sub = folder / name
    sub.mkdir(exist_ok=True)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    text = extract.compose(f"ppf_gain, {name}", "model/extract.sp").replace("* PROBES\n", "", 1)
    extract.run("extract", text, sub)
    v_id, i_od = extract.table(sub / "dc_input.txt", ["i_od"])
    v_od, i_out = extract.table(sub / "dc_output.txt", ["i_od"])
    gm = fit.transconductance(v_id, i_od, extract.V_FIT)["gm_eff"]
    r_out = fit.output_conductance(v_od, i_out)["r_out"]
    return gm, r_out, 20 * math.log10(gm * r_out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ppf_gain.py", description="the OTA's gain with and without its cross-coupled loads")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()

    try:
        header, netlist = extract.environment()
        devices = extract.ppf_devices(netlist)
        plain_text, removed = without_cross(netlist, devices)
        plain = folder / "cells_without_cross.spice"
        plain.write_text(plain_text)
        gm_ppf, r_ppf, gain_ppf = gain(folder, "ppf", Path(netlist))
        gm_plain, r_plain, gain_plain = gain(folder, "plain", plain)
    except (extract.RunError, fit.FitError, OSError) as error:
        print(f"ppf_gain.py: {error}", file=sys.stderr)
        return 1

    print(f"cross_devices_removed = {removed}")
    print(f"gm_eff_ppf_us = {gm_ppf * 1e6:.6g}")
    print(f"gm_eff_plain_us = {gm_plain * 1e6:.6g}")
    print(f"r_out_ppf_kohm = {r_ppf / 1e3:.6g}")
    print(f"r_out_plain_kohm = {r_plain / 1e3:.6g}")
    print(f"gain_ppf_db = {gain_ppf:.4g}")
    print(f"gain_plain_db = {gain_plain:.4g}")
    print(f"enhancement_db = {gain_ppf - gain_plain:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
