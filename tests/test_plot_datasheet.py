import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import plot_datasheet as plots  # noqa: E402
from meas.waveform import WaveformError, read_wrdata  # noqa: E402
from meas_support import run_script, write_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
PNG = b"\x89PNG\r\n\x1a\n"
EXTRACTED = "* The cells of bench x\n* ota, extracted by Magic\n.subckt ota vdd vss\n.ends\n* bias\n"
SCHEMATIC = "* The cells of bench x\n* bias\n* ota\n.subckt ota vdd vss\n.ends\n"


# HELPERS

def case(name, scale="time"):
    return read_wrdata(CASES / name, scale=scale)


def place(spec, bench, corners, name, cells=EXTRACTED):
    for corner in corners:
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / name, folder / name)
        (folder / "cells.spice").write_text(cells)


def signoff_runs(root, cells=EXTRACTED):
    spec = root / "build" / "signoff" / "birch_column" / "spec"
    place(spec, "transfer", ["tt"], "transfer.txt", cells)
    place(spec, "thd", ["tt"], "thd.txt", cells)
    place(spec, "bandwidth", CORNERS, "closed_loop.txt", cells)
    place(spec, "stability", CORNERS, "loop_gain.txt", cells)
    place(spec, "calibration", ["tt"], "calibration.txt", cells)
    return spec


def run_plots(*args):
    return run_script("meas/plot_datasheet.py", *args)


def main_fails(capsys, *args):
    assert plots.main([str(arg) for arg in args]) == 1
    return capsys.readouterr().err


# TRANSFER

def test_inl_of_a_bow():
    # 1.2 mV of quadratic bow: the best line sits 0.4 mV up, leaving +0.8 mV at the ends and -0.4 mV at zero.
    curve = plots.transfer_curve(case("transfer.txt"))
    assert curve["figures"]["gain_kohm"] == pytest.approx(40.0, abs=1e-3)
    assert curve["figures"]["offset_mv"] == pytest.approx(0.4, abs=1e-3)
    assert curve["figures"]["inl_pct"] == pytest.approx(0.1, abs=1e-4)
    middle = np.argmin(np.abs(curve["current"]))
    ends = np.abs(curve["current"]) == np.max(np.abs(curve["current"]))
    assert curve["current"][middle] == 0
    assert curve["inl_pct"][middle] == pytest.approx(-0.05, abs=1e-4)
    assert curve["inl_pct"][ends] == pytest.approx(0.1, abs=3e-4)


def test_transfer_starts_at_the_triangle():
    curve = plots.transfer_curve(case("transfer.txt"))
    assert len(curve["current"]) == 121
    assert curve["voltage"].max() < 0.05 + 40e3 * 10e-6


# THD

def test_spectrum_levels():
    spectrum = plots.thd_spectrum(case("thd.txt"))
    assert spectrum["frequency"][4] == pytest.approx(1e6)
    assert spectrum["level_dbc"][4] == pytest.approx(0, abs=1e-9)
    assert list(spectrum["orders"]) == list(range(1, 10))
    assert spectrum["harmonics_dbc"][1] == pytest.approx(-70, abs=0.1)
    assert spectrum["harmonics_dbc"][2] == pytest.approx(-62, abs=0.1)
    assert np.all(spectrum["harmonics_dbc"][3:] < -110)
    assert spectrum["thd_dbc"] == pytest.approx(10 * np.log10(10**-7 + 10**-6.2), abs=0.1)


def test_model_overlay(tmp_path):
    spec = signoff_runs(tmp_path)
    assert plots.load_thd([spec])["model"] is None

    # The model's record has HD5 alone, at -90 dBc.
    time = case("thd.txt").time
    phase = 2 * np.pi * 1e6 * time
    model = spec / "model" / "tt" / "model"
    model.mkdir(parents=True)
    write_wrdata(model / "thd.txt", {"time": time, "vod": 0.3 * np.sin(phase) + 0.3 * 10 ** (-90 / 20) * np.sin(5 * phase)})

    data = plots.load_thd([spec])
    assert data["model"]["harmonics_dbc"][4] == pytest.approx(-90, abs=0.1)
    assert data["transistors"]["harmonics_dbc"][4] < -110
    assert data["transistors"]["harmonics_dbc"][2] == pytest.approx(-62, abs=0.1)

    done = run_plots(spec, "--out", tmp_path / "plots")
    assert done.returncode == 0, done.stderr
    assert "with the Verilog-A model" in done.stdout


# LOOPS

def test_closed_loop_bandwidth():
    # One pole at 8 MHz below 40 kOhm, the -3 dB point taken from the level at 10 kHz.
    response = plots.closed_loop_response(case("closed_loop.txt", "frequency"))
    passband = 1 + (10e3 / 8e6) ** 2
    expected = 8e6 * np.sqrt(10**0.3 * passband - 1)
    assert response["zt_kohm"] == pytest.approx(40 / np.sqrt(passband), rel=1e-6)
    assert response["bw_mhz"] == pytest.approx(expected / 1e6, rel=2e-3)


