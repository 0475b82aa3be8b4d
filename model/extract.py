#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import thd
from meas.waveform import WaveformError, read_wrdata
from model import fit

V_FIT = 0.02          # input range of the cubic fit, just over the 19 mV peak at the OTA input in the THD test at ss_hot
C_AT = 1e6            # frequency of the capacitance readings
PPF_BAND = (3e6, 30e6)
THD_FREQ = 1e6
THD_PERIODS = 4
MODEL_TOP = "model/birch_column.spice"
MODEL_NODESETS = "model/nodesets.spice"
TRANSISTOR_TOP = "cells/birch_column.spice"
TRANSISTOR_NODESETS = "benches/nodesets.spice"
MODEL_OPEN = "model/column_open.spice"
TRANSISTOR_OPEN = "benches/column_open.spice"
ON_MODEL = {TRANSISTOR_TOP: MODEL_TOP, TRANSISTOR_NODESETS: MODEL_NODESETS, TRANSISTOR_OPEN: MODEL_OPEN}
TERMS = ("k3", "k3_out", "k5_out", "k_in", "k4_od", "k_gm_cm", "k4_cm")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class RunError(Exception):
    """A simulation that failed or left no result."""


# DECKS
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{' '.join(missing)} not set; run under signoff, which supplies the corner")
    for name in names:
        if not Path(os.environ[name]).is_file():
            raise RunError(f"{name}: {os.environ[name]} is not a file")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def listed_cells(netlist):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))


def expand(path, replace, skip, seen=()):
    """Deck text with the project's includes inlined, so that one top can stand in for another."""
    path = Path(path)
    if path in seen:
        raise RunError(f"{path} includes itself")
    lines = []
    for number, line in enumerate(path.read_text().splitlines()):
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if number == 0 and path.suffix == ".sp":
            continue
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = match.group(1).strip("\"'")
        target = replace.get(target, target)
        if Path(target).stem in skip and Path(target).parts[0] == "cells":
            continue
        source = ROOT / target
        if not source.is_file():
            raise RunError(f"{path}: include {target} not found")
        lines.extend(expand(source, replace, skip, seen + (path,)))
    return lines


def compose(title, body, extra=(), replace=None):
    header, netlist = environment()
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {item}" for item in extra]
    lines += expand(ROOT / body, replace or {}, listed_cells(netlist))
    return "\n".join(lines) + "\n.end\n"


def run(name, text, folder):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    errors = [line for line in output.splitlines() if re.match(r"^\s*error", line, re.I)]
    if status != 0 or errors:
        reason = errors[0] if errors else f"exit status {status}"
        raise RunError(f"{deck}: {reason} (log {log})")
    return output


def printed(output, names, source):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{source}: no value printed for {' '.join(missing)}")
    return values


def table(path, columns):
    """Sweep and named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RunError(f"{path}: fewer than 2 rows")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise RunError(f"{path}: no column {' '.join(missing)} (columns: {' '.join(names)})")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RunError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RunError(f"{path}: rows and header differ in width")
    return [data[:, 0]] + [data[:, names.index(name)] for name in columns]


def held_terms(text):
    """Shape terms named in text, joined by '+', to be held at zero in the fit."""
    names = [name for name in text.split("+") if name] if text else []
    unknown = [name for name in names if name not in TERMS]
    if unknown:
        raise RunError(f"no shape term {' '.join(unknown)} to hold at zero (terms: {' '.join(TERMS)})")
    return tuple(names)


# PPF DEVICES
def ppf_devices(netlist):
    """Diode and cross-coupled PMOS of each diode node in the netlist's ota, found by connection."""
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+ota\s(.*?)^\s*\.ends", text, re.M | re.S | re.I)
    if not body:
        raise RunError(f"{netlist}: no subcircuit ota")
    devices = {("diode", "d1"): [], ("cross", "d1"): [], ("diode", "d2"): [], ("cross", "d2"): []}
    joined = re.sub(r"\n\+", " ", body.group(1))
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "pfet" not in fields[5]:
            continue
        name, drain, gate, source = fields[0].lower(), fields[1], fields[2], fields[3]
        ends = {drain, source}
        for node, other in (("d1", "d2"), ("d2", "d1")):
            if ends == {node, "vdd"} and gate == node:
                devices[("diode", node)].append((name, fields[5]))
            elif ends == {node, "vdd"} and gate == other:
                devices[("cross", node)].append((name, fields[5]))
    empty = [f"{kind} on {node}" for (kind, node), found in devices.items() if not found]
    if empty:
        raise RunError(f"{netlist}: no {', '.join(empty)} in ota")
    return devices


