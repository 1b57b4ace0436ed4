# ---------------------------------------------------------------------------
# test_model.py  tests of the pixel and column model
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, special

from measure import wrdata
from model import bench, decks, equations as eq, extracted, parts, spice, transfer

CASES = Path(__file__).parent / "cases"
KT_27 = 1.380649e-23 * 300.15
Q = 1.602176634e-19
UT_27 = KT_27 / Q


# kT/C, shot noise and dynamic range

def test_ktc_of_one_picofarad():
    # 1.380649e-23 * 300.15 / 1e-12 = 4.1440e-9 V2, 64.37 uV rms
    assert math.sqrt(eq.ktc_v2(1e-12, 27.0)) == pytest.approx(64.374e-6, rel=1e-4)


def test_shot_noise_of_one_femtoamp_over_10_ms():
    # 1e-15 * 10e-3 / q = 62.42 e-, whose root is 7.901 e- rms
    assert eq.shot_noise_e(1e-15, 10e-3) == pytest.approx(7.9006, rel=1e-4)
    assert eq.shot_noise_e(-1e-15, 10e-3) == pytest.approx(7.9006, rel=1e-4)


def test_dynamic_range_of_known_parts():
    # 100,000 e- over 3, 4 and 12 e- in quadrature (13 e-) is 20 log 7,692 = 77.72 dB
    assert eq.dynamic_range_db(100_000, 3.0, 4.0, 12.0) == pytest.approx(77.721, abs=1e-3)
    assert eq.dynamic_range_db(100_000, 12.0, 3.0, 4.0) == pytest.approx(77.721, abs=1e-3)


@pytest.mark.parametrize("swings", [(102_000.0, 86_500.0), (86_500.0, 102_000.0)])
def test_usable_swing_is_the_narrower_in_either_order(swings):
    assert eq.usable_swing_e(*swings) == 86_500.0


def test_floating_node_over_a_short_time():
    # 1 fA of shot noise on 10 fF over 10 ms: q I T as charge, 62.4 e- of variance
    variance = eq.floating_node_v2(eq.junction_noise_a2_per_hz(1e-15), 10e-15, 10e-3)
    assert variance * (10e-15 / Q) ** 2 == pytest.approx(1e-15 * 10e-3 / Q, rel=1e-9)


# channel noise

def test_weak_inversion_channel_noise_is_full_shot_noise():
    slope, current = 1.3, 10e-9
    gm = current / (slope * UT_27)
    gmb = (slope - 1) * gm
    assert eq.channel_noise_a2_per_hz(current, gm, gmb, 27.0) == pytest.approx(2 * Q * current, rel=1e-9)


def test_strong_inversion_channel_noise_tends_to_two_thirds():
    assert eq.excess_noise_factor(0.0) == 0.5
    assert eq.excess_noise_factor(1e6) == pytest.approx(2 / 3, rel=1e-5)


def test_off_channel_noise_at_both_ends_of_its_bias():
    current = 1e-16
    assert eq.off_channel_noise_a2_per_hz(current, 1e-5, 27.0) == pytest.approx(4 * KT_27 * current / 1e-5, rel=1e-6)
    assert eq.off_channel_noise_a2_per_hz(current, 1.0, 27.0) == pytest.approx(2 * Q * current, rel=1e-9)
    assert eq.off_channel_noise_a2_per_hz(current, -1.0, 27.0) == pytest.approx(2 * Q * current, rel=1e-9)
    assert eq.off_channel_noise_a2_per_hz(0.0, 0.0, 27.0) == 0.0


# integrals

def test_node_noise_integral_is_s_over_4_g_c():
    f = eq.frequencies()
    g, c, s = 3e-7, 0.5e-12, 3e-27
    assert eq.variance_v2(f, s / g ** 2 * eq.single_pole(f, g, c)) == pytest.approx(s / (4 * g * c), rel=1e-3)
    assert eq.node_noise_v2(s, g, c) == pytest.approx(5e-9, rel=1e-12)


