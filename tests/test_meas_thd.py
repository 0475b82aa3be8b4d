import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import thd  # noqa: E402
from meas.waveform import WaveformError, read_wrdata  # noqa: E402
from meas_support import parse_figures, run_script, write_wrdata  # noqa: E402

FREQ = 1e6
PERIOD = 1 / FREQ


# HELPERS

def uneven_time(periods, points_per_period=100, seed=1):
    # Steps of 0.3 to 1 times the nominal, plus clusters of tiny steps as at ngspice breakpoints.
    rng = np.random.default_rng(seed)
    nominal = PERIOD / points_per_period
    steps = rng.uniform(0.3, 1.0, int(3 * periods * points_per_period)) * nominal
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < periods * PERIOD]
    clusters = rng.choice(time[1:-1], 8, replace=False)
    extra = (clusters[:, None] + np.array([1e-15, 1e-13, 1e-12])).ravel()
    return np.unique(np.concatenate((time, extra)))


def tone(time, harmonics, phase=0.4, dc=0.9, amplitude=0.32):
    """A sine with harmonics given as {k: dBc}, each with its own phase."""
    signal = dc + amplitude * np.sin(2 * np.pi * FREQ * time + phase)
    for order, dbc in harmonics.items():
        signal += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * FREQ * time + 0.7 * order)
    return signal


def expected_thd(harmonics, highest=9):
    return 10 * np.log10(sum(10 ** (dbc / 10) for order, dbc in harmonics.items() if order <= highest))


def run_thd(*args):
    return run_script("meas/thd.py", *args)


def sine_file(tmp_path, harmonics, periods=6.3, name="vod", **options):
    time = uneven_time(periods)
    return write_wrdata(tmp_path / "thd.dat", {"time": time, name: tone(time, harmonics, **options)})


# KNOWN HARMONICS

def test_known_harmonics_from_command_line(tmp_path):
    harmonics = {2: -70, 3: -62, 9: -66, 10: -60}
    path = sine_file(tmp_path, harmonics)
    result = run_thd(path, "--signal", "vod", "--freq", FREQ, "--periods", 4, "--harmonics", 9)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["thd_dbc", "hd2_dbc", "hd3_dbc"]
    assert figures["thd_dbc"] == pytest.approx(expected_thd(harmonics), abs=0.2)
    assert figures["hd2_dbc"] == pytest.approx(-70, abs=0.2)
    assert figures["hd3_dbc"] == pytest.approx(-62, abs=0.2)


@pytest.mark.parametrize("hd2, hd3", [(-70, -62), (-62, -70)])
def test_harmonic_order(tmp_path, hd2, hd3):
    harmonics = {2: hd2, 3: hd3}
    figures = thd.measure(read_wrdata(sine_file(tmp_path, harmonics)), "vod", FREQ)
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=0.2)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=0.2)
    assert figures["thd_dbc"] == pytest.approx(expected_thd(harmonics), abs=0.2)


def test_highest_harmonic_counted(tmp_path):
    harmonics = {2: -70, 3: -62, 10: -60}
    waveform = read_wrdata(sine_file(tmp_path, harmonics))
    nine = thd.measure(waveform, "vod", FREQ, harmonics=9)
    ten = thd.measure(waveform, "vod", FREQ, harmonics=10)
    assert nine["thd_dbc"] == pytest.approx(expected_thd(harmonics, 9), abs=0.2)
    assert ten["thd_dbc"] == pytest.approx(expected_thd(harmonics, 10), abs=0.2)


def test_pure_sine(tmp_path):
    figures = thd.measure(read_wrdata(sine_file(tmp_path, {})), "vod", FREQ)
    assert figures["thd_dbc"] < -100
    assert figures["hd2_dbc"] < -100
    assert figures["hd3_dbc"] < -100


