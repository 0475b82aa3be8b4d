#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import thd, transfer
from meas.waveform import WaveformError, read_wrdata
from model import extract, fit
from model.extract import RunError

MODEL = extract.ON_MODEL

# LINEARITY
SWEEP_POINTS = 2001
FULL_SCALE = 0.8
TRIANGLE_FROM = 17e-6       # first turn of the transfer bench's triangle

# SPECTRUM
THD_FREQ = 1e6
THD_SETTLE = 4e-6           # the thd bench's own settling time
THD_PERIODS = 64
THD_TRAN = "tran 1n 8u 0 1n"
THD_PP = "from=4u to=8u"

# CALIBRATION
OFFSETS = 200
SEED = 1
WORKERS = 2
CODES = 64
AFTER_LIMIT_NA = 40
CAL_PRINTED = ("rt_kohm", "offset_before_signed_na", "offset_after_na", "code")
CAL_OFFSET = ".param offset_na=0\n"
CAL_LOGIC = str(ROOT / "build/sar_cal.vvp")  # as model/extract.py inlines $ROOT
LOGIC = ROOT / "build/sar_cal.vvp"
SAMPLE_FIGURE = "offset_before_signed_na"


class RecordError(Exception):
    """Results from which a record's figure cannot be taken."""


# MODEL AND DECKS
def edited(text, old, new):
    found = text.count(old)
    if found != 1:
        raise RunError(f"the deck holds {found} copies of {old.strip()!r}, one expected")
    return text.replace(old, new)


# LINEARITY
def transfer_figures(sweep, current, voltage, full_scale=FULL_SCALE):
    """Best-fit transimpedance, INL and the input where the deviation from the line is largest."""
    if len(current) != SWEEP_POINTS:
        raise RecordError(f"{len(current)} points in the sweep, {SWEEP_POINTS} expected")
    try:
        figures = transfer.fit_line(sweep, current, voltage, full_scale)
    except WaveformError as error:
        raise RecordError(str(error)) from error
    deviation = voltage - (figures["gain_kohm"] * 1e3 * current + figures["offset_mv"] * 1e-3)
    worst = int(np.argmax(np.abs(deviation)))
    figures["inl_input_ua"] = current[worst] * 1e6
    return figures


def linearity(folder):
    card = extract.fit_card(folder)[3]
    extract.run("linearity", extract.compose("linearity on the model", "model/linearity.sp", [card], MODEL), folder)
    sweep, current, voltage = extract.table(folder / "linearity.txt", ["id", "vod"])
    figures = transfer_figures(sweep, current, voltage)

    # The transfer bench's triangle on the same card separates the loop's lag from the static curve.
    extract.run("transfer", extract.compose("transfer on the model", "benches/transfer.sp", [card], MODEL), folder)
    try:
        triangle = transfer.measure(read_wrdata(folder / "transfer.txt"), "id", "vod", TRIANGLE_FROM, FULL_SCALE)
    except WaveformError as error:
        raise RecordError(str(error)) from error
    figures["triangle_gain_kohm"] = triangle["gain_kohm"]
    figures["triangle_inl_pct"] = triangle["inl_pct"]
    return figures


# SPECTRUM
def spectrum(folder):
    card = extract.fit_card(folder)[3]
    stop = f"{(THD_SETTLE + THD_PERIODS / THD_FREQ) * 1e6:g}u"
    text = extract.compose("spectrum on the model", "benches/thd.sp", [card], MODEL)
    text = edited(text, THD_TRAN, f"tran 1n {stop} 0 1n")
    text = edited(text, THD_PP, f"from=4u to={stop}")
    extract.run("spectrum", text, folder)
    try:
        waveform = read_wrdata(folder / "thd.txt")
        figures = thd.measure(waveform, "vod", THD_FREQ, THD_PERIODS)
        figures["noise_floor_dbc"] = thd.noise_floor_dbc(waveform, "vod", THD_FREQ, THD_PERIODS)
    except WaveformError as error:
        raise RecordError(str(error)) from error
    return figures


# CALIBRATION
def offsets(sigma_na, count=OFFSETS, seed=SEED):
    return np.random.default_rng(seed).normal(0.0, sigma_na, count)


def ideal_code(offset_na, unit_na):
    """Code whose residual I + (2 code - 63) I_u in normal operation is smallest."""
    if not unit_na > 0:
        raise RecordError(f"a DAC unit of {unit_na:g} nA")
    codes = np.arange(CODES)
    return int(np.argmin(np.abs(offset_na + (2 * codes - (CODES - 1)) * unit_na)))


def calibration_case(offset_na, output, unit_na):
    values = extract.printed(output, CAL_PRINTED, f"calibration at {offset_na:.3f} nA")
    code = values["code"]
    if code != round(code) or not 0 <= code < CODES:
        raise RecordError(f"offset {offset_na:.3f} nA: code {code:g} is not a trim code")
    after = values["offset_after_na"]
    if not np.isfinite(after) or after < 0:
        raise RecordError(f"offset {offset_na:.3f} nA: offset_after_na of {after:g}")
    ideal = ideal_code(offset_na, unit_na)
    return {
        "offset_na": offset_na,
        "code": int(code),
        "ideal_code": ideal,
        "ideal_residual_na": abs(offset_na + (2 * ideal - (CODES - 1)) * unit_na),
        "offset_before_signed_na": values["offset_before_signed_na"],
        "offset_after_na": after,
        "rt_kohm": values["rt_kohm"],
    }