def test_weighted_flicker_integral_against_the_cosine_integral():
    # K/f up to a brick wall at fc, weighted by 2 (1 - cos 2 pi f T):
    # 2 K (gamma + ln x - Ci(x)) with x = 2 pi fc T
    coefficient, corner, interval = 1e-10, 1e3, 10e-3
    f = np.geomspace(1e-3, corner, 2001)
    x = 2 * np.pi * corner * interval
    expected = 2 * coefficient * (np.euler_gamma + np.log(x) - special.sici(x)[1])
    found = eq.difference_variance_v2(f, eq.flicker_v2_per_hz(f, coefficient), interval)
    assert found == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(9.4359e-10, rel=1e-4)


def test_flicker_fit_gives_back_its_coefficient():
    f = np.geomspace(1e-3, 1e6, 181)
    psd = eq.flicker_v2_per_hz(f, 2.5e-11, 1.15) + 1e-16
    coefficient, exponent = eq.fit_flicker(f, psd)
    assert coefficient == pytest.approx(2.5e-11, rel=1e-3)
    assert exponent == pytest.approx(1.15, rel=1e-3)


def test_flicker_fit_needs_points():
    with pytest.raises(ValueError, match="three points"):
        eq.fit_flicker([1e3, 1e4], [1e-14, 1e-15])


def test_column_transfer_shares_kt_over_c():
    # with no column capacitance, the switch keeps R_sh / (R_sh + R_source) of kT/C_out
    f = eq.frequencies()
    source, switch = eq.column_transfer(f, 14.5e3, 0.0, 1.6e3, 2e-12)
    assert abs(source[0]) == pytest.approx(1.0, rel=1e-6)
    assert abs(switch[0]) == pytest.approx(1.0, rel=1e-6)
    found = eq.variance_v2(f, eq.resistor_noise_v2_per_hz(1.6e3, 27.0) * np.abs(switch) ** 2)
    assert found == pytest.approx(KT_27 / 2e-12 * 1.6 / 16.1, rel=2e-3)


def test_clamp_sample_on_equal_capacitors():
    # C2 = C_N2 = 500 fF and no C3: the clamp samples 250 fF, read over 500 fF: kT / 1 pF
    assert eq.clamp_sample_v2(500e-15, 0.0, 500e-15, 27.0) == pytest.approx(KT_27 / 1e-12, rel=1e-9)


# barrier

def _photodiode(light, dark, c_pd, slope, delay, frame, start):
    """PD by direct integration of C dV/dt = I_dark exp(-V / n UT) - I_light."""
    scale = slope * UT_27

    def rate(t, v):
        return [(dark * math.exp(-v[0] / scale) - (light if t >= 0 else 0.0)) / c_pd]

    solution = integrate.solve_ivp(rate, (0.0, delay + frame), [start], method="LSODA", rtol=1e-9, atol=1e-12,
                                   dense_output=True)
    times = np.linspace(delay, delay + frame, 20001)
    barrier = dark * np.exp(-solution.sol(times)[0] / scale)
    return integrate.trapezoid(barrier, times)


def test_first_frame_after_a_long_dark_against_the_photodiode_equation():
    light, dark, c_pd, slope, delay, frame = 0.2e-12, 2e-15, 10e-15, 1.0, 24e-6, 10e-3
    charge = _photodiode(light, dark, c_pd, slope, delay, frame, 0.0)
    found = eq.first_frame_fraction(light, dark, c_pd, slope, 27.0, delay, frame)
    assert found == pytest.approx(charge / (light * frame), rel=1e-3)
    assert 0.2 < found < 0.6


def test_first_frame_fraction_by_hand():
    # half the light already passes: tau/T ln((e^(T/tau) + 1) / 2)
    light, c_pd, frame = 1e-12, 10e-15, 1e-3
    tau = c_pd * UT_27 / light
    expected = tau / frame * math.log((math.exp(frame / tau) + 1) / 2)
    assert eq.first_frame_fraction(light, light / 2, c_pd, 1.0, 27.0, 0.0, frame) == pytest.approx(expected, rel=1e-9)
    assert eq.first_frame_fraction(light, 2 * light, c_pd, 1.0, 27.0, 0.0, frame) == 1.0