def test_window_is_the_last_periods(tmp_path):
    # Distorted for the first two periods only, clean for the last four.
    time = uneven_time(6.3)
    signal = tone(time, {}) + np.where(time < 2 * PERIOD, 0.32 * 0.01 * np.sin(6 * np.pi * FREQ * time), 0)
    waveform = read_wrdata(write_wrdata(tmp_path / "thd.dat", {"time": time, "vod": signal}))
    assert thd.measure(waveform, "vod", FREQ, periods=4)["thd_dbc"] < -100
    assert thd.measure(waveform, "vod", FREQ, periods=6)["thd_dbc"] > -60


def test_real_ngspice_layout():
    # Linear RC of 20 kOhm and 1 pF driven by 10 uA at 1 MHz, written by tests/cases/meas/wrdata_rc.sp.
    waveform = read_wrdata(ROOT / "tests/cases/meas/wrdata_rc.dat")
    assert waveform.names == ["time", "vod", "id", "v(a)-v(b)"]
    assert np.array_equal(waveform["vod"], waveform["v(a)-v(b)"])
    powers = thd.harmonic_powers(waveform.time, waveform["vod"], FREQ, 2, 9)
    gain = 2 * 20e3 / np.hypot(1, 2 * np.pi * FREQ * 20e3 * 1e-12)
    assert 2 * np.sqrt(powers[0]) == pytest.approx(gain * 10e-6, rel=2e-3)
    assert thd.measure(waveform, "vod", FREQ, periods=2)["thd_dbc"] < -100


# RECORDS THAT GIVE NO FIGURE

def test_record_shorter_than_periods(tmp_path):
    result = run_thd(sine_file(tmp_path, {}, periods=3.5), "--signal", "vod", "--freq", FREQ, "--periods", 4)
    assert result.returncode == 1
    assert re.search(r"holds 3\.\d+ periods of 1e\+06 Hz, 4 needed", result.stderr)
    assert result.stdout == ""


def test_coarse_steps(tmp_path):
    time = np.linspace(0, 6 * PERIOD, 6 * 30 + 1)
    path = write_wrdata(tmp_path / "thd.dat", {"time": time, "vod": tone(time, {})})
    with pytest.raises(WaveformError, match="too coarse"):
        thd.measure(read_wrdata(path), "vod", FREQ)


@pytest.mark.parametrize("level", [0.0, 0.9])
def test_constant_signal(tmp_path, level):
    time = uneven_time(6.3)
    path = write_wrdata(tmp_path / "thd.dat", {"time": time, "vod": np.full_like(time, level)})
    result = run_thd(path, "--signal", "vod", "--freq", FREQ)
    assert result.returncode == 1
    assert result.stderr == "thd.py: no fundamental at 1e+06 Hz\n"


def test_missing_fundamental(tmp_path):
    # At half the frequency the 1 MHz tone falls on the second harmonic, and the fundamental bin is empty.
    path = sine_file(tmp_path, {}, periods=10.2)
    with pytest.raises(WaveformError, match="no fundamental at 500000 Hz, the largest tone is at 1e\\+06 Hz"):
        thd.measure(read_wrdata(path), "vod", FREQ / 2)


def test_wrong_frequency(tmp_path):
    path = sine_file(tmp_path, {})
    with pytest.raises(WaveformError, match="no fundamental at 2e\\+06 Hz, the largest tone is at 1e\\+06 Hz"):
        thd.measure(read_wrdata(path), "vod", 2 * FREQ)


# FILES THAT CANNOT BE READ

