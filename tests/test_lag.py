# ---------------------------------------------------------------------------
# test_lag.py  tests of the lag bench post-processing
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import bench, lag, wrdata

SUPPLY = 3.3
TROW, TSETTLE, TINT, TEDGE, TSAMPLE = 4e-6, 20e-6, 10e-3, 10e-9, 2e-6
FRAME = 2 * TROW + TSETTLE + TINT
DARK = 2.05
CG = 15.0                                   # uV/e-
QUARTER = 0.2 / (CG * 1e-6) * bench.Q / TINT  # A, reads 200 mV at 15 uV/e-


# synthetic three-frame records

def parameters(case, before=0.0, after=QUARTER, fill=0):
    return {
        "case": case, "before": before, "after": after, "iph10": after,
        "tint": TINT, "tstep": FRAME, "frame": FRAME, "trow": TROW,
        "release0": TROW + TSETTLE, "release1": FRAME + TROW + TSETTLE, "release2": 2 * FRAME + TROW + TSETTLE,
        "fill": fill, "vbar_fill": 1.8, "vbar_dc": 1.4,
    }


def release(given, frame, row):
    return given[f"release{frame}"] + row * TROW


def ramps(given, row, drops, top):
    """A node that falls by drops[frame] over each integration and is reset after it"""
    points = [(0.0, top)]
    for frame, drop in enumerate(drops):
        start = release(given, frame, row)
        points += [(start, top), (start + TINT, top - drop), (start + TINT + TROW, top - drop), (start + TINT + TROW + TEDGE, top)]
    return points


def record(given, signal_row0, signal_row1, sense=(0.002, 0.002, 0.002), steady_sense=0.25, samples=None, vbar=None):
    """Column 1 dark at DARK; pixel 00 and pixel 10 read their signals below it."""
    held = {}
    for frame in range(lag.FRAMES):
        held[(0, 0, frame)] = DARK - signal_row0[frame]
        held[(1, 0, frame)] = DARK - signal_row1[frame]
        held[(0, 1, frame)] = held[(1, 1, frame)] = DARK

    sample_line = [(0.0, SUPPLY), (TROW, SUPPLY), (TROW + TEDGE, 0.0)]
    falls = []
    for frame in range(lag.FRAMES):
        for row in (0, 1):
            select = release(given, frame, row) + TINT
            sample_line += [(select, 0.0), (select + TEDGE, SUPPLY), (select + TSAMPLE, SUPPLY), (select + TSAMPLE + TEDGE, 0.0)]
            falls.append((select + TSAMPLE + TEDGE / 2, row, frame))
    if samples is not None:
        sample_line = sample_line[:3] + sample_line[3:][:4 * samples]
        falls = falls[:samples]

    edges = [point[0] for point in sample_line]
    corners = [point[0] for row in (0, 1) for point in ramps(given, row, sense, 0.0)]
    pulses = [frame * FRAME + offset for frame in range(lag.FRAMES) for offset in (2.2e-6, 2.7e-6, 3.2e-6)]
    time = np.unique(np.concatenate([np.linspace(0, 3 * FRAME + TROW, 3001), edges, np.add(edges, 1e-6), corners, pulses]))
    data = {"time": time, "v(sh)": np.interp(time, *zip(*sample_line))}
    for column in (0, 1):
        out = np.full_like(time, DARK)
        for edge, row, frame in falls:
            out[time >= edge] = held[(row, column, frame)]
        data[f"v(out{column})"] = out

    pixel_sense = [dark + drop for dark, drop in zip(sense, (0.0, 0.05, 0.2))]
    data["v(sn00)"] = np.interp(time, *zip(*ramps(given, 0, pixel_sense, 2.7)))
    data["v(sn01)"] = np.interp(time, *zip(*ramps(given, 0, sense, 2.7)))
    data["v(sn10)"] = np.interp(time, *zip(*ramps(given, 1, [dark + steady_sense for dark in sense], 2.7)))
    data["v(xtile.xp00.n2)"] = np.interp(time, *zip(*ramps(given, 0, np.multiply(pixel_sense, 0.83), 1.8)))
    data["v(xtile.xp00.n3)"] = np.interp(time, *zip(*ramps(given, 0, np.multiply(pixel_sense, 0.82), 3.1)))
    data["v(pd00)"] = np.full_like(time, 0.9)
    data["v(pd10)"] = np.full_like(time, 0.9)
    data["v(vbar)"] = np.full_like(time, 1.4) if vbar is None else vbar(time)
    return data


