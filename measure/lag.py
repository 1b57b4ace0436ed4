# ---------------------------------------------------------------------------
# lag.py  lag and ghost from the lag bench
# ---------------------------------------------------------------------------
"""Each case is one transient of three 10 ms frames. Pixel 00 takes the
light step at the start of frame 1's reset and pixel 10 holds the level
after the step from the operating point. Column 1 is dark, so a pixel's
signal is the output of the dark pixel in its own row less its own, both
read 1 us after the row's sample falls."""

import sys

import numpy as np

from measure import bench, waveform, wrdata

CASES = {"dark_step": 1, "light_step": 2, "ghost": 3}
NODES = {"pd": "v(pd00)", "sn": "v(sn00)", "n2": "v(xtile.xp00.n2)", "n3": "v(xtile.xp00.n3)"}
COLUMNS = ["time", "v(out0)", "v(out1)", "v(sh)", "v(vbar)", "v(pd10)", "v(sn10)", "v(sn01)", *NODES.values()]
FRAMES = 3
FULL_SCALE = 0.8 / 15e-6 * bench.Q   # C, 0.8 V at 15 uV/e-
HOLD_DELAY = 1e-6
SETTLED = 10e-6                      # s after release, 8 buffer time constants past the clamp kick
BEFORE_SELECT = 0.1e-6               # s before select, ahead of the follower's gate kick
GAIN_RANGE = (1.0, 50.0)             # uV/e-, outside it the steady pixel took no light; a fill pulse can lose 3/4 of it


# ---------------------------------------------------------------------------
# Reading one case
# ---------------------------------------------------------------------------

def held_outputs(data, supply):
    """{(row, column, frame): output 1 us after that row's sample}"""
    time = data["time"]
    falls = bench.sample_falls(time, data["v(sh)"], supply)
    if len(falls) != 2 * FRAMES:
        raise wrdata.WaveformError(f"expected {2 * FRAMES} samples on the sample line, found {len(falls)}")
    held = {}
    for index, edge in enumerate(falls):
        frame, row = divmod(index, 2)
        for column in (0, 1):
            held[(row, column, frame)] = waveform.value_at(time, data[f"v(out{column})"], edge + HOLD_DELAY)
    return held


def signals(held, row):
    """Signal of the row's pixel in column 0 in each frame, in V"""
    return [held[(row, 1, frame)] - held[(row, 0, frame)] for frame in range(FRAMES)]


def integration(given, frame, row=0):
    release = given[f"release{frame}"] + row * given["trow"]
    return release + SETTLED, release + given["tint"] - BEFORE_SELECT


def node_drops(data, given, node, row=0):
    """Fall of a node over each frame's integration, in V"""
    drops = []
    for frame in range(FRAMES):
        start, end = integration(given, frame, row)
        drops.append(waveform.value_at(data["time"], data[node], start) - waveform.value_at(data["time"], data[node], end))
    return np.array(drops)


def load_case(folder, name):
    given = bench.parameters(folder / f"lag_{name}.params")
    data = wrdata.read(folder / f"lag_{name}.dat", COLUMNS)
    if round(given.get("case", -1)) != CASES[name]:
        raise wrdata.WaveformError(f"lag_{name}.params holds case {given.get('case')}, not {CASES[name]}")
    end = given["release2"] + given["trow"] + given["tint"] + HOLD_DELAY
    if data["time"][-1] < end:
        raise wrdata.WaveformError(f"lag_{name}.dat ends at {data['time'][-1]:g} s, before the last read at {end:g} s")
    check_barrier(data, given)
    return data, given