def calibration_summary(cases, limit_na=AFTER_LIMIT_NA):
    if not cases:
        raise RecordError("no calibration cases")
    after = np.array([case["offset_after_na"] for case in cases])
    worst = int(np.argmax(after))
    errors = [abs(case["code"] - case["ideal_code"]) for case in cases]
    before = [case["offset_before_signed_na"] - case["offset_na"] for case in cases]
    return {
        "cases": len(cases),
        "after_worst_na": after[worst],
        "after_worst_offset_na": cases[worst]["offset_na"],
        "after_mean_na": float(np.mean(after)),
        "after_over_limit": int(np.count_nonzero(after > limit_na)),
        "codes_not_ideal": sum(error > 0 for error in errors),
        "code_error_largest": max(errors),
        "before_less_injected_na": float(np.mean(before)),
    }


def calibrate_one(text, folder, index, offset_na):
    case = folder / f"offset_{index:03d}"
    case.mkdir(exist_ok=True)

    # Each run loads its own copy of the logic, as signoff's runs do, so that parallel runs share no file.
    shutil.copy(LOGIC, case / LOGIC.name)
    deck = edited(text, CAL_OFFSET, f".param offset_na={offset_na:.6f}\n")
    return extract.run("calibration", deck, case)


def calibration(folder, sigma_na):
    if not sigma_na > 0:
        raise RecordError(f"an offset sigma of {sigma_na:g} nA")
    if not LOGIC.is_file():
        raise RunError(f"{LOGIC} not built; run make rtl")
    params, i_unit, f_ppf, card = extract.fit_card(folder)
    text = extract.compose("calibration on the model", "benches/calibration.sp", [card], MODEL)
    text = edited(text, CAL_LOGIC, LOGIC.name)

    drawn = offsets(sigma_na)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(calibrate_one, text, folder, index, offset) for index, offset in enumerate(drawn)]
    cases, failures = [], []
    for offset, run in zip(drawn, runs):
        try:
            cases.append(calibration_case(offset, run.result(), i_unit * 1e9))
        except (RunError, RecordError) as error:
            failures.append(f"offset {offset:.3f} nA: {error}")

    with open(folder / "cases.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(cases[0]) if cases else ["offset_na"])
        writer.writeheader()
        writer.writerows(cases)

    figures = {"offset_sigma_na": sigma_na, "i_unit_na": i_unit * 1e9, "failed_runs": len(failures)}
    if cases:
        figures.update(calibration_summary(cases))
    return figures, failures


# MISMATCH SIGMA
def sample_sigma(folder, samples, corner="tt"):
    """Sample sigma of the signed offset before calibration over signoff's mismatch runs of the calibration bench."""
    if samples < 2:
        raise RecordError("a sigma needs at least 2 samples")
    runs = Path(folder) / "spec" / "calibration"
    logs = {}
    for log in runs.glob(f"{corner}_sample_*/run.log"):
        number = re.fullmatch(rf"{corner}_sample_(\d+)", log.parent.name)
        if number:
            logs[int(number[1])] = log
    if sorted(logs) != list(range(1, samples + 1)):
        found = ", ".join(str(number) for number in sorted(logs)) or "none"
        raise RecordError(f"{runs}: sample runs {found} at {corner}, 1 to {samples} expected")
    values = []
    for _, log in sorted(logs.items()):
        printed = re.findall(rf"^\s*{SAMPLE_FIGURE}\s*=\s*(\S+)\s*$", log.read_text(), re.M)
        if len(printed) != 1:
            raise RecordError(f"{log}: {len(printed)} values of {SAMPLE_FIGURE}, one expected")
        try:
            value = float(printed[0])
        except ValueError:
            raise RecordError(f"{log}: {SAMPLE_FIGURE} = {printed[0]} is not a number") from None
        if not np.isfinite(value):
            raise RecordError(f"{log}: {SAMPLE_FIGURE} is not finite")
        values.append(value)
    return float(np.std(values, ddof=1)), values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="records.py", description="long runs of the birch_column model at the corner of the run")
    parser.add_argument("record", choices=["linearity", "spectrum", "calibration", "sigma"])
    parser.add_argument("samples_folder", nargs="?", help="sigma: the --out folder of the sampled calibration run")
    parser.add_argument("--samples", type=int, default=10, help="sigma: mismatch samples expected")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()

    failures = []
    try:
        if args.record == "sigma":
            if not args.samples_folder:
                parser.error("sigma needs the folder of the sampled run")
            sigma, values = sample_sigma(args.samples_folder, args.samples)
            figures = {f"sample_{index}_na": value for index, value in enumerate(values, 1)}
            figures["offset_sigma_na"] = sigma
        elif args.record == "linearity":
            figures = linearity(folder)
        elif args.record == "spectrum":
            figures = spectrum(folder)
        else:
            sigma = os.environ.get("SIGNOFF_OFFSET_SIGMA_NA")
            if sigma is None:
                raise RecordError("SIGNOFF_OFFSET_SIGMA_NA not set; run with --at offset_sigma_na=SIGMA")
            try:
                sigma = float(sigma)
            except ValueError:
                raise RecordError(f"offset_sigma_na = {sigma} is not a number") from None
            figures, failures = calibration(folder, sigma)
    except (RunError, RecordError, fit.FitError, OSError) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"records.py: {failure}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