def test_ghost_by_hand():
    # 10 fF, n = 1, 10 pA, 1 ms: C n UT ln(1 + T / tau) = 2.5864e-16 C x ln(39.66) = 5,941 e-
    light, c_pd, frame = 10e-12, 10e-15, 1e-3
    found = eq.ghost_charge(light, c_pd, 1.0, 27.0, 0.0, frame) / Q
    assert found == pytest.approx(5941, rel=2e-3)
    # and for a frame much longer than the refill, C n UT ln(T I / (C n UT))
    scale = c_pd * UT_27
    assert scale * math.log(frame * light / scale) / Q == pytest.approx(found, rel=0.01)


def test_ghost_against_the_refill_equation():
    light, c_pd, slope, delay, frame = 5e-12, 10e-15, 1.05, 24e-6, 10e-3
    scale = slope * UT_27

    def rate(t, v):
        return [light * math.exp(-v[0] / scale) / c_pd]

    solution = integrate.solve_ivp(rate, (0.0, delay + frame), [0.0], method="LSODA", rtol=1e-10, atol=1e-14, dense_output=True)
    charge = c_pd * (solution.sol(delay + frame)[0] - solution.sol(delay)[0])
    assert eq.ghost_charge(light, c_pd, slope, 27.0, delay, frame) == pytest.approx(charge, rel=1e-4)


def test_barrier_slope_from_a_sweep():
    pd = np.linspace(0.6, 1.2, 121)
    current = 1e-12 * np.exp(-(pd - 0.9) / (1.08 * UT_27))
    assert eq.barrier_slope(pd, current, 27.0) == pytest.approx(1.08, rel=1e-6)
    with pytest.raises(ValueError, match="three points"):
        eq.barrier_slope(pd, current * 1e-6, 27.0)


def test_knee_rises_with_less_light():
    assert eq.knee_level(0.9, 1.0, 27.0, 12e-12, 12e-12 / math.e) == pytest.approx(0.9 + UT_27, rel=1e-9)


def test_pd_fluctuation_of_10_ff():
    # sqrt(2 x 1.3 x kT x 10 fF) / q at 27 C = 64.7 e-
    assert eq.pd_fluctuation_e(10e-15, 1.3, 27.0) == pytest.approx(math.sqrt(2 * 1.3 * KT_27 * 10e-15) / Q, rel=1e-12)
    assert eq.pd_fluctuation_e(10e-15, 1.3, 27.0) == pytest.approx(64.7, abs=0.1)


# ramp and read

def synthetic_ramp(capacitance=7.5e-15, current=12e-12, follow=0.0, points=4000):
    """SN falling at I/C, each stage a straight line."""
    time = np.linspace(0.0, 2e-3, points)
    sense = 2.7 - current / capacitance * time
    pd = 0.82 + follow * (sense - 2.7)
    n2 = 0.83 * sense - 0.45
    n3 = 0.98 * n2 + 1.35
    out = 0.85 * n3 - 0.54
    return transfer.Ramp(time, sense, n2, n3, out, pd, current)


def test_c1_from_a_ramp_of_known_slope():
    record = synthetic_ramp()
    stages = transfer.Stages.from_ramp(record, 1.0)
    assert stages.sense_capacitance(2.5) == pytest.approx(7.5e-15, rel=1e-6)
    assert stages.sense_after(2.6, 7.5e-15 * 0.1) == pytest.approx(2.5, abs=1e-6)
    assert stages.buffer.slope(2.5) == pytest.approx(0.83, rel=1e-9)


def test_barrier_share_of_c1_from_the_ramp():
    assert transfer.follow_slope(synthetic_ramp(follow=0.0085)) == pytest.approx(0.0085, rel=1e-6)


def test_curve_above_the_ramp_continues_straight_and_below_it_fails():
    curve = transfer.Curve([1.0, 1.5, 2.0, 2.2, 2.4, 2.5, 2.6, 2.7], [0.0, 1.0, 2.0, 2.4, 2.8, 3.0, 3.2, 3.4], "test")
    assert curve(2.8) == pytest.approx(3.6, rel=1e-9)
    with pytest.raises(ValueError, match="below the ramp"):
        curve(0.9)