def probe_lines(devices, instance="xota"):
    lines = []
    for (kind, node), found in devices.items():
        terms = [f"@m.{instance}.{name}.m{model}[gm]" for name, model in found]
        lines.append(f"let gm_{kind}_{node} = " + " + ".join(terms))
    lines.append("print " + " ".join(f"gm_{kind}_{node}" for kind, node in devices))
    return lines


# EXTRACTION
def extract(folder, held=()):
    header, netlist = environment()
    devices = ppf_devices(netlist)
    text = compose("extract", "model/extract.sp")
    text = text.replace("* PROBES\n", "\n".join(probe_lines(devices)) + "\n", 1)
    output = run("extract", text, folder)
    gm = printed(output, [f"gm_{kind}_{node}" for kind, node in devices], "extract")

    v_id, i_od = table(folder / "dc_input.txt", ["i_od"])
    params = fit.transconductance(v_id, i_od, V_FIT, held)
    v_od, i_out = table(folder / "dc_output.txt", ["i_od"])
    params.update(fit.output_conductance(v_od, i_out, held))
    v_id, i_od, v_od = table(folder / "dc_grid.txt", ["i_od", "v_od"])
    params.update(fit.output_swing(v_id, v_od, i_od, -params["vos"], V_FIT, params["r_out"], held))

    freq, gm_re, gm_im, yin_re, yin_im = table(folder / "ac_input.txt", ["gm_re", "gm_im", "yin_re", "yin_im"])
    f_ppf = fit.single_pole(freq, gm_re + 1j * gm_im, *PPF_BAND)
    params["c_in"] = fit.capacitance(freq, yin_re + 1j * yin_im, C_AT)
    freq, y_re, y_im = table(folder / "ac_output.txt", ["y_re", "y_im"])
    params["c_out"] = -fit.capacitance(freq, y_re + 1j * y_im, C_AT)
    freq, yd_re, yd_im = table(folder / "ac_node.txt", ["yd_re", "yd_im"])
    g_ppf = yd_re[0]

    # OUTPUT COMMON MODE
    # The sweeps above hold the output common mode at vcm, where the CMFB answers the square of the swing
    # with its sinks. In the closed loop the common mode moves instead, so the model carries the common
    # mode with its own conductance and fall, and gm_eff follows it.
    v_id, i_od, v_cm = table(folder / "dc_cm_input.txt", ["i_od", "v_cm"])
    params.update(fit.transconductance_against_common_mode(v_id, v_cm, i_od, held))
    v_od, v_cm = table(folder / "dc_common.txt", ["v_cm"])
    params.update(fit.common_mode(v_od, v_cm, held))
    params["v_out_fit"] = float(np.max(np.abs(v_od)))
    freq, ycm_re, ycm_im = table(folder / "ac_common.txt", ["ycm_re", "ycm_im"])
    params["g_cm"] = fit.conductance(freq, ycm_re + 1j * ycm_im, C_AT)
    if not params["g_cm"] > 0:
        raise RunError(f"the common-mode conductance {params['g_cm']:g} S of each output is not positive")

    # The diode node's own capacitance gives a pole 10 % to 20 % above the one seen in gm_eff,
    # because the mirrors add their delay. The model's node capacitance is fitted to gm_eff's phase.
    gm_diode = 0.5 * (gm["gm_diode_d1"] + gm["gm_diode_d2"])
    alpha = fit.ppf_ratio(gm["gm_cross_d1"] + gm["gm_cross_d2"], gm["gm_diode_d1"] + gm["gm_diode_d2"])
    params.update({
        "gm_diode": gm_diode,
        "alpha": alpha,
        "g_node": g_ppf - gm_diode * (1 - alpha),
        "c_node": g_ppf / (2 * math.pi * f_ppf),
        "v_fit": V_FIT,
    })
    if not params["g_node"] >= 0:
        raise RunError(f"the diode node's conductance {g_ppf:g} S is below gm_diode (1 - alpha)")

    output = run("dac_unit", compose("dac_unit", "benches/dac_unit.sp"), folder)
    i_unit = printed(output, ["i_unit_na"], "dac_unit")["i_unit_na"] * 1e-9
    return params, i_unit, f_ppf