def write_case(folder, name, given, data):
    names = lag.COLUMNS
    table = np.column_stack([data[key] for key in names])
    np.savetxt(folder / f"lag_{name}.dat", table, header=" ".join(names), comments=" ", fmt="%.12e")
    (folder / f"lag_{name}.params").write_text("".join(f"{key} = {value:.12e}\n" for key, value in given.items()))


def write_all(folder):
    write_case(folder, "dark_step", parameters(1), record(parameters(1), (0.0, 0.05, 0.18), (0.2, 0.2, 0.2)))
    write_case(folder, "light_step", parameters(2, QUARTER, 3 * QUARTER),
               record(parameters(2, QUARTER, 3 * QUARTER), (0.2, 0.57, 0.6), (0.6, 0.6, 0.6)))
    ghost = parameters(3, 4 * QUARTER, 0.0)
    write_case(folder, "ghost", ghost, record(ghost, (0.8, 0.09, 0.015), (0.0, 0.0, 0.0)))


# known answers

def test_step_of_known_signals():
    given = parameters(1)
    figures = lag.step_figures("step", record(given, (0.0, 0.05, 0.18), (0.2, 0.2, 0.2)), given, SUPPLY)
    assert figures["step_first_pct"] == pytest.approx(25.0, rel=1e-6)
    assert figures["step_second_pct"] == pytest.approx(90.0, rel=1e-6)
    assert figures["step_first_lag_pct"] == pytest.approx(75.0, rel=1e-6)
    assert figures["step_first_mv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["step_steady_mv"] == pytest.approx(200.0, rel=1e-6)
    assert figures["step_cg_uv_per_e"] == pytest.approx(CG, rel=1e-6)


def test_step_between_two_levels():
    given = parameters(2, QUARTER, 3 * QUARTER)
    figures = lag.step_figures("step", record(given, (0.2, 0.5, 0.6), (0.6, 0.6, 0.6)), given, SUPPLY)
    # a quarter of the 400 mV step is still missing in the first frame
    assert figures["step_first_lag_pct"] == pytest.approx(25.0, rel=1e-6)
    assert figures["step_second_lag_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["step_cg_uv_per_e"] == pytest.approx(CG, rel=1e-6)


def test_sense_node_ratio_has_dark_removed():
    given = parameters(1)
    figures = lag.step_figures("step", record(given, (0.0, 0.05, 0.18), (0.2, 0.2, 0.2)), given, SUPPLY)
    # pixel 00 takes 50 mV and 200 mV over its dark 2 mV, the steady pixel 250 mV
    assert figures["step_first_sn_pct"] == pytest.approx(20.0, rel=1e-6)
    assert figures["step_second_sn_pct"] == pytest.approx(80.0, rel=1e-6)
    assert figures["step_frame1_n2_mv"] / figures["step_frame1_sn_mv"] == pytest.approx(0.83, rel=1e-6)


def test_ghost_in_mv_and_electrons():
    given = parameters(3, 4 * QUARTER, 0.0)
    data = record(given, (0.8, 0.09, 0.015), (0.0, 0.0, 0.0))
    figures = lag.ghost_figures(data, given, SUPPLY, CG, 1e-5)
    assert figures["ghost_bright_mv"] == pytest.approx(800.0, rel=1e-6)
    assert figures["ghost_first_mv"] == pytest.approx(90.0, rel=1e-6)
    assert figures["ghost_first_e"] == pytest.approx(6000.0, rel=1e-6)
    assert figures["ghost_second_e"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["row_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_whole_folder(tmp_path):
    write_all(tmp_path)
    figures = lag.all_figures(tmp_path, SUPPLY)
    assert figures["dark_step_first_pct"] == pytest.approx(25.0, rel=1e-6)
    assert figures["light_step_first_pct"] == pytest.approx(95.0, rel=1e-6)
    assert figures["ghost_first_e"] == pytest.approx(6000.0, rel=1e-6)
    assert figures["bright_fullscale"] == pytest.approx(1.0, rel=1e-6)
    assert figures["fill"] == 0


def test_swapped_columns_change_sign():
    given = parameters(1)
    data = record(given, (0.0, 0.05, 0.18), (0.2, 0.2, 0.2))
    data["v(out0)"], data["v(out1)"] = data["v(out1)"], data["v(out0)"]
    with pytest.raises(wrdata.WaveformError, match="light did not go in"):
        lag.step_figures("step", data, given, SUPPLY)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "lag_light_step.dat").unlink()
    with pytest.raises(wrdata.WaveformError, match="no such"):
        lag.all_figures(tmp_path, SUPPLY)


def test_missing_parameters_fail(tmp_path):
    write_all(tmp_path)
    (tmp_path / "lag_ghost.params").unlink()
    with pytest.raises(wrdata.WaveformError, match="no parameters"):
        lag.all_figures(tmp_path, SUPPLY)


def test_garbled_table_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "lag_dark_step.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.WaveformError, match="not a number"):
        lag.all_figures(tmp_path, SUPPLY)


def test_absent_node_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "lag_ghost.dat"
    path.write_text(path.read_text().replace("v(xtile.xp00.n3)", "v(xtile.xp00.n4)", 1))
    with pytest.raises(wrdata.WaveformError, match="no column v\\(xtile.xp00.n3\\)"):
        lag.all_figures(tmp_path, SUPPLY)


def test_swapped_case_files_fail(tmp_path):
    write_all(tmp_path)
    (tmp_path / "lag_ghost.params").write_text((tmp_path / "lag_dark_step.params").read_text())
    with pytest.raises(wrdata.WaveformError, match="case"):
        lag.all_figures(tmp_path, SUPPLY)


def test_short_record_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "lag_dark_step.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(wrdata.WaveformError, match="before the last read"):
        lag.all_figures(tmp_path, SUPPLY)


def test_missing_sample_fails():
    given = parameters(1)
    data = record(given, (0.0, 0.05, 0.18), (0.2, 0.2, 0.2), samples=5)
    with pytest.raises(wrdata.WaveformError, match="expected 6 samples"):
        lag.step_figures("step", data, given, SUPPLY)


def test_barrier_must_pulse_with_fill_on():
    given = parameters(1, fill=1)
    with pytest.raises(wrdata.WaveformError, match="fill level"):
        lag.check_barrier(record(given, (0.0, 0.05, 0.18), (0.2, 0.2, 0.2)), given)


def test_barrier_pulse_is_found():
    given = parameters(1, fill=1)

    def pulsed(time):
        phase = np.mod(time, FRAME)
        return np.where((phase > 2.2e-6) & (phase < 3.2e-6), 1.8, 1.4)

    lag.check_barrier(record(given, (0.0, 0.05, 0.18), (0.2, 0.2, 0.2), vbar=pulsed), given)


def test_barrier_must_hold_with_fill_off():
    given = parameters(1)
    data = record(given, (0.0, 0.05, 0.18), (0.2, 0.2, 0.2), vbar=lambda time: 1.4 + 0.1 * (time > FRAME))
    with pytest.raises(wrdata.WaveformError, match="VBAR moved"):
        lag.check_barrier(data, given)
