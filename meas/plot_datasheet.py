#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import thd, transfer  # noqa: E402
from meas.waveform import WaveformError, read_wrdata  # noqa: E402

GENERATOR = "meas/plot_datasheet.py"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE = (4.5, 3.2)  # in, at 100 dpi
DPI = 100

FULL_SCALE = 0.8  # V of V_od
TRANSFER_FROM = 17e-6  # first ramp of the triangle, as in the transfer bench's post
THD_FREQ = 1e6
THD_PERIODS = 4
HARMONICS = 9
PLOT_FLOOR_DBC = -160
LOW_FREQUENCY = 10e3  # where the bandwidth bench reads the passband
LOGIC_HIGH = 0.9  # V, the calibration bench's own threshold
TRIM_CODES = 64

EXTRACTED = "* ota, extracted by Magic"
SCHEMATIC = "* ota"


# RUN FOLDERS
def bench_runs(runs, bench):
    """The one folder of runs that holds the bench."""
    holding = [Path(folder) for folder in runs if (Path(folder) / bench).is_dir()]
    if not holding:
        raise WaveformError(f"no {bench} runs in {' '.join(map(str, runs))}")
    if len(holding) > 1:
        raise WaveformError(f"{bench} runs in more than one folder: {' '.join(map(str, holding))}")
    return holding[0]


def run_folder(runs, bench, corner):
    folder = bench_runs(runs, bench) / bench / corner
    if not folder.is_dir():
        raise WaveformError(f"{folder}: no run folder, the {bench} bench has not run at {corner}")
    return folder