def model_card(params, i_unit, held=()):
    order = ["gm_eff", "k3", "v_fit", "vos", "c_in", "gm_diode", "alpha", "g_node", "c_node", "r_out", "k3_out", "k5_out",
             "k_in", "k4_od", "k_gm_cm", "c_out", "g_cm", "cm_offset", "k4_cm", "v_out_fit"]
    ota = " ".join(f"{name}={params[name]:.6e}" for name in order)
    note = f", with {' '.join(held)} held at zero" if held else ""
    return (f"* Fitted by model/extract.py at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}{note}\n"
            f".model birch_ota birch_column_ota {ota}\n"
            f".model birch_trim birch_column_trim i_unit={i_unit:.6e}\n")


def fit_card(folder, held=()):
    """Fits the model in folder and writes its cards to model_fit.spice there."""
    params, i_unit, f_ppf = extract(folder, held)
    card = Path(folder) / "model_fit.spice"
    card.write_text(model_card(params, i_unit, held))
    return params, i_unit, f_ppf, card


# CLOSED-LOOP THD
def thd_of(folder, name, replace=None, extra=()):
    sub = Path(folder) / name
    sub.mkdir(exist_ok=True)
    run("thd", compose(f"thd on the {name}", "benches/thd.sp", extra, replace), sub)
    try:
        return thd.measure(read_wrdata(sub / "thd.txt"), "vod", THD_FREQ, THD_PERIODS)["thd_dbc"]
    except WaveformError as error:
        raise RunError(f"{name}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="extract.py", description="fit the birch_column model at the corner of the run")
    parser.add_argument("--thd", action="store_true", help="compare the closed-loop THD of the model and the transistors")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--without", default=os.environ.get("MODEL_WITHOUT", ""),
                        help="shape terms held at zero in the fit, joined by '+' (or MODEL_WITHOUT in the environment)")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()

    try:
        held = held_terms(args.without)
        if held:
            print(f"extract.py: {' '.join(held)} held at zero in the fit", file=sys.stderr)
        params, i_unit, f_ppf, card = fit_card(folder, held)
        figures = {
            "model_gm_eff_us": params["gm_eff"] * 1e6,
            "model_k3_per_v2": params["k3"],
            "model_vos_mv": params["vos"] * 1e3,
            "model_alpha": params["alpha"],
            "model_f_ppf_mhz": f_ppf / 1e6,
            "model_r_out_kohm": params["r_out"] / 1e3,
            "model_k3_out_per_v2": params["k3_out"],
            "model_k5_out_per_v4": params["k5_out"],
            "model_k4_od_per_v4": params["k4_od"],
            "model_k_in_per_v2": params["k_in"],
            "model_c_out_ff": params["c_out"] * 1e15,
            "model_g_cm_us": params["g_cm"] * 1e6,
            "model_cm_offset_mv": params["cm_offset"] * 1e3,
            "model_k4_cm_per_v3": params["k4_cm"],
            "model_k_gm_cm_per_v": params["k_gm_cm"],
            "model_c_in_ff": params["c_in"] * 1e15,
            "model_i_unit_na": i_unit * 1e9,
        }
        if args.thd:
            thd_transistors = thd_of(folder, "transistors")
            thd_model = thd_of(folder, "model", ON_MODEL, [card])
            figures.update({
                "thd_transistors_dbc": thd_transistors,
                "thd_model_dbc": thd_model,
                "thd_error_db": fit.thd_error(thd_model, thd_transistors),
            })
    except (RunError, fit.FitError, OSError) as error:
        print(f"extract.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
