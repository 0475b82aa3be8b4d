#!/usr/bin/env python3
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

FREQ = 1e6
AMPLITUDE = 0.32
HD2_DBC = -70
HD3_DBC = -62
R_T = 40e3
BOW = 1.2e-3  # V, the sag at zero current below the chord through the ends
PEAK = 10e-6
POLE = 8e6
LOOP_DC_DB = 44
LOOP_POLES = (100e3, 15e6)


def write(name, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .9e}" for value in row))
    (HERE / name).write_text("\n".join(lines) + "\n")


def sweep(start, stop, per_decade):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


# TRANSFER
# A triangle from +10 uA to -10 uA and back from 17 us, with a quadratic bow. The 50 mV held
# before 17 us must stay out of the fit.
settle = np.arange(0, 17) * 1e-6
ramp = 17e-6 + np.arange(121) * 0.5e-6
current = PEAK * (2 * np.abs(1 - (ramp - 17e-6) / 30e-6) - 1)
write(
    "transfer.txt",
    {
        "time": np.concatenate((settle, ramp)),
        "id": np.concatenate((np.zeros_like(settle), current)),
        "vod": np.concatenate((np.full_like(settle, 0.05), R_T * current + BOW * (current / PEAK) ** 2)),
    },
)

# THD
# 4.25 periods at 64 points a period, HD2 and HD3 with phases of their own.
time = np.arange(273) / (64 * FREQ)
phase = 2 * np.pi * FREQ * time
vod = AMPLITUDE * (
    np.sin(phase + 0.4)
    + 10 ** (HD2_DBC / 20) * np.sin(2 * phase + 1.1)
    + 10 ** (HD3_DBC / 20) * np.sin(3 * phase - 0.6)
)
write("thd.txt", {"time": time, "vod": 1e-3 + vod})

# CLOSED LOOP
frequency = sweep(1e3, 200e6, 20)
write("closed_loop.txt", {"frequency": frequency, "zt_db": 20 * np.log10(R_T) - 10 * np.log10(1 + (frequency / POLE) ** 2)})

# LOOP GAIN
frequency = sweep(1e3, 1e9, 20)
loop = 10 ** (LOOP_DC_DB / 20) / np.prod([1 + 1j * frequency / pole for pole in LOOP_POLES], axis=0)
write("loop_gain.txt", {"frequency": frequency, "dm_db": 20 * np.log10(np.abs(loop)), "dm_deg": np.degrees(np.angle(loop))})

# CALIBRATION
# cal_en crosses 0.9 V at 1.53 us and cal_done at 5.01 us, and the search ends on code 42.
steps = [
    (0.0, 0.0, 0, 0.0, 0.0),
    (0.3e-6, -0.02, 32, 0.0, 0.0),
    (1.52e-6, 0.003, 32, 0.0, 0.0),
    (1.54e-6, 0.0, 32, 1.8, 0.0),
    (2.0e-6, 0.0, 48, 1.8, 0.0),
    (2.5e-6, 0.0, 40, 1.8, 0.0),
    (3.0e-6, 0.0, 44, 1.8, 0.0),
    (3.5e-6, 0.0, 42, 1.8, 0.0),
    (4.0e-6, 0.0, 43, 1.8, 0.0),
    (4.5e-6, 0.0, 42, 1.8, 0.0),
    (5.0e-6, 0.0, 42, 1.8, 0.0),
    (5.02e-6, 0.0002, 42, 1.8, 1.8),
    (8.0e-6, 0.0002, 42, 1.8, 1.8),
    (8.05e-6, 0.16, 42, 1.8, 1.8),
    (9.3e-6, 0.16, 42, 1.8, 1.8),
]
write("calibration.txt", dict(zip(["time", "vod", "trim_code", "cal_en", "cal_done"], map(np.array, zip(*steps)))))
