# ---------------------------------------------------------------------------
# test_measure.py  tests of the bench post-processing
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import linearity, noise, waveform, wrdata

KT_300 = noise.K_BOLTZMANN * 300.0


# wrdata reader

def write_table(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    table = write_table(tmp_path / "ok.dat", " time v(out) v(sn)\n 0 1.5 2.8\n 1e-6 1.4 2.7\n 2e-6 1.3 2.6\n")
    columns = wrdata.read(table, ["time", "v(out)"])
    assert columns["v(out)"].tolist() == [1.5, 1.4, 1.3]
    assert columns["time"][-1] == pytest.approx(2e-6)


def test_repeated_names_are_numbered(tmp_path):
    table = write_table(tmp_path / "noise.dat", " frequency a_flicker a_flicker frequency\n 1 2 3 1\n 10 4 5 10\n")
    with pytest.raises(wrdata.WaveformError, match="repeats"):
        wrdata.read(table)
    columns = wrdata.read(table, ["a_flicker", "a_flicker#2"], repeats=True)
    assert columns["a_flicker#2"].tolist() == [3.0, 5.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="no such"):
        wrdata.read(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    (" time v(out)\n 0 1.5\n", "fewer than two"),
    (" 0 1.5\n 1 1.4\n 2 1.3\n", "names no columns"),
    (" time v(out)\n 0 1.5\n 1e-6\n 2e-6 1.3\n", "1 values under 2"),
    (" time v(out)\n 0 1.5\n 1e-6 1.4x\n 2e-6 1.3\n", "not a number"),
    (" time v(out)\n 0 1.5\n 1e-6 nan\n 2e-6 1.3\n", "not finite"),
    (" time v(out) v(out)\n 0 1 1\n 1 2 2\n 2 3 3\n", "repeats"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(wrdata.WaveformError, match=message):
        wrdata.read(write_table(tmp_path / "bad.dat", text))


def test_absent_column_fails(tmp_path):
    table = write_table(tmp_path / "ok.dat", " time v(out)\n 0 1\n 1 2\n 2 3\n")
    with pytest.raises(wrdata.WaveformError, match="no column v\\(sn\\)"):
        wrdata.read(table, ["v(sn)"])


# linearity

def ramp():
    sense = np.linspace(2.85, 1.55, 261)
    return sense, 0.69 * sense - 0.37


def test_ramp_slope_and_intercept():
    sense, column = ramp()
    slope, intercept = linearity.best_fit(sense, column)
    assert slope == pytest.approx(0.69, rel=1e-9)
    assert intercept == pytest.approx(-0.37, abs=1e-9)


def test_ramp_catches_factor_of_two_and_sign():
    sense, column = ramp()
    slope, _ = linearity.best_fit(sense, column)
    assert abs(slope - 2 * 0.69) > 0.1 and abs(slope + 0.69) > 0.1
    swapped, _ = linearity.best_fit(sense, column[::-1])
    assert swapped == pytest.approx(-0.69, rel=1e-9)


def test_inl_of_known_bow():
    sense = np.linspace(2.85, 1.55, 1301)
    middle, half = (2.85 + 1.55) / 2, (2.85 - 1.55) / 2
    bow = 0.004 * (1 - ((sense - middle) / half) ** 2)
    column = 0.69 * sense + bow
    # the best-fit line of a parabola sits a third of its height up
    assert linearity.inl(sense, column) == pytest.approx(0.004 * 2 / 3, rel=0.01)


def test_inl_pct_of_straight_ramp_is_zero():
    sense, column = ramp()
    assert linearity.inl_pct(sense, column, 0.8) == pytest.approx(0.0, abs=1e-9)


def test_inl_pct_refuses_short_record():
    sense, column = ramp()
    with pytest.raises(ValueError, match="short of"):
        linearity.inl_pct(sense, column, 1.2)


def test_linear_swing_of_clipping_output():
    sense = np.linspace(2.85, 1.0, 1851)
    column = np.maximum(0.69 * sense - 0.37, 0.69 * 1.7 - 0.37)
    swing = linearity.linear_swing(sense, column)
    assert 0.75 <= swing <= 0.69 * (2.85 - 1.7) + 0.01


# settling and worst-of

def test_settling_of_known_exponential():
    tau, step = 0.25e-6, 0.8
    time = np.linspace(0, 20e-6, 20001)
    out = 1.6 - step * (1 - np.exp(-time / tau))
    held = waveform.value_at(time, out, 2e-6)
    final = waveform.value_at(time, out, 20e-6)
    error = waveform.settling_error_pct(1.6, held, final)
    assert error == pytest.approx(100 * math.exp(-8), rel=1e-3)


def test_settling_refuses_zero_step():
    with pytest.raises(ValueError):
        waveform.settling_error_pct(1.0, 1.0, 1.0)


def test_value_outside_record_fails():
    with pytest.raises(ValueError, match="outside"):
        waveform.value_at([0, 1e-6], [0, 1], 2e-6)


@pytest.mark.parametrize("sense, expected", [("max", ("ff", 5.0)), ("min", ("ss", 3.0))])
def test_worst_is_same_in_either_order(sense, expected):
    forward = {"ss": 3.0, "tt": 4.0, "ff": 5.0}
    backward = dict(reversed(list(forward.items())))
    assert waveform.worst(forward, sense) == expected
    assert waveform.worst(backward, sense) == expected


def test_worst_refuses_nan_and_empty():
    with pytest.raises(ValueError):
        waveform.worst({"tt": float("nan"), "ss": 1.0}, "max")
    with pytest.raises(ValueError):
        waveform.worst({}, "max")


# noise integrals on a floating RC

def rc_spectrum(resistance, capacitance):
    corner = 1 / (2 * math.pi * resistance * capacitance)
    f = np.geomspace(corner * 1e-5, corner * 1e5, 801)
    psd = 4 * KT_300 * resistance / (1 + (f / corner) ** 2)
    return f, psd


def test_floating_rc_unweighted_is_kt_over_c():
    capacitance = 400e-15
    f, psd = rc_spectrum(1e9, capacitance)
    assert noise.integrate(f, psd) == pytest.approx(KT_300 / capacitance, rel=2e-3)


@pytest.mark.parametrize("tau_over_t", [0.1, 0.3, 1.0, 3.0])
def test_floating_rc_weighted(tau_over_t):
    capacitance, interval = 400e-15, 10e-3
    f, psd = rc_spectrum(tau_over_t * interval / capacitance, capacitance)
    expected = 2 * KT_300 / capacitance * (1 - math.exp(-1 / tau_over_t))
    assert noise.integrate(f, psd, interval) == pytest.approx(expected, rel=5e-3)


def test_weighted_sense_node_from_1hz_and_1mhz():
    # a floating sense node with a 7.5 s time constant: the weight keeps all
    # but about 2% of its noise above 1 Hz
    capacitance, interval = 7.5e-15, 10e-3
    f, psd = rc_spectrum(1e15, capacitance)
    expected = 2 * KT_300 / capacitance * (1 - math.exp(-interval / 7.5))
    from_1mhz = noise.integrate(f[f >= 1e-3], psd[f >= 1e-3], interval)
    from_1hz = noise.integrate(f[f >= 1.0], psd[f >= 1.0], interval)
    assert from_1mhz == pytest.approx(expected, rel=0.005)
    assert from_1hz == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("f, psd", [
    ([1.0], [1.0]),
    ([1.0, 2.0], [1.0, float("nan")]),
    ([2.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [1.0, -1.0]),
])
def test_bad_spectrum_fails(f, psd):
    with pytest.raises(ValueError):
        noise.integrate(f, psd)


def test_shot_noise_charge_over_integration():
    current, interval = 3e-15, 10e-3
    f = np.geomspace(1e-3, 1e10, 261)
    psd = np.full_like(f, 2 * noise.Q_ELECTRON * current)
    variance = noise.charge_variance(f, psd, interval)
    assert variance == pytest.approx(noise.Q_ELECTRON * current * interval, rel=0.02)
    assert noise.charge_variance(f, 2 * psd, interval) == pytest.approx(2 * variance, rel=1e-6)


def test_probe_found_under_its_extracted_name(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(xtile.xp11_n2) v(out0)\n0 1.0 2.0\n1e-6 1.5 2.5\n")
    columns = wrdata.read(path, ["time", "v(xtile.xp11.n2)", "v(out0)"])
    assert columns["v(xtile.xp11.n2)"].tolist() == [1.0, 1.5]


def test_probe_under_neither_name_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(xtile.xp10_n2)\n0 1.0\n1e-6 1.5\n")
    with pytest.raises(wrdata.WaveformError, match="no column"):
        wrdata.read(path, ["time", "v(xtile.xp11.n2)"])