def dark_read():
    return transfer.DarkRead(out=2.1, n3=3.1, sense_release=2.7, sense_read=2.7, settle=20e-6, integration=600e-6)


def test_steady_read_is_chain_times_charge_over_c1():
    stages = transfer.Stages.from_ramp(synthetic_ramp(), 1.0)
    current = 10e-12
    drop = 0.83 * 0.98 * 0.85 * current * 600e-6 / 7.5e-15
    found = transfer.read_output(stages, dark_read(), current, transfer.STEADY)
    assert found == pytest.approx(2.1 - drop, abs=1e-6)
    assert transfer.current_for_drop(stages, dark_read(), drop, transfer.STEADY) == pytest.approx(current, rel=1e-5)


def test_lag_at_release_adds_its_step_to_the_signal():
    # N3 keeps N2's lag with the clamp closed; after release the lag is smaller
    stages = transfer.Stages.from_ramp(synthetic_ramp(), 1.0)
    current, closed, opened = 10e-12, 3e-6, 1.5e-6
    lagging = transfer.Dynamics(closed, opened, 0.0, 0.0, lambda level: 0.0)
    step = 0.83 * current / 7.5e-15 * (closed - opened) * 0.98 * 0.85
    steady = transfer.read_output(stages, dark_read(), current, transfer.STEADY)
    assert transfer.read_output(stages, dark_read(), current, lagging) == pytest.approx(steady - step, abs=1e-7)


def test_pedestal_follows_the_column_level():
    stages = transfer.Stages.from_ramp(synthetic_ramp(), 1.0)
    current = 10e-12
    sloped = transfer.Dynamics(0.0, 0.0, 0.0, 0.0, lambda level: 3e-3 * level)
    steady = transfer.read_output(stages, dark_read(), current, transfer.STEADY)
    found = transfer.read_output(stages, dark_read(), current, sloped)
    assert found - steady == pytest.approx(3e-3 * (steady - 2.1), abs=1e-6)


def test_ramp_short_of_its_swing_fails():
    with pytest.raises(wrdata.WaveformError, match="short of the linear swing"):
        transfer.Stages.from_ramp(synthetic_ramp(), 2.5)


# runs that fail

def test_missing_ramp_fails(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="no such"):
        transfer.ramp_record(tmp_path / "ramp.dat", 5e-6, 12e-12)


@pytest.mark.parametrize("name, message", [
    ("model_ramp_garbled.dat", "not a number"),
    ("model_ramp_no_n2.dat", "no column"),
])
def test_garbled_ramp_fails(name, message):
    with pytest.raises(wrdata.WaveformError, match=message):
        transfer.ramp_record(CASES / name, 0.0, 12e-12)


def test_ramp_that_stops_early_fails(tmp_path):
    rows = "\n".join(f" {i * 1e-6:.6e} {2.7 - i * 1e-3:.6f} 1.8 3.1 2.1 0.82" for i in range(50))
    path = tmp_path / "ramp.dat"
    path.write_text(" time v(sn00) v(xtile.xp00_n2) v(xtile.xp00_n3) v(out0) v(pd00)\n" + rows + "\n")
    with pytest.raises(wrdata.WaveformError, match="under 100 points"):
        transfer.ramp_record(path, 0.0, 12e-12)


def test_parameter_that_is_not_finite_fails():
    with pytest.raises(wrdata.WaveformError, match="col_level not finite"):
        bench.checked_parameters(CASES / "model_devices_nan.params", ["n2_level"])


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "devices.params"
    path.write_text("n2_level = 1.79\n")
    with pytest.raises(wrdata.WaveformError, match="no col_level"):
        bench.checked_parameters(path, ["n2_level", "col_level"])


def test_read_with_no_sample_fails(tmp_path):
    names = ["time"] + decks.READ_PROBES
    rows = "\n".join(" ".join(["%.6e" % (i * 1e-6)] + ["1.0"] * (len(names) - 1)) for i in range(10))
    path = tmp_path / "dark.dat"
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")
    with pytest.raises(wrdata.WaveformError, match="not one of each"):
        bench.read_run(path, 3.3)


