# ---------------------------------------------------------------------------
# column.py  pass or fail of each pixel in the column bench
# ---------------------------------------------------------------------------
"""Each pixel is read at the end of both frames, 1 us after its sample
falls. A lit pixel's signal is the drop of its output from frame 1 to
frame 2 over the charge of the extra integration."""

import sys

import numpy as np

from measure import bench, waveform, wrdata

CG_RANGE = (12.0, 18.0)        # uV/e-
DARK_MOVE = 2e-3               # V beyond what the dark charge explains
FULL_SCALE = 0.8               # V
HOLD_DELAY = 1e-6


def main():
    folder = bench.run_folder()
    given = bench.parameters(folder / "column.params")
    data = wrdata.read(folder / "column.dat", ["time", "v(out0)", "v(out1)", "v(sh)"])
    vdd = bench.supply()
    time = data["time"]

    falls = bench.sample_falls(time, data["v(sh)"], vdd)
    if len(falls) != 4:
        raise wrdata.WaveformError(f"expected 4 samples on the sample line, found {len(falls)}")
    held = {}
    for edge, (row, frame) in zip(falls, [(0, 1), (1, 1), (0, 2), (1, 2)]):
        for column in (0, 1):
            held[(row, column, frame)] = waveform.value_at(time, data[f"v(out{column})"], edge + HOLD_DELAY)

    extra = given["tint2"] - given["tint1"]
    dark = bench.dark_current(bench.temperature())
    figures, failures = {}, 0

    def drop(row, column):
        return held[(row, column, 1)] - held[(row, column, 2)]

    # lit pixels: conversion gain from the extra charge of frame 2
    gains = []
    for row, column in [(0, 0), (1, 0)]:
        charge = (given[f"iph{row}{column}"] + dark) * extra / bench.Q
        gain = drop(row, column) / charge * 1e6
        gains.append(gain)
        figures[f"cg{row}{column}_uv_per_e"] = gain
        failures += not CG_RANGE[0] <= gain <= CG_RANGE[1]

    # dark pixel with charge put on SN before release in frame 2
    expected = np.mean(gains) * 1e-6 * dark * extra / bench.Q
    residual = drop(0, 1) - expected
    figures["dark01_residual_mv"] = residual * 1e3
    figures["injected_step_mv"] = given["qinj"] / bench.Q * np.mean(gains) * 1e-3
    failures += abs(residual) > DARK_MOVE

    # bright pixel: full scale in the shortest integration, against the dark pixel of its column
    short_signal = held[(0, 1, 1)] - held[(1, 1, 1)]
    short_charge = (given["iph11"] + dark) * given["tint1"] / bench.Q
    figures["cg11_short_uv_per_e"] = short_signal / short_charge * 1e6
    figures["bright11_short_v"] = short_signal
    failures += not CG_RANGE[0] <= figures["cg11_short_uv_per_e"] <= CG_RANGE[1]
    long_signal = held[(0, 1, 2)] - held[(1, 1, 2)]
    figures["bright11_long_v"] = long_signal
    failures += long_signal < FULL_SCALE

    for (row, column, frame), value in sorted(held.items()):
        figures[f"out{row}{column}_frame{frame}_v"] = value
    figures["failures"] = failures
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
