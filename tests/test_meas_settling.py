import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import settling  # noqa: E402
from meas.waveform import WaveformError, read_wrdata  # noqa: E402
from meas_support import parse_figures, run_script, write_wrdata  # noqa: E402

FREQ = 1e6
RING = 2.5e6
HARMONIC = 2e6
BAND = 5e-3
STEP = 1e-9


# HELPERS

# The ringing's envelope stands this much above the band at its last peak outside, so that what the fit takes
# from a ringing not yet dead in its periods (up to about 0.1 mV) cannot move the exit to the peak before.
OVERSHOOT = 1.03


def ringing_decay(peaks, size, ring=RING):
    """Decay time for which a ringing of this size stands OVERSHOOT times the band at its given peak."""
    return peaks / (2 * ring) / np.log(size / (OVERSHOOT * BAND))


def ringing_exit(peaks, size, ring=RING):
    """Last exit from the band of that ringing in us: just after its peak, where the decaying envelope times the
    cosine falls back to the band, found by bisection over the quarter period after the peak."""
    peak = peaks / (2 * ring)
    decay = ringing_decay(peaks, size, ring)
    low, high = 0.0, 1 / (4 * ring)
    for _ in range(60):
        middle = (low + high) / 2
        inside = size * np.exp(-(peak + middle) / decay) * np.cos(2 * np.pi * ring * middle) < BAND
        low, high = (low, middle) if inside else (middle, high)
    return (peak + low) * 1e6


def segment(time, start, level, tone, ring=0.0, peaks=1, jump=0.0, decay=0.1e-6, ring_freq=RING):
    """Settled level with a 1 MHz tone of (amplitude, phase), a damped ringing whose last exit from the band is
    at exactly peaks half-periods of the ringing after start, and an exponential jump that dies long before that."""
    since = time - start
    values = level + tone[0] * np.sin(2 * np.pi * FREQ * time + tone[1])
    if ring:
        values += ring * np.exp(-since / ringing_decay(peaks, abs(ring), ring_freq)) * np.cos(2 * np.pi * ring_freq * since)
    values += jump * np.exp(-since / decay)
    return values


def record(pieces, end, time=None):
    """Waveform made of pieces (start, keyword arguments of segment), each running until the next."""
    if time is None:
        time = np.arange(round(end / STEP) + 1) * STEP
    values = np.zeros_like(time)
    starts = [start for start, _ in pieces] + [np.inf]
    for (start, shape), stop in zip(pieces, starts[1:]):
        inside = (time >= start) & (time < stop)
        values[inside] = segment(time[inside], start, **shape)
    return time, values


def settle_file(tmp_path, pieces, end=13e-6, time=None, name="cm"):
    time, values = record(pieces, end, time)
    return write_wrdata(tmp_path / "cm_step.txt", {"time": time, name: values})


def run_settling(path, *edges, signal="cm"):
    arguments = [path, "--signal", signal, "--freq", FREQ]
    for edge in edges:
        arguments += ["--edge", edge]
    return run_script("meas/settling.py", *arguments)


def period_average_settle(time, values, edge, stop):
    """The settling time that cm_step read before: a 1 us average centred on each point of the 1 ns grid,
    against its level over centres of the last 1 us to 0.5 us before the next edge."""
    area = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * STEP)))
    average = (area[1000:] - area[:-1000]) / 1e-6
    centre = time[500:-500]
    settled = (centre >= stop - 1e-6) & (centre <= stop - 0.5e-6)
    final = np.mean(average[settled])
    outside = (np.abs(average - final) > BAND) & (centre >= edge) & (centre <= stop - 0.5e-6)
    return np.max(centre[outside]) - edge


BEFORE = {"level": 0.0, "tone": (20e-3, 0.3)}


# KNOWN RINGING

def test_known_settling_from_command_line(tmp_path):
    # The tone's amplitude and phase move with each edge, as the signal's share of the common mode does.
    pieces = [
        (0.0, BEFORE),
        (3e-6, {"level": -3e-3, "tone": (15e-3, 1.1), "ring": 60e-3, "peaks": 6}),
        (8e-6, {"level": 2e-3, "tone": (25e-3, -0.4), "ring": -40e-3, "peaks": 3}),
    ]
    result = run_settling(settle_file(tmp_path, pieces), "up=3e-6", "down=8e-6")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == [
        "settle_up_us",
        "settle_down_us",
        "settle_us",
        "final_up_mv",
        "final_down_mv",
        "final_error_mv",
        "ripple_up_mv",
        "ripple_down_mv",
        "periodic_up_mv",
        "periodic_down_mv",
    ]
    assert figures["settle_up_us"] == pytest.approx(ringing_exit(6, 60e-3), abs=0.003)
    assert figures["settle_down_us"] == pytest.approx(ringing_exit(3, 40e-3), abs=0.003)
    assert figures["settle_us"] == figures["settle_up_us"]
    assert figures["final_up_mv"] == pytest.approx(-3, abs=0.02)
    assert figures["final_down_mv"] == pytest.approx(2, abs=0.02)
    assert figures["final_error_mv"] == pytest.approx(3, abs=0.02)
    # What is left of each ringing where the fit starts, 3 us after its edge: at most its envelope there, and more