def netlist_source(folder):
    """How the OTA of a run was simulated, from the heading that signoff writes into cells.spice."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise WaveformError(f"{cells}: no such file")
    headings = {line.strip() for line in cells.read_text(errors="replace").splitlines()}
    if EXTRACTED in headings:
        return "extracted OTA core"
    if SCHEMATIC in headings:
        return "schematic"
    raise WaveformError(f"{cells}: no OTA heading, so the run cannot be labelled schematic or extracted")


def run_kind(folder):
    # signoff run writes build/signoff/birch_column/spec/BENCH/CORNER, and signoff sim a folder of its own.
    return "signoff run" if Path(folder).resolve().parents[2].name == "birch_column" else "signoff sim"


def caption(folders):
    sources = sorted({netlist_source(folder) for folder in folders})
    kinds = sorted({run_kind(folder) for folder in folders})
    return f"{GENERATOR}: {' and '.join(sources)}, {' and '.join(kinds)}"


def read_record(folder, name, scale="time"):
    return read_wrdata(Path(folder) / name, scale=scale)


# MEASUREMENTS
# Crossings and readings interpolate linearly in frequency, as ngspice's meas does, so that the
# bandwidth and phase margin on a plot are the figures that the benches print.
def falling_crossing(frequency, values, level, what):
    falls = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    if not len(falls):
        raise WaveformError(f"{what} never falls through {level:.4g}")
    index = falls[0]
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return frequency[index] + fraction * (frequency[index + 1] - frequency[index])


def rising_edge(time, values, level, what):
    rises = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if not len(rises):
        raise WaveformError(f"{what} never rises through {level:g} V")
    index = rises[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def positive_frequencies(record):
    frequency = record["frequency"]
    if not frequency[0] > 0:
        raise WaveformError(f"{record.path}: frequency starts at {frequency[0]:g} Hz, not above zero")
    return frequency


def transfer_curve(record, start=TRANSFER_FROM, full_scale=FULL_SCALE):
    figures = transfer.measure(record, "id", "vod", start, full_scale)
    inside = record.time >= start
    current = record["id"][inside]
    voltage = record["vod"][inside]
    line = figures["gain_kohm"] * 1e3 * current + figures["offset_mv"] * 1e-3
    return {
        "current": current,
        "voltage": voltage,
        "inl_pct": 100 * (voltage - line) / full_scale,
        "figures": figures,
    }


def thd_spectrum(record, freq=THD_FREQ, periods=THD_PERIODS, harmonics=HARMONICS):
    amplitudes = thd.spectrum(record.time, record["vod"], freq, periods)
    power = amplitudes**2
    with np.errstate(divide="ignore"):
        level = np.maximum(10 * np.log10(power / power[periods]), thd.FLOOR_DBC)
    orders = np.arange(1, harmonics + 1)
    return {
        "frequency": np.arange(len(amplitudes)) * freq / periods,
        "level_dbc": level,
        "orders": orders,
        "harmonics_dbc": level[periods * orders],
        "thd_dbc": thd.measure(record, "vod", freq, periods, harmonics)["thd_dbc"],
    }


def closed_loop_response(record, at=LOW_FREQUENCY):
    frequency = positive_frequencies(record)
    level = record["zt_db"]
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveformError(f"{record.path}: the sweep leaves out {at:g} Hz")
    passband = np.interp(at, frequency, level)
    corner = falling_crossing(frequency, level, passband - 3, f"{record.path}: zt_db")
    return {
        "frequency": frequency,
        "zt_db": level,
        "zt_kohm": 10 ** (passband / 20) / 1e3,
        "bw_mhz": corner / 1e6,
    }


def loop_margin(record):
    frequency = positive_frequencies(record)
    gain = record["dm_db"]
    phase = record["dm_deg"]
    crossover = falling_crossing(frequency, gain, 0, f"{record.path}: dm_db")
    return {
        "frequency": frequency,
        "dm_db": gain,
        "dm_deg": phase,
        "crossover_mhz": crossover / 1e6,
        "pm_deg": 180 + np.interp(crossover, frequency, phase),
    }


def calibration_trace(record, threshold=LOGIC_HIGH):
    code = record["trim_code"]
    if np.any((code < 0) | (code >= TRIM_CODES) | (code != np.round(code))):
        raise WaveformError(f"{record.path}: trim_code holds values that are not codes 0 to {TRIM_CODES - 1}")
    time = record.time
    enable = rising_edge(time, record["cal_en"], threshold, f"{record.path}: cal_en")
    done = rising_edge(time, record["cal_done"], threshold, f"{record.path}: cal_done")
    if not done > enable:
        raise WaveformError(f"{record.path}: cal_done rises at {done:.4g} s, before cal_en at {enable:.4g} s")
    return {
        "time": time,
        "vod": record["vod"],
        "code": code,
        "enable": enable,
        "done": done,
        "final_code": int(code[np.searchsorted(time, done)]),
        "cal_time_us": (done - enable) * 1e6,
    }


# DATA OF EACH PLOT
def load_transfer(runs):
    folder = run_folder(runs, "transfer", "tt")
    data = transfer_curve(read_record(folder, "transfer.txt"))
    data["caption"] = caption([folder])
    return data


def load_thd(runs):
    folder = run_folder(runs, "thd", "tt")
    data = {"transistors": thd_spectrum(read_record(folder, "thd.txt")), "caption": caption([folder])}

    # The model bench writes its own THD run beside a transistor copy, and a run without it is plotted alone.
    models = [Path(spec) / "model" / "tt" / "model" / "thd.txt" for spec in runs]
    models = [model for model in models if model.exists()]
    if len(models) > 1:
        raise WaveformError(f"model runs in more than one folder: {' '.join(map(str, models))}")
    data["model"] = thd_spectrum(read_wrdata(models[0])) if models else None
    return data


def load_closed_loop(runs):
    folders = [run_folder(runs, "bandwidth", corner) for corner in CORNERS]
    corners = {
        corner: closed_loop_response(read_record(folder, "closed_loop.txt", "frequency"))
        for corner, folder in zip(CORNERS, folders)
    }
    return {"corners": corners, "caption": caption(folders)}


def load_loop_gain(runs):
    folders = [run_folder(runs, "stability", corner) for corner in CORNERS]
    corners = {
        corner: loop_margin(read_record(folder, "loop_gain.txt", "frequency"))
        for corner, folder in zip(CORNERS, folders)
    }
    return {"corners": corners, "caption": caption(folders)}


def load_calibration(runs):
    folder = run_folder(runs, "calibration", "tt")
    data = calibration_trace(read_record(folder, "calibration.txt"))
    data["caption"] = caption([folder])
    return data


# DRAWING
def new_figure(rows=1, ratios=None):
    figure, axes = plt.subplots(
        rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False, gridspec_kw={"height_ratios": ratios}
    )
    return figure, list(axes[:, 0])


def finish(figure, axes, text, path):
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.xaxis.label.set_size(8)
        axis.yaxis.label.set_size(8)
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR})
    plt.close(figure)


def draw_transfer(data, path):
    figure, (curve, deviation) = new_figure(2, [2, 1])
    current_ua = data["current"] * 1e6
    curve.plot(current_ua, data["voltage"], linewidth=1.0, color="black")
    curve.set_ylabel("V_od (V)")
    figures = data["figures"]
    curve.set_title(
        f"Transfer at tt, {figures['gain_kohm']:.2f} kΩ, INL {figures['inl_pct']:.3f} % of {FULL_SCALE:g} V",
        fontsize=8,
    )
    deviation.plot(current_ua, data["inl_pct"], linewidth=0.8, color="tab:red")
    deviation.set_ylabel("INL (%)")
    deviation.set_xlabel("I_d (uA)")
    finish(figure, [curve, deviation], data["caption"], path)


def draw_thd(data, path):
    figure, (axis,) = new_figure()
    transistors = data["transistors"]
    shown = (transistors["frequency"] > 0) & (transistors["frequency"] <= (HARMONICS + 1) * THD_FREQ)
    frequency_mhz = transistors["frequency"][shown] / 1e6
    level = np.maximum(transistors["level_dbc"][shown], PLOT_FLOOR_DBC)
    axis.vlines(frequency_mhz, PLOT_FLOOR_DBC, level, color="0.6", linewidth=0.8)

    harmonic_mhz = transistors["orders"] * THD_FREQ / 1e6
    harmonic_level = np.maximum(transistors["harmonics_dbc"], PLOT_FLOOR_DBC)
    axis.plot(
        harmonic_mhz, harmonic_level, "o", color="black", markersize=3.5,
        label=f"transistors, THD {transistors['thd_dbc']:.1f} dBc",
    )
    for order, frequency, value in zip(transistors["orders"][1:], harmonic_mhz[1:], harmonic_level[1:]):
        axis.annotate(str(order), (frequency, value), textcoords="offset points", xytext=(0, 5), ha="center", fontsize=6)

    model = data["model"]
    if model is not None:
        axis.plot(
            harmonic_mhz, np.maximum(model["harmonics_dbc"], PLOT_FLOOR_DBC), "x", color="tab:red", markersize=5,
            label=f"Verilog-A model, THD {model['thd_dbc']:.1f} dBc",
        )

    axis.set_xlim(0, HARMONICS + 1)
    axis.set_ylim(PLOT_FLOOR_DBC, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("V_od (dBc)")
    axis.set_title("Spectrum of V_od at tt, 1 MHz, 16 uA pp", fontsize=8)
    axis.legend(fontsize=6, loc="upper right")
    finish(figure, [axis], data["caption"], path)


def draw_closed_loop(data, path):
    figure, (axis,) = new_figure()
    for corner, response in data["corners"].items():
        axis.semilogx(
            response["frequency"], response["zt_db"], linewidth=1.0, color=COLOURS[corner],
            label=f"{corner}, {response['zt_kohm']:.1f} kΩ, {response['bw_mhz']:.2f} MHz",
        )
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z_t| (dBΩ)")
    axis.set_title("Closed-loop transimpedance, -3 dB bandwidth", fontsize=8)
    axis.legend(fontsize=6, loc="lower left")
    finish(figure, [axis], data["caption"], path)


def draw_loop_gain(data, path):
    figure, (gain, phase) = new_figure(2, [1, 1])
    for corner, loop in data["corners"].items():
        gain.semilogx(
            loop["frequency"], loop["dm_db"], linewidth=1.0, color=COLOURS[corner],
            label=f"{corner}, PM {loop['pm_deg']:.1f}° at {loop['crossover_mhz']:.1f} MHz",
        )
        phase.semilogx(loop["frequency"], loop["dm_deg"], linewidth=1.0, color=COLOURS[corner])
    gain.axhline(0, color="0.4", linewidth=0.6)
    phase.axhline(-180, color="0.4", linewidth=0.6)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Differential loop gain", fontsize=8)
    gain.legend(fontsize=6, loc="lower left")
    finish(figure, [gain, phase], data["caption"], path)


def draw_calibration(data, path):
    figure, (output, code) = new_figure(2, [1, 1])
    time_us = data["time"] * 1e6
    output.plot(time_us, data["vod"] * 1e3, linewidth=0.8, color="black")
    code.step(time_us, data["code"], where="post", linewidth=0.8, color="tab:blue")
    for axis in (output, code):
        axis.axvline(data["enable"] * 1e6, color="tab:green", linewidth=0.7, linestyle="--")
        axis.axvline(data["done"] * 1e6, color="tab:red", linewidth=0.7, linestyle="--")
    output.text(data["enable"] * 1e6, 1.02, " cal_en", transform=output.get_xaxis_transform(), fontsize=6, color="tab:green")
    output.text(data["done"] * 1e6, 1.02, " cal_done", transform=output.get_xaxis_transform(), fontsize=6, color="tab:red")
    output.set_ylabel("V_od (mV)")
    code.set_ylabel("trim code")
    code.set_ylim(-2, TRIM_CODES + 1)
    code.set_yticks([0, 16, 32, 48, 63])
    code.set_xlabel("time (us)")
    output.set_title(
        f"Calibration at tt, code {data['final_code']} after {data['cal_time_us']:.2f} us", fontsize=8, pad=10
    )
    finish(figure, [output, code], data["caption"], path)


PLOTS = {
    "transfer.png": (load_transfer, draw_transfer),
    "thd_spectrum.png": (load_thd, draw_thd),
    "closed_loop.png": (load_closed_loop, draw_closed_loop),
    "loop_gain.png": (load_loop_gain, draw_loop_gain),
    "calibration.png": (load_calibration, draw_calibration),
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="plot_datasheet.py", description="datasheet plots from the bench run folders of signoff run or signoff sim"
    )
    parser.add_argument(
        "runs", nargs="+", help="folders holding BENCH/CORNER run folders, such as build/signoff/birch_column/spec"
    )
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    args = parser.parse_args(argv)

    missing = [folder for folder in args.runs if not Path(folder).is_dir()]
    if missing:
        print(f"plot_datasheet.py: no such folder: {' '.join(missing)}", file=sys.stderr)
        return 1

    # Every record is read before a plot is drawn, so that a bad run leaves the old plots in place.
    data = {}
    errors = []
    for name, (load, _) in PLOTS.items():
        try:
            data[name] = load(args.runs)
        except WaveformError as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (_, draw) in PLOTS.items():
        draw(data[name], out / name)
        extra = ", with the Verilog-A model" if name == "thd_spectrum.png" and data[name]["model"] is not None else ""
        print(f"{out / name}: {(out / name).stat().st_size} bytes, {data[name]['caption']}{extra}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