GOOD = " time            vod             \n 0.0e+00 1.0e+00 \n 1.0e-09 2.0e+00 \n 2.0e-09 3.0e+00 \n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("\n  \n", "empty file"),
        (" time vod\n", "0 data rows"),
        (" 0.0 1.0\n 1.0e-09 2.0\n", "no vector names"),
        (GOOD.replace("2.0e+00", "2.0e+0O"), "line 3 is not numeric"),
        (GOOD.replace(" 2.0e+00 ", " "), "line 3 has 1 values, the header names 2"),
        (GOOD.replace(" 2.0e+00 ", " 2.0e+00 7.0 "), "line 3 has 3 values"),
        (GOOD.replace("2.0e+00", "nan"), "line 3 holds a value that is not finite"),
        (GOOD.replace("2.0e-09", "0.5e-09"), "line 4, time falls"),
        (GOOD.replace(" time ", " frequency "), "expected 'time'"),
        (" time vod time vod\n 0 1 0 1\n 1 2 1 2\n", "repeated column names time vod"),
    ],
    ids=[
        "empty",
        "blank",
        "header_only",
        "no_header",
        "garbled",
        "short_row",
        "long_row",
        "not_finite",
        "time_falls",
        "not_time",
        "no_single_scale",
    ],
)
def test_unreadable_file(tmp_path, capsys, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveformError, match=re.escape(message)):
        read_wrdata(path)
    assert thd.main([str(path), "--signal", "vod", "--freq", str(FREQ)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and captured.out == ""


def test_missing_file(tmp_path):
    result = run_thd(tmp_path / "absent.dat", "--signal", "vod", "--freq", FREQ)
    assert result.returncode == 1
    assert "absent.dat: no such file" in result.stderr


def test_missing_column(tmp_path):
    result = run_thd(sine_file(tmp_path, {}), "--signal", "vout", "--freq", FREQ)
    assert result.returncode == 1
    assert "no column 'vout' (columns: time vod)" in result.stderr


def test_repeated_time_rows_dropped(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text(" time v(outp)-v(outn)\n 0 1\n 1e-9 2\n 1e-9 5\n 2e-9 3\n")
    waveform = read_wrdata(path)
    assert list(waveform.time) == [0, 1e-9, 2e-9]
    assert list(waveform["v(outp)-v(outn)"]) == [1, 2, 3]


# NOISE FLOOR

def comb_file(tmp_path, periods=4, record=6, harmonics=None):
    # On the resampling grid itself, so the spline adds nothing. Below 18 bins (of the 4-period window)
    # each bin between harmonics holds a tone of 1e-4 of the fundamental, above it 4e-4.
    step = PERIOD / thd.POINTS_PER_PERIOD
    time = np.arange(record * thd.POINTS_PER_PERIOD + 1) * step
    signal = tone(time, harmonics or {}, phase=0.0)
    for index in range(1, 9 * periods + 1):
        if index % periods:
            size = 1e-4 if index < 18 else 4e-4
            signal += 0.32 * size * np.sin(2 * np.pi * index * FREQ / periods * time + 0.3 * index)
    return write_wrdata(tmp_path / "thd.dat", {"time": time, "vod": signal})


def test_noise_floor_is_the_median_bin(tmp_path):
    waveform = read_wrdata(comb_file(tmp_path))
    assert thd.noise_floor_dbc(waveform, "vod", FREQ, 4) == pytest.approx(20 * np.log10(4e-4), abs=0.05)


def test_noise_floor_leaves_out_harmonics(tmp_path):
    waveform = read_wrdata(comb_file(tmp_path, harmonics={2: -40, 3: -45, 9: -50}))
    assert thd.noise_floor_dbc(waveform, "vod", FREQ, 4) == pytest.approx(20 * np.log10(4e-4), abs=0.05)
    assert thd.measure(waveform, "vod", FREQ, 4)["hd3_dbc"] == pytest.approx(-45, abs=0.05)


def test_noise_floor_needs_two_periods(tmp_path):
    waveform = read_wrdata(comb_file(tmp_path))
    with pytest.raises(WaveformError, match="no bins between the harmonics"):
        thd.noise_floor_dbc(waveform, "vod", FREQ, 1)


def test_noise_floor_short_record(tmp_path):
    waveform = read_wrdata(comb_file(tmp_path, record=3))
    with pytest.raises(WaveformError, match="holds 3.000 periods of 1e\\+06 Hz, 4 needed"):
        thd.noise_floor_dbc(waveform, "vod", FREQ, 4)
