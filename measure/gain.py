# ---------------------------------------------------------------------------
# gain.py  conversion gain, C1 and chain gain from the gain bench
# ---------------------------------------------------------------------------

import sys

from measure import bench, waveform, wrdata

HOLD_DELAY = 1e-6


def main():
    folder = bench.run_folder()
    given = bench.parameters(folder / "gain.params")
    data = wrdata.read(folder / "gain.dat", ["time", "v(out0)", "v(sn00)", "v(sh)"])
    time = data["time"]

    falls = bench.sample_falls(time, data["v(sh)"], bench.supply())
    if len(falls) != 4:
        raise wrdata.WaveformError(f"expected 4 samples on the sample line, found {len(falls)}")
    short, long = falls[0], falls[2]

    charge = given["iph00"] * (given["tint2"] - given["tint1"])
    out_step = waveform.value_at(time, data["v(out0)"], short + HOLD_DELAY) - waveform.value_at(time, data["v(out0)"], long + HOLD_DELAY)
    sense_step = waveform.value_at(time, data["v(sn00)"], short) - waveform.value_at(time, data["v(sn00)"], long)

    bench.report({
        "cg_uv_per_e": out_step / (charge / bench.Q) * 1e6,
        "c1_ff": charge / sense_step * 1e15,
        "chain": out_step / sense_step,
        "signal_mv": out_step * 1e3,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
