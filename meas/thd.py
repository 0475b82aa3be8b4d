#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.waveform import WaveformError, read_wrdata, resample

POINTS_PER_PERIOD = 1024
COARSEST_STEP = 1 / 50  # of a period
FLOOR_DBC = -300.0


def spectrum(time, signal, freq, periods):
    """Amplitude of each FFT bin over the last whole periods, with the fundamental in bin 'periods'."""
    period = 1 / freq
    start = time[-1] - periods * period
    if start < time[0] - 1e-6 * period:
        held = (time[-1] - time[0]) / period
        raise WaveformError(f"the record holds {held:.3f} periods of {freq:g} Hz, {periods} needed")
    start = max(start, time[0])

    # Cubic interpolation is used because linear interpolation between simulator points adds
    # about -70 dBc of harmonics at 50 points a period, where the spline adds -130 dBc.
    # The step limit keeps the spline there, with 0.1% to spare for the digits that ngspice prints.
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    widest = np.max(np.diff(time[first:]))
    if widest > 1.001 * COARSEST_STEP * period:
        raise WaveformError(
            f"a time step of {widest:.3g} s is too coarse for {freq:g} Hz, "
            f"limit the transient step to {COARSEST_STEP * period:.3g} s"
        )
    samples = resample(time, signal, start, period / POINTS_PER_PERIOD, periods * POINTS_PER_PERIOD, "cubic")

    # Whole periods with a rectangular window put harmonic k in bin k * periods.
    amplitude = np.abs(np.fft.rfft(samples)) / len(samples)
    floor = 1e-9 * np.max(np.abs(samples))
    largest = int(np.argmax(amplitude[1:])) + 1
    if not amplitude[periods] > floor or largest != periods:
        found = f", the largest tone is at {largest / (periods * period):g} Hz" if amplitude[largest] > floor else ""
        raise WaveformError(f"no fundamental at {freq:g} Hz{found}")
    return amplitude


def harmonic_powers(time, signal, freq, periods, harmonics):
    return spectrum(time, signal, freq, periods)[periods * np.arange(1, harmonics + 1)] ** 2


# A power that is exactly zero is reported at the floor, to keep the figure a number.
def dbc(power, reference):
    if power <= 0:
        return FLOOR_DBC
    return max(10 * np.log10(power / reference), FLOOR_DBC)


def measure(waveform, signal, freq, periods=4, harmonics=9):
    powers = harmonic_powers(waveform.time, waveform[signal], freq, periods, harmonics)
    return {
        "thd_dbc": dbc(np.sum(powers[1:]), powers[0]),
        "hd2_dbc": dbc(powers[1], powers[0]),
        "hd3_dbc": dbc(powers[2], powers[0]),
    }


def noise_floor_dbc(waveform, signal, freq, periods, harmonics=9):
    """Median power of the bins up to the highest harmonic counted, harmonics left out, against the fundamental."""
    if periods < 2:
        raise WaveformError(f"{periods} period leaves no bins between the harmonics")
    power = spectrum(waveform.time, waveform[signal], freq, periods) ** 2
    bins = np.arange(1, harmonics * periods + 1)
    bins = bins[bins % periods != 0]
    return dbc(np.median(power[bins]), power[periods])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thd.py", description="THD of a periodic signal in an ngspice wrdata file")
    parser.add_argument("file")
    parser.add_argument("--signal", required=True)
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=4, help="whole periods taken before the end")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted")
    args = parser.parse_args(argv)
    if not args.freq > 0:
        parser.error("--freq must be positive")
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    if not 3 <= args.harmonics < POINTS_PER_PERIOD // 2:
        parser.error(f"--harmonics must be from 3 to {POINTS_PER_PERIOD // 2 - 1}")

    try:
        figures = measure(read_wrdata(args.file), args.signal, args.freq, args.periods, args.harmonics)
    except WaveformError as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
