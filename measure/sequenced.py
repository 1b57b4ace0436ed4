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

from measure import bench, wrdata
from measure import column as column_bench
from measure.column import (CANCEL_RESIDUAL, CG_RANGE, DARK_MOVE, DARK_SPREAD, READS,
                            SAMPLE_TIME, C1_MAX, sense_step)

SETTLE_ROWS = 5
READ_TOLERANCE = 0.2e-6        # s, two clocks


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


def judge(given, data, supply, temperature):
    """Figures of the run and the number of failures among them."""
    falls = column_bench.sample_ends(data, supply, "column.dat")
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

    held = column_bench.held_at(data, falls)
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

    # bright pixel
    bright, missed = column_bench.bright_pixel(held, given, dark)
    figures.update(bright)
    failures += missed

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
