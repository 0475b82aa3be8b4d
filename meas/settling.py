#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.waveform import WaveformError, read_wrdata, resample

POINTS_PER_PERIOD = 1000


def periodic_basis(time, freq, harmonics):
    """Columns of the level and of the sine and cosine of the tone and its harmonics up to the given order."""
    columns = [np.ones_like(time)]
    for order in range(1, harmonics + 1):
        phase = 2 * np.pi * order * freq * time
        columns += [np.sin(phase), np.cos(phase)]
    return np.column_stack(columns)


def edge_response(waveform, signal, name, edge, end, freq, band, periods, harmonics):
    """Settling time after an edge, the level that the signal settles to before end, the largest distance from
    that level left over the fitted periods, and the peak of the periodic part that was removed."""
    step = 1 / freq / POINTS_PER_PERIOD
    fitted = periods * POINTS_PER_PERIOD
    count = int(np.ceil((end - edge) / step - 1e-6))
    if count <= fitted:
        raise WaveformError(
            f"edge {name} at {edge:.9g} s leaves {end - edge:.9g} s before the next edge or the end, "
            f"less than the {periods} periods that the fit takes"
        )
    time = edge + step * np.arange(count)
    values = resample(waveform.time, waveform[signal], edge, step, count)

    # SIGNAL REMOVED
    # The signal's steady state is periodic with the tone, its harmonics included, and is fitted on the last
    # whole periods before the end, where the loop's response has died. The fit is made after each edge
    # because the signal's share of the common mode moves with the operating point. A ringing that decays
    # after the edge is not periodic, so subtracting the fitted part leaves it in the judged waveform.
    window = slice(count - fitted, count)
    basis = periodic_basis(time, freq, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis[window], values[window], rcond=None)
    level = coefficients[0]
    periodic = basis[:, 1:] @ coefficients[1:]
    distance = np.abs(values - periodic - level)
    ripple = np.max(distance[window])
    removed = np.max(np.abs(periodic[window]))

    # LAST EXIT FROM THE BAND
    outside = np.flatnonzero(distance > band)
    if not len(outside):
        raise WaveformError(f"the response to edge {name} never leaves the {band * 1e3:g} mV band, so the record does not hold that edge")
    last = outside[-1]
    # A response still outside the band at the end reads the whole stretch, never a short time.
    if last == count - 1:
        return time[last] - edge, level, ripple, removed
    fraction = (distance[last] - band) / (distance[last] - distance[last + 1])
    return time[last] + fraction * step - edge, level, ripple, removed


def measure(waveform, signal, edges, freq, band=5e-3, periods=2, harmonics=3):
    times = [time for _, time in edges]
    if times != sorted(times) or len(set(times)) != len(times):
        raise WaveformError("edges must be given in rising order of time")
    if times[0] < waveform.time[0] or times[-1] >= waveform.time[-1]:
        raise WaveformError(
            f"an edge lies outside the record ({waveform.time[0]:.9g} s to {waveform.time[-1]:.9g} s)"
        )

    ends = times[1:] + [waveform.time[-1]]
    figures = {}
    levels = {}
    ripples = {}
    removed = {}
    for (name, edge), end in zip(edges, ends):
        settle, level, ripple, periodic = edge_response(waveform, signal, name, edge, end, freq, band, periods, harmonics)
        figures[f"settle_{name}_us"] = settle * 1e6
        levels[f"final_{name}_mv"] = level * 1e3
        ripples[f"ripple_{name}_mv"] = ripple * 1e3
        removed[f"periodic_{name}_mv"] = periodic * 1e3
    figures["settle_us"] = max(figures.values())
    figures.update(levels)
    figures["final_error_mv"] = max(abs(value) for value in levels.values())
    figures.update(ripples)
    figures.update(removed)
    return figures


def edge_argument(text):
    match = re.fullmatch(r"([A-Za-z]\w*)=(\S+)", text)
    try:
        return match[1], float(match[2])
    except (TypeError, ValueError):
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=SECONDS") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="settling.py", description="Settling after steps, with the signal's periodic steady state removed, from an ngspice wrdata file"
    )
    parser.add_argument("file")
    parser.add_argument("--signal", required=True)
    parser.add_argument("--edge", type=edge_argument, action="append", required=True, help="NAME=SECONDS, in rising order")
    parser.add_argument("--freq", type=float, required=True, help="signal tone in Hz")
    parser.add_argument("--band", type=float, default=5e-3, help="settling band in the signal's unit")
    parser.add_argument("--periods", type=int, default=2, help="whole periods of the tone fitted before the next edge")
    parser.add_argument("--harmonics", type=int, default=3, help="highest harmonic of the tone in the fitted periodic part")
    args = parser.parse_args(argv)
    if not args.freq > 0:
        parser.error("--freq must be positive")
    if not args.band > 0:
        parser.error("--band must be positive")
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    if args.harmonics < 1:
        parser.error("--harmonics must be at least 1")
    names = [name for name, _ in args.edge]
    if len(set(names)) != len(names) or "error" in names:
        parser.error("edge names must be unique and other than 'error'")

    try:
        figures = measure(read_wrdata(args.file), args.signal, args.edge, args.freq, args.band, args.periods, args.harmonics)
    except WaveformError as error:
        print(f"settling.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