# than half of it.
    envelope = 60 * np.exp(-3e-6 / ringing_decay(6, 60e-3))
    assert 0.5 * envelope < figures["ripple_up_mv"] <= envelope
    assert figures["ripple_down_mv"] < 0.05
    assert figures["periodic_up_mv"] == pytest.approx(15, abs=0.05)
    assert figures["periodic_down_mv"] == pytest.approx(25, abs=0.05)


@pytest.mark.parametrize("up, down", [(6, 3), (3, 6)])
def test_worst_edge_in_either_order(tmp_path, up, down):
    # The ringing still has 0.3 mV where the first fit starts, so the answer is held to 10 ns.
    pieces = [
        (0.0, BEFORE),
        (3e-6, {"level": 1e-3, "tone": (20e-3, 0.3), "ring": 30e-3, "peaks": up}),
        (8e-6, {"level": -4e-3, "tone": (20e-3, 0.3), "ring": 30e-3, "peaks": down}),
    ]
    waveform = read_wrdata(settle_file(tmp_path, pieces))
    figures = settling.measure(waveform, "cm", [("up", 3e-6), ("down", 8e-6)], FREQ)
    assert figures["settle_up_us"] == pytest.approx(ringing_exit(up, 30e-3), abs=0.01)
    assert figures["settle_down_us"] == pytest.approx(ringing_exit(down, 30e-3), abs=0.01)
    assert figures["settle_us"] == pytest.approx(ringing_exit(max(up, down), 30e-3), abs=0.01)
    assert figures["final_up_mv"] == pytest.approx(1, abs=0.02)
    assert figures["final_down_mv"] == pytest.approx(-4, abs=0.02)
    assert figures["final_error_mv"] == pytest.approx(4, abs=0.02)


def test_ringing_hidden_by_period_average(tmp_path):
    # An 80 mV step that decays in 0.15 us, under a 20 mV ringing at 2.5 MHz that leaves the band last at 2.2 us.
    pieces = [(0.0, BEFORE), (3e-6, {"level": 0.0, "tone": (20e-3, 0.3), "ring": 20e-3, "peaks": 11, "jump": -80e-3, "decay": 0.15e-6})]
    time, values = record(pieces, 13e-6)
    assert period_average_settle(time, values, 3e-6, 13e-6) < 1.0e-6

    figures = settling.measure(read_wrdata(settle_file(tmp_path, pieces)), "cm", [("up", 3e-6)], FREQ)
    assert figures["settle_us"] == pytest.approx(ringing_exit(11, 20e-3), abs=0.003)
    assert figures["settle_us"] > 2


def test_ringing_at_a_harmonic_is_kept(tmp_path):
    # A 20 mV ringing at exactly 2 MHz, the tone's second harmonic, leaves the band last at 1.5 us. It has died
    # long before the fitted periods, so removing the periodic part leaves it whole.
    pieces = [(0.0, BEFORE), (3e-6, {"level": 0.0, "tone": (20e-3, 0.3), "ring": 20e-3, "peaks": 6, "ring_freq": HARMONIC})]
    figures = settling.measure(read_wrdata(settle_file(tmp_path, pieces)), "cm", [("up", 3e-6)], FREQ)
    assert figures["settle_us"] == pytest.approx(ringing_exit(6, 20e-3, HARMONIC), abs=0.003)


def test_exponential_step_on_uneven_grid(tmp_path):
    # ngspice's own steps, 0.3 ns to 1 ns; the band is reached at 0.2 us ln(40 / 5).
    rng = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3e-9, 1e-9, 30000))))
    time = time[time < 9e-6]
    pieces = [(0.0, BEFORE), (3e-6, {"level": 1e-3, "tone": (20e-3, 0.3), "jump": 40e-3, "decay": 0.2e-6})]
    figures = settling.measure(read_wrdata(settle_file(tmp_path, pieces, time=time)), "cm", [("up", 3e-6)], FREQ)
    assert figures["settle_us"] == pytest.approx(0.2 * np.log(8), abs=0.003)
    assert figures["final_up_mv"] == pytest.approx(1, abs=0.02)


