# ---------------------------------------------------------------------------
# settle.py  settling error of the column step through the sample-and-hold
# ---------------------------------------------------------------------------

import sys

from measure import bench, waveform, wrdata

HOLD_DELAY = 1e-6
SWING = 0.8
N3 = "v(xtile.xp10.n3)"


def held_values(path):
    data = wrdata.read(path, ["time", "v(out0)", "v(sh)", N3])
    time, level = data["time"], bench.supply()
    falls = bench.sample_falls(time, data["v(sh)"], level)
    rises = bench.rising_edges(time, data["v(sh)"], level)
    if len(falls) != 5 or len(rises) != 5:
        raise wrdata.WaveformError(f"{path}: expected 5 samples on the sample line, found {len(falls)}")
    held = [waveform.value_at(time, data["v(out0)"], edge + HOLD_DELAY) for edge in falls]

    # row 1's N3 just before read 3, and 2 us and 20 us into reads 3 and 5
    before = waveform.value_at(time, data[N3], rises[2] - 0.1e-6)
    n3_steps = (before - waveform.value_at(time, data[N3], rises[2] + 2e-6),
                before - waveform.value_at(time, data[N3], rises[4] + 20e-6))
    return held, n3_steps


def main():
    folder = bench.run_folder()
    step, n3_steps = held_values(folder / "settle_step.dat")
    equal, _ = held_values(folder / "settle_equal.dat")

    size = step[3] - step[4]
    if abs(size) < SWING:
        raise SystemExit(f"the column step is {size:.3f} V, short of {SWING} V: the bench does not test the row")
    errors = {
        "rising": waveform.settling_error_pct(step[4], step[1], step[3]),
        "falling": waveform.settling_error_pct(step[3], step[2], step[4]),
        "equal": 100 * max(abs(equal[1] - equal[3]), abs(equal[2] - equal[4])) / SWING,
    }
    worst, value = waveform.worst(errors, "max")
    figures = {f"{name}_pct": error for name, error in errors.items()}
    figures |= {"error_pct": value, "step_v": size,
                "n3_step_2us_mv": n3_steps[0] * 1e3, "n3_step_20us_mv": n3_steps[1] * 1e3}
    bench.report(figures)
    print(f"worst case: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