def test_phase_margin():
    # 44 dB with poles at 100 kHz and 15 MHz.
    def gain(frequency):
        return 10 ** (44 / 20) / np.hypot(1, frequency / 100e3) / np.hypot(1, frequency / 15e6)

    crossover = brentq(lambda frequency: gain(frequency) - 1, 1e6, 1e8)
    margin = 180 - np.degrees(np.arctan(crossover / 100e3) + np.arctan(crossover / 15e6))
    loop = plots.loop_margin(case("loop_gain.txt", "frequency"))
    assert loop["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=5e-3)
    assert loop["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert 50 < margin < 60


def test_loop_that_never_crosses(tmp_path):
    frequency = np.logspace(3, 9, 61)
    columns = {"frequency": frequency, "dm_db": np.full(61, 3.0), "dm_deg": -frequency / 1e7}
    path = write_wrdata(tmp_path / "loop_gain.txt", columns)
    with pytest.raises(WaveformError, match="never falls through 0"):
        plots.loop_margin(read_wrdata(path, scale="frequency"))


# CALIBRATION

def test_calibration_events():
    trace = plots.calibration_trace(case("calibration.txt"))
    assert trace["enable"] == pytest.approx(1.53e-6, abs=1e-12)
    assert trace["done"] == pytest.approx(5.01e-6, abs=1e-12)
    assert trace["cal_time_us"] == pytest.approx(3.48, abs=1e-6)
    assert trace["final_code"] == 42


def test_code_out_of_range(tmp_path):
    record = case("calibration.txt")
    columns = dict(record.columns)
    columns["trim_code"] = columns["trim_code"] * 2
    path = write_wrdata(tmp_path / "calibration.txt", columns)
    with pytest.raises(WaveformError, match="not codes 0 to 63"):
        plots.calibration_trace(read_wrdata(path))


# LABELS

def test_labels(tmp_path):
    extracted = tmp_path / "build" / "signoff" / "birch_column" / "spec" / "thd" / "tt"
    schematic = tmp_path / "build" / "signoff" / "birch_column.sim.thd" / "spec" / "thd" / "tt"
    for folder, cells in ((extracted, EXTRACTED), (schematic, SCHEMATIC)):
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
    assert plots.caption([extracted]) == "meas/plot_datasheet.py: extracted OTA core, signoff run"
    assert plots.caption([schematic]) == "meas/plot_datasheet.py: schematic, signoff sim"

    (schematic / "cells.spice").write_text("* The cells of bench x\n* bias\n")
    with pytest.raises(WaveformError, match="no OTA heading"):
        plots.caption([schematic])


# WHOLE RUNS

def test_writes_every_plot(tmp_path):
    spec = signoff_runs(tmp_path)
    done = run_plots(spec, "--out", tmp_path / "plots")
    assert done.returncode == 0, done.stderr
    assert "Verilog-A" not in done.stdout
    for name in plots.PLOTS:
        image = (tmp_path / "plots" / name).read_bytes()
        assert image[:8] == PNG
        assert len(image) < 100_000
    assert done.stdout.count("extracted OTA core, signoff run") == len(plots.PLOTS)


def test_runs_split_over_two_folders(tmp_path, capsys):
    spec = signoff_runs(tmp_path)
    other = tmp_path / "other" / "spec"
    other.mkdir(parents=True)
    shutil.move(spec / "stability", other / "stability")
    done = run_plots(spec, other, "--out", tmp_path / "plots")
    assert done.returncode == 0, done.stderr
    assert "loop_gain.png" in done.stdout

    shutil.copytree(other / "stability", spec / "stability")
    assert "stability runs in more than one folder" in main_fails(capsys, spec, other, "--out", tmp_path / "again")


@pytest.mark.parametrize(
    "damage, message",
    [
        (
            lambda spec: shutil.rmtree(spec / "stability" / "ss_cold"),
            "no run folder, the stability bench has not run at ss_cold",
        ),
        (lambda spec: shutil.rmtree(spec / "calibration"), "no calibration runs"),
        (lambda spec: (spec / "transfer" / "tt" / "transfer.txt").unlink(), "transfer.txt: no such file"),
        (lambda spec: (spec / "thd" / "tt" / "cells.spice").unlink(), "cells.spice: no such file"),
        (
            lambda spec: shutil.copy(CASES / "garbled.txt", spec / "bandwidth" / "ff_cold" / "closed_loop.txt"),
            "line 4 has 1 values, the header names 2",
        ),
        (
            lambda spec: shutil.copy(CASES / "garbled.txt", spec / "thd" / "tt" / "thd.txt"),
            "first column is 'frequency', expected 'time'",
        ),
    ],
    ids=["corner", "bench", "file", "cells", "garbled", "wrong_record"],
)
def test_bad_runs_fail(tmp_path, capsys, damage, message):
    spec = signoff_runs(tmp_path)
    damage(spec)
    assert message in main_fails(capsys, spec, "--out", tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_garbled_model_fails(tmp_path, capsys):
    spec = signoff_runs(tmp_path)
    model = spec / "model" / "tt" / "model"
    model.mkdir(parents=True)
    (model / "thd.txt").write_text(" time vod\n 0 0.1\n 1e-9 nan\n")
    error = main_fails(capsys, spec, "--out", tmp_path / "plots")
    assert "model/thd.txt: line 3 holds a value that is not finite" in error


def test_missing_runs_folder(tmp_path, capsys):
    assert "no such folder" in main_fails(capsys, tmp_path / "absent", "--out", tmp_path / "plots")