def check_barrier(data, given):
    """VBAR must stay at DC, or with fill on reach its fill level before every release."""
    vbar = data["v(vbar)"]
    if given["fill"] < 0.5:
        if np.ptp(vbar) > 1e-3:
            raise wrdata.WaveformError(f"VBAR moved by {np.ptp(vbar) * 1e3:.1f} mV with fill off")
        return
    for frame in range(FRAMES):
        window = (data["time"] > frame * given["frame"]) & (data["time"] < given[f"release{frame}"])
        if not np.any(window) or abs(np.max(vbar[window]) - given["vbar_fill"]) > 0.02:
            raise wrdata.WaveformError(f"VBAR did not reach its fill level of {given['vbar_fill']:g} V in frame {frame}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def node_figures(prefix, data, given):
    """Pixel 00's photodiode at both ends of each integration, and the fall of SN, N2 and N3"""
    figures = {}
    for frame in range(FRAMES):
        for end, when in zip(("start", "end"), integration(given, frame)):
            figures[f"{prefix}_frame{frame}_pd_{end}_v"] = waveform.value_at(data["time"], data[NODES["pd"]], when)
    for label in ("sn", "n2", "n3"):
        for frame, drop in enumerate(node_drops(data, given, NODES[label])):
            figures[f"{prefix}_frame{frame}_{label}_mv"] = drop * 1e3
    figures[f"{prefix}_pd_step_v"] = waveform.value_at(data["time"], data[NODES["pd"]], given["tstep"] - HOLD_DELAY)
    figures[f"{prefix}_pd_steady_v"] = waveform.value_at(data["time"], data["v(pd10)"], integration(given, FRAMES - 1, 1)[1])
    return figures


def gain(signal, current, tint):
    """Conversion gain of a steady pixel, in uV/e-"""
    value = signal / (current * tint / bench.Q) * 1e6
    if not GAIN_RANGE[0] <= value <= GAIN_RANGE[1]:
        raise wrdata.WaveformError(f"the steady pixel reads {value:.3g} uV/e-: its light did not go in")
    return value


def step_figures(prefix, data, given, supply):
    """Signal of the stepped pixel 00 against the steady pixel 10 in the frames after the step"""
    held = held_outputs(data, supply)
    stepped, steady = signals(held, 0), signals(held, 1)
    dark_sense = node_drops(data, given, "v(sn01)")
    stepped_sense = node_drops(data, given, NODES["sn"]) - dark_sense
    steady_sense = node_drops(data, given, "v(sn10)", row=1) - dark_sense

    figures = {
        f"{prefix}_before_mv": stepped[0] * 1e3,
        f"{prefix}_steady_mv": steady[-1] * 1e3,
        f"{prefix}_cg_uv_per_e": gain(steady[-1], given["iph10"], given["tint"]),
    }
    for frame, label in ((1, "first"), (2, "second")):
        figures[f"{prefix}_{label}_mv"] = stepped[frame] * 1e3
        figures[f"{prefix}_{label}_pct"] = 100 * stepped[frame] / steady[frame]
        figures[f"{prefix}_{label}_lag_pct"] = 100 * (steady[frame] - stepped[frame]) / (steady[frame] - stepped[0])
        figures[f"{prefix}_{label}_sn_pct"] = 100 * stepped_sense[frame] / steady_sense[frame]
    figures.update(node_figures(prefix, data, given))
    return figures


def ghost_figures(data, given, supply, cg_uv_per_e, sense_per_e):
    """Bright frame 0 on pixel 00, then dark: its excess over the dark pixel 01"""
    held = held_outputs(data, supply)
    excess = signals(held, 0)
    sense = node_drops(data, given, NODES["sn"]) - node_drops(data, given, "v(sn01)")

    figures = {"ghost_bright_mv": excess[0] * 1e3}
    for frame, label in ((1, "first"), (2, "second")):
        figures[f"ghost_{label}_mv"] = excess[frame] * 1e3
        figures[f"ghost_{label}_e"] = excess[frame] * 1e6 / cg_uv_per_e
        figures[f"ghost_{label}_sn_e"] = sense[frame] / sense_per_e
    figures["row_offset_mv"] = (held[(1, 1, FRAMES - 1)] - held[(0, 1, FRAMES - 1)]) * 1e3
    figures.update(node_figures("ghost", data, given))
    return figures


def all_figures(folder, supply):
    dark_step, dark_given = load_case(folder, "dark_step")
    light_step, light_given = load_case(folder, "light_step")
    ghost, ghost_given = load_case(folder, "ghost")

    figures = step_figures("dark_step", dark_step, dark_given, supply)
    figures.update(step_figures("light_step", light_step, light_given, supply))

    # the ghost in e-, through the steady quarter-scale pixel at the column and at SN
    steady_sense = (node_drops(dark_step, dark_given, "v(sn10)", row=1) - node_drops(dark_step, dark_given, "v(sn01)"))[-1]
    sense_per_e = steady_sense / (dark_given["iph10"] * dark_given["tint"] / bench.Q)
    figures.update(ghost_figures(ghost, ghost_given, supply, figures["dark_step_cg_uv_per_e"], sense_per_e))
    figures["bright_fullscale"] = ghost_given["before"] * ghost_given["tint"] / FULL_SCALE
    figures["fill"] = dark_given["fill"]
    return figures


def main():
    bench.report(all_figures(bench.run_folder(), bench.supply()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
