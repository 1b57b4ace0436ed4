# ---------------------------------------------------------------------------
# swing.py  linear swing and INL from the swing bench
# ---------------------------------------------------------------------------

import sys

from measure import bench, linearity, wrdata

SWING = 0.8       # V, over which the INL is given
LIMIT_PCT = 1.0


def main():
    folder = bench.run_folder()
    given = bench.parameters(folder / "swing.params")
    data = wrdata.read(folder / "swing.dat", ["time", "v(out0)", "v(sn00)"])
    keep = data["time"] >= given["tstart"]
    sense, out = data["v(sn00)"][keep], data["v(out0)"][keep]

    swing = linearity.linear_swing(sense, out, LIMIT_PCT)
    slope, _ = linearity.best_fit(*linearity.from_dark(sense, out, SWING))
    bench.report({
        "linear_v": swing,
        "inl_pct": linearity.inl_pct(sense, out, SWING),
        "chain": slope,
        "dark_v": float(out[sense.argmax()]),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