def test_failed_simulation_stops_the_bench(tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "broken", ["rotpix model broken", "V1 a 0 1", "X1 a 0 nokit_device", ".op"])


# SN currents and the extracted netlist

def test_sn_currents_split_by_direction():
    tile, _, _ = extracted.cells(CASES / "model_tile.spice")
    touching = tile.touching("sn00")
    given = {"x5_total": -3.53e-15, "x5_idb": 3.64e-15, "x5_isb": 3.55e-15, "x5_ige": 0.0,
             "x10_total": 6.79e-15, "x10_idb": 5.41e-15, "x10_isb": 1.38e-15, "x10_ige": 0.0}
    for name in ("x3", "x9"):
        given |= {f"{name}_total": 0.0, f"{name}_idb": 0.0, f"{name}_isb": 0.0, f"{name}_ige": 0.0}
    currents = bench.sn_currents(given, touching)
    # the reset switch's p+ drain feeds SN from its n-well; its channel drains SN to VRST
    assert currents["x5"]["junction"] == pytest.approx(-3.55e-15)
    assert currents["x5"]["channel"] == pytest.approx(0.02e-15)
    assert currents["x10"]["junction"] == pytest.approx(1.38e-15)
    assert currents["x10"]["channel"] == pytest.approx(5.41e-15)
    gross = eq.gross_current(*(value for device in currents.values() for value in device.values()))
    assert gross == pytest.approx(10.36e-15)


def test_extracted_pixel_and_column():
    tile, colbias, sample_hold = extracted.cells(CASES / "model_tile.spice")
    pixel = extracted.pixel_devices(tile)
    assert pixel["buffer follower"].instance == "x9"
    assert pixel["barrier"].nets == ("pd00", "vbar", "sn00", "vss")
    assert tile.mim_units("xp00_n2", "xp00_n3") == [(9e-6, 9e-6)] * 2
    assert tile.wiring("xp00_n2", leave_out=["xp00_n3"]) == pytest.approx(15.08e-15)
    assert bench.coupling(tile, "sn00", "col0") == pytest.approx(2.5e-18)
    load, diode = extracted.column_devices(colbias)
    assert (load.instance, diode.instance) == ("xmload", "xmref")
    assert sample_hold.mim_units("out", "vss") == [(25.5e-6, 25.5e-6)] * 2


def test_device_on_an_unbiased_net_fails():
    tile, _, _ = extracted.cells(CASES / "model_tile.spice")
    with pytest.raises(spice.SimulationError, match="does not bias"):
        extracted.pixel_devices(tile)["clamp"].line("XCLAMP", {"xp00_n3": "n3", "vdd": "vdd"})


def test_netlist_without_the_tile_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt rotpix_sh VDD VSS COL SH OUT\n.ends rotpix_sh\n")
    with pytest.raises(spice.SimulationError, match="no subcircuit rotpix_tile, rotpix_colbias"):
        extracted.cells(path)


def test_spice_numbers():
    assert spice.number("0.5p") == pytest.approx(0.5e-12)
    assert spice.number("10f") == pytest.approx(10e-15)
    assert spice.number("1meg") == pytest.approx(1e6)
    assert spice.number("2.7") == 2.7
    with pytest.raises(ValueError):
        spice.number("vdd")


# parts

def pixel_for_parts(**changes):
    f = eq.frequencies()
    values = dict(
        temp_c=27.0, c_sense=7.5e-15, buffer_gain=0.83, coupling_gain=0.98, follower_gain=0.85,
        c2=500e-15, c3=10e-15, cn2=500e-15,
        follower=parts.Mos(10e-9, 3e-7, 5e-8, 1e-9), load=parts.Mos(10e-9, 2e-7, 7e-8, 1e-10),
        buffer_flicker=(1e-12, 1.0), vbn_thermal=np.zeros_like(f), vbn_flicker=np.zeros_like(f),
        clamp_noise=0.0, reset_noise=0.0,
        output=parts.Mos(4e-6, 7e-5, 9e-6, 2e-6), select_resistance=3e3,
        mirror_noise=0.0, column_flicker=(1e-14, 1.0),
        c_column=0.5e-12, switch_resistance=1.6e3, c_out=2e-12, f=f,
    )
    values.update(changes)
    return parts.Pixel(**values)


