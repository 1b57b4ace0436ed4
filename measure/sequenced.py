# ---------------------------------------------------------------------------
# sequenced.py  pass or fail of the sequencer-driven column bench
# ---------------------------------------------------------------------------
"""Each pixel is read 1 us after its row's sample falls, at the end of both
frames. The reads must come when the phase table puts them, which shows
that the sequencer ran the tile. A lit pixel's signal is the drop of its
output from frame 1 to frame 2 over the charge of the extra integration.
Pixel 01 takes a known charge on SN before clamp release in frame 2, which
must cancel, and pixels 01 and 10 are dark in rows and columns of their
own, so their absolute levels must agree."""

import sys

import numpy as np

from measure import bench, waveform, wrdata

CG_RANGE = (12.0, 18.0)        # uV/e-
CANCEL_RESIDUAL = 2e-3         # V left of the injected charge, against about 7 mV uncancelled
DARK_MOVE = 5e-3               # V beyond the photodiode's dark signal, the dark-drift limit
DARK_SPREAD = 2e-3             # V between the two dark pixels in one frame
FULL_SCALE = 0.8               # V
HOLD_DELAY = 1e-6
SAMPLE_TIME = 2e-6
SETTLE_ROWS = 5
READ_TOLERANCE = 0.2e-6        # s, two clocks
C1_MAX = 10e-15                # F, well above C1, to check that the charge went in
READS = [(0, 1), (1, 1), (0, 2), (1, 2)]   # (row, frame) in order of time


def read_times(given):
    """Sample falls that the phase table gives. Row r leaves its first
    reset at tstart + r row times. A frame is settle, integration and read,
    the next reset follows the read, and the sample falls 2 us into a read."""
    row = given["row"]
    times = []
    for line, frame in READS:
        read_start = given["tstart"] + line * row + SETTLE_ROWS * row + given["tint1"]
        if frame == 2:
            read_start += 2 * row + SETTLE_ROWS * row + given["tint2"]
        times.append(read_start + SAMPLE_TIME)
    return times


def held_values(data, falls):
    """{(row, column, frame): output HOLD_DELAY after that row's sample}"""
    held = {}
    for edge, (row, frame) in zip(falls, READS):
        for column in (0, 1):
            held[(row, column, frame)] = waveform.value_at(data["time"], data[f"v(out{column})"], edge + HOLD_DELAY)
    return held


def sense_step(data, start):
    """Change of SN01 over the 1.5 us injection, with 1.5 us to spare."""
    return waveform.value_at(data["time"], data["v(sn01)"], start + 3e-6) - waveform.value_at(data["time"], data["v(sn01)"], start - 0.1e-6)


def judge(given, data, supply, temperature):
    """Figures of the run and the number of failures among them."""
    falls = bench.sample_falls(data["time"], data["v(sh)"], supply)
    if len(falls) != len(READS):
        raise wrdata.WaveformError(f"expected {len(READS)} samples on the sample line, found {len(falls)}")
    figures, failures = {}, 0

    # reads where the phase table puts them
    late = max(abs(found - wanted) for found, wanted in zip(falls, read_times(given)))
    figures["read_time_error_us"] = late * 1e6
    failures += late > READ_TOLERANCE

    # the charge went onto SN01
    injected = -sense_step(data, given["tinj"])
    if injected < 0.5 * given["qinj"] / C1_MAX:
        raise wrdata.WaveformError(f"SN01 fell {injected * 1e3:.2f} mV over the injection: the charge did not go in")
    figures["injected_sn_mv"] = injected * 1e3

    held = held_values(data, falls)
    extra = given["tint2"] - given["tint1"]
    dark = bench.dark_current(temperature)

    def drop(row, column):
        return held[(row, column, 1)] - held[(row, column, 2)]

    # lit pixel: conversion gain from the extra charge of frame 2
    charge = (given["iph00"] + dark) * extra / bench.Q
    gain = drop(0, 0) / charge * 1e6
    figures["cg00_uv_per_e"] = gain
    failures += not CG_RANGE[0] <= gain <= CG_RANGE[1]
    dark_signal = gain * 1e-6 * dark * extra / bench.Q

    # charge on SN01 before release must cancel
    residual = drop(0, 1) - dark_signal
    figures["cancel01_residual_mv"] = residual * 1e3
    figures["injected_step_mv"] = given["qinj"] / bench.Q * gain * 1e-3
    failures += abs(residual) > CANCEL_RESIDUAL

    # dark pixel stays dark
    move = drop(1, 0) - dark_signal
    figures["dark10_move_mv"] = move * 1e3
    failures += abs(move) > DARK_MOVE

    # bright pixel: full scale in the shortest integration, against the dark pixel of its column
    short_signal = held[(0, 1, 1)] - held[(1, 1, 1)]
    short_charge = (given["iph11"] + dark) * given["tint1"] / bench.Q
    figures["cg11_short_uv_per_e"] = short_signal / short_charge * 1e6
    figures["bright11_short_v"] = short_signal
    failures += not CG_RANGE[0] <= figures["cg11_short_uv_per_e"] <= CG_RANGE[1]
    long_signal = held[(0, 1, 2)] - held[(1, 1, 2)]
    figures["bright11_long_v"] = long_signal
    failures += long_signal < FULL_SCALE

    # two dark pixels in different rows and columns, which a row line
    # coupling onto SN would split
    spread = abs(held[(0, 1, 1)] - held[(1, 0, 1)])
    figures["dark_spread_mv"] = spread * 1e3
    failures += spread > DARK_SPREAD

    for (row, column, frame), value in sorted(held.items()):
        figures[f"out{row}{column}_frame{frame}_v"] = value
    figures["failures"] = failures
    return figures


def main():
    folder = bench.run_folder()
    given = bench.parameters(folder / "column.params")
    data = wrdata.read(folder / "column.dat", ["time", "v(out0)", "v(out1)", "v(sh)", "v(sn01)"])
    bench.report(judge(given, data, bench.supply(), bench.temperature()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
