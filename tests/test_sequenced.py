# ---------------------------------------------------------------------------
# test_sequenced.py  tests of the sequencer-driven column bench's judging
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import bench, sequenced, wrdata

GIVEN = {"row": 4e-6, "tstart": 4.35e-6, "tint1": 300e-6, "tint2": 600e-6,
         "iph00": 10e-12, "iph11": 28e-12, "qinj": 75e-18, "tinj": 337.35e-6}
SUPPLY = 3.3
TEMPERATURE = 27.0
GAIN = 14.5e-6          # V/e-
DARK_LEVEL = 2.0        # V


def signal(current, time):
    return GAIN * (current + bench.dark_current(TEMPERATURE)) * time / bench.Q


def record(gain=GAIN, shift=0.0, residual=0.0, spread=0.0, inject=9e-3):
    """Outputs held at the levels that a pixel of the given gain reads, with
    the sample line falling where the phase table puts it (plus shift)."""
    time = np.arange(0.0, 970e-6, 0.1e-6)
    falls = [edge + shift for edge in sequenced.read_times(GIVEN)]
    scale = gain / GAIN
    levels = {
        (0, 1): (DARK_LEVEL - scale * signal(GIVEN["iph00"], GIVEN["tint1"]),
                 DARK_LEVEL - scale * signal(0, GIVEN["tint1"])),
        (1, 1): (DARK_LEVEL + spread - scale * signal(0, GIVEN["tint1"]),
                 DARK_LEVEL - scale * signal(GIVEN["iph11"], GIVEN["tint1"])),
        (0, 2): (DARK_LEVEL - scale * signal(GIVEN["iph00"], GIVEN["tint2"]),
                 DARK_LEVEL - scale * signal(0, GIVEN["tint2"]) - residual),
        (1, 2): (DARK_LEVEL + spread - scale * signal(0, GIVEN["tint2"]),
                 DARK_LEVEL - 1.2),
    }
    out0, out1 = np.full_like(time, DARK_LEVEL), np.full_like(time, DARK_LEVEL)
    sample = np.zeros_like(time)
    for edge, key in zip(falls, sequenced.READS):
        sample[(time >= edge - 2e-6) & (time < edge)] = SUPPLY
        after = time >= edge - 2e-6
        out0[after], out1[after] = levels[key]
    sense = np.where(time < GIVEN["tinj"] + 1.5e-6, 2.6, 2.6 - inject)
    return {"time": time, "v(out0)": out0, "v(out1)": out1, "v(sh)": sample, "v(sn01)": sense}


def test_known_pixels_pass_with_their_gain():
    figures = sequenced.judge(GIVEN, record(), SUPPLY, TEMPERATURE)
    assert figures["failures"] == 0
    assert figures["cg00_uv_per_e"] == pytest.approx(14.5, rel=1e-3)
    assert figures["cg11_short_uv_per_e"] == pytest.approx(14.5, rel=1e-3)
    assert figures["read_time_error_us"] < 0.11


def test_reads_from_the_phase_table():
    times = sequenced.read_times(GIVEN)
    assert times == pytest.approx([326.35e-6, 330.35e-6, 954.35e-6, 958.35e-6])


@pytest.mark.parametrize("gain, failures", [(2 * GAIN, 2), (0.5 * GAIN, 2)])
def test_gain_off_by_two_fails_both_lit_pixels(gain, failures):
    figures = sequenced.judge(GIVEN, record(gain=gain), SUPPLY, TEMPERATURE)
    assert figures["failures"] >= failures
    assert figures["cg00_uv_per_e"] == pytest.approx(gain * 1e6, rel=1e-3)


@pytest.mark.parametrize("shift", [-4e-6, 4e-6])
def test_read_one_row_early_or_late_fails(shift):
    figures = sequenced.judge(GIVEN, record(shift=shift), SUPPLY, TEMPERATURE)
    assert figures["read_time_error_us"] == pytest.approx(4.0, abs=0.11)
    assert figures["failures"] >= 1


@pytest.mark.parametrize("residual", [3e-3, -3e-3])
def test_uncancelled_charge_fails_in_either_sign(residual):
    figures = sequenced.judge(GIVEN, record(residual=residual), SUPPLY, TEMPERATURE)
    assert figures["cancel01_residual_mv"] == pytest.approx(residual * 1e3, abs=0.01)
    assert figures["failures"] == 1


@pytest.mark.parametrize("spread", [2.5e-3, -2.5e-3])
def test_dark_levels_apart_fail_in_either_order(spread):
    figures = sequenced.judge(GIVEN, record(spread=spread), SUPPLY, TEMPERATURE)
    assert figures["dark_spread_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["failures"] >= 1


def test_charge_that_never_reached_sn_fails():
    with pytest.raises(wrdata.WaveformError, match="did not go in"):
        sequenced.judge(GIVEN, record(inject=0.0), SUPPLY, TEMPERATURE)


def test_missing_sample_fails():
    data = record()
    data["v(sh)"] = np.where(data["time"] > 900e-6, 0.0, data["v(sh)"])
    with pytest.raises(wrdata.WaveformError, match="expected 4 samples"):
        sequenced.judge(GIVEN, data, SUPPLY, TEMPERATURE)


def test_missing_and_garbled_waveform_fail(tmp_path):
    with pytest.raises(wrdata.WaveformError):
        wrdata.read(tmp_path / "column.dat", ["time", "v(out0)"])
    garbled = tmp_path / "column.dat"
    garbled.write_text("time v(out0)\n0 1.0\n1e-6 nan-ish\n2e-6 1.0\n")
    with pytest.raises(wrdata.WaveformError):
        wrdata.read(garbled, ["time", "v(out0)"])