def steady_ripple(tmp_path, freq):
    """A 40 mV jump after the edge, with a steady 6 mV ripple at freq from the edge on."""
    time = np.arange(13001) * STEP
    _, values = record([(0.0, BEFORE), (3e-6, {"level": 0.0, "tone": (20e-3, 0.3), "jump": 40e-3})], 13e-6, time)
    values += np.where(time >= 3e-6, 6e-3 * np.sin(2 * np.pi * freq * time), 0)
    path = write_wrdata(tmp_path / "cm_step.txt", {"time": time, "cm": values})
    return settling.measure(read_wrdata(path), "cm", [("up", 3e-6)], FREQ)


def test_steady_harmonic_is_removed(tmp_path):
    # A steady ripple at 2 MHz is part of the signal's periodic steady state, so only the jump is judged:
    # 40 mV falls to 5 mV in 0.1 us ln 8.
    figures = steady_ripple(tmp_path, HARMONIC)
    assert figures["settle_us"] == pytest.approx(0.1 * np.log(8), abs=0.003)
    assert figures["ripple_up_mv"] < 0.05


def test_ripple_off_the_harmonics_is_kept(tmp_path):
    # A steady 6 mV ripple at 2.5 MHz is not periodic with the tone, so the common mode never settles.
    figures = steady_ripple(tmp_path, RING)
    assert figures["settle_us"] > 9.9
    assert figures["ripple_up_mv"] == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("harmonics", [1, 3])
def test_harmonics_argument(tmp_path, harmonics):
    # With the fundamental alone the steady 2 MHz ripple stays, with three harmonics it goes.
    time, values = record([(0.0, BEFORE), (3e-6, {"level": 0.0, "tone": (20e-3, 0.3), "jump": 40e-3})], 13e-6)
    values += np.where(time >= 3e-6, 6e-3 * np.sin(2 * np.pi * HARMONIC * time), 0)
    path = write_wrdata(tmp_path / "cm_step.txt", {"time": time, "cm": values})
    result = run_settling(path, "up=3e-6") if harmonics == 3 else run_script(
        "meas/settling.py", path, "--signal", "cm", "--freq", FREQ, "--edge", "up=3e-6", "--harmonics", 1)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    if harmonics == 1:
        assert figures["settle_us"] > 9.9
    else:
        assert figures["settle_us"] == pytest.approx(0.1 * np.log(8), abs=0.003)


# RECORDS THAT GIVE NO FIGURE

def test_missing_file(tmp_path):
    result = run_settling(tmp_path / "absent.txt", "up=3e-6")
    assert result.returncode == 1
    assert "absent.txt: no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file():
    result = run_settling(ROOT / "tests/cases/meas/cm_step_garbled.txt", "up=3e-6")
    assert result.returncode == 1
    assert "line 5 is not numeric" in result.stderr
    assert result.stdout == ""


def test_missing_column(tmp_path):
    result = run_settling(settle_file(tmp_path, [(0.0, BEFORE)], name="vod"), "up=3e-6")
    assert result.returncode == 1
    assert "no column 'cm'" in result.stderr


def test_step_never_leaves_the_band(tmp_path):
    result = run_settling(settle_file(tmp_path, [(0.0, BEFORE)]), "up=3e-6", "down=8e-6")
    assert result.returncode == 1
    assert "edge up never leaves the 5 mV band" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "edges, message",
    [
        (("up=3e-6", "down=14e-6"), "outside the record"),
        (("down=8e-6", "up=3e-6"), "rising order"),
        (("up=3e-6", "down=4.5e-6"), "edge up at 3e-06 s leaves 1.5e-06 s"),
        (("up=3e-6", "down=11.5e-6"), "edge down at 1.15e-05 s leaves 1.5e-06 s"),
    ],
    ids=["outside", "order", "short_first", "short_last"],
)
def test_edges_that_cannot_be_judged(tmp_path, edges, message):
    pieces = [(0.0, BEFORE), (3e-6, {"level": 0.0, "tone": (20e-3, 0.3), "jump": 40e-3})]
    result = run_settling(settle_file(tmp_path, pieces), *edges)
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("edge", ["up", "up=", "up=3u", "=3e-6", "up=3e-6=1"])
def test_garbled_edge_argument(tmp_path, edge):
    result = run_settling(tmp_path / "absent.txt", edge)
    assert result.returncode == 2
    assert "is not NAME=SECONDS" in result.stderr


def test_repeated_edge_name(tmp_path):
    result = run_settling(tmp_path / "absent.txt", "up=3e-6", "up=8e-6")
    assert result.returncode == 2
    assert "unique" in result.stderr