def test_kt_c2_part_by_hand():
    pixel = pixel_for_parts()
    n3_gain = Q / 7.5e-15 * 0.83 * 0.98
    expected = math.sqrt(eq.clamp_sample_v2(500e-15, 10e-15, 500e-15, 27.0)) / n3_gain
    assert parts.kt_c2_e(pixel) == pytest.approx(expected, rel=1e-9)
    assert 3.0 < expected < 5.0


def test_buffer_thermal_counts_both_samples():
    pixel = pixel_for_parts()
    g2 = 3e-7 + 5e-8 + 1e-9 + 1e-10
    read, release = 500e-15 + 500e-15 * 10e-15 / 510e-15, 1000e-15
    current = eq.channel_noise_a2_per_hz(10e-9, 3e-7, 5e-8, 27.0) + eq.channel_noise_a2_per_hz(10e-9, 2e-7, 7e-8, 27.0)
    expected = math.sqrt(current / (4 * g2) * (1 / read + 1 / release)) / (Q / 7.5e-15 * 0.83)
    assert parts.buffer_thermal_e(pixel) == pytest.approx(expected, rel=2e-3)


def test_read_noise_adds_the_parts_in_quadrature():
    found, total = parts.read_noise(pixel_for_parts())
    assert set(found) == {"kt_c2_e", "buffer_thermal_e", "buffer_flicker_e", "follower_e", "sample_e"}
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in found.values())), rel=1e-12)


# dark offset and the barrier knee

def test_follower_offset_of_a_known_device():
    # 7 mV um over 3.5 x 0.45 um is 5.58 mV; 0.5 % um of current factor at I / gm = 60 mV adds 0.24 mV
    threshold = eq.pelgrom_sigma(0.007, 3.5e-6, 0.45e-6)
    assert threshold == pytest.approx(5.578e-3, rel=1e-3)
    found = eq.follower_offset_sigma_v(threshold, eq.pelgrom_sigma(0.005, 3.5e-6, 0.45e-6), 4.2e-6, 7e-5, 8.1e-5)
    assert found == pytest.approx(math.hypot(5.578e-3, 0.005 / math.sqrt(1.575) * 0.06) * 7 / 8.1, rel=1e-3)


def test_knee_where_pd_starts_to_follow_sn():
    record = synthetic_ramp()
    record.pd = np.minimum(0.9, record.sense - 0.01)
    assert transfer.barrier_knee(record) == pytest.approx(0.91, abs=0.011)
    with pytest.raises(wrdata.WaveformError, match="never follows"):
        transfer.barrier_knee(synthetic_ramp(follow=0.0085))


def test_column_pulls_sn_up_at_select():
    # SN rises by share x COL when the column line comes up from ground
    stages = transfer.Stages.from_ramp(synthetic_ramp(), 1.0)
    current, share = 10e-12, 3e-4
    pulled = transfer.Dynamics(0.0, 0.0, 0.0, share, lambda level: 0.0)
    steady = transfer.read_output(stages, dark_read(), current, transfer.STEADY)
    chain = 0.83 * 0.98 * 0.85
    column = steady - (2.1 - (0.85 * 3.1 - 0.54))
    expected = steady + chain * share * column / (1 - chain * share)
    assert transfer.read_output(stages, dark_read(), current, pulled) == pytest.approx(expected, abs=1e-7)


def test_gate_pulls_sn_up_by_the_lag():
    # with no change of lag between release and read, only SN's shift by share x lag is left, and it cancels
    stages = transfer.Stages.from_ramp(synthetic_ramp(), 1.0)
    current = 10e-12
    equal = transfer.Dynamics(1.5e-6, 1.5e-6, 0.12, 0.0, lambda level: 0.0)
    steady = transfer.read_output(stages, dark_read(), current, transfer.STEADY)
    assert transfer.read_output(stages, dark_read(), current, equal) == pytest.approx(steady, abs=1e-9)
