# ---------------------------------------------------------------------------
# test_noisebench.py  tests of the noise bench's split by mechanism
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import noise, noisebench, wrdata

T_70C = 273.15 + 70
KT = noise.K_BOLTZMANN * T_70C
Q = noise.Q_ELECTRON
INTERVAL = 10e-3
F = np.geomspace(1e-3, 1e10, 261)


def assign(run, column):
    owner = column.rsplit("_", 1)[0]
    _, device, mechanism = noisebench.split_name(column, {owner})
    return noisebench.part_of(run, device, mechanism)


# generators to parts

@pytest.mark.parametrize("run, column, part", [
    ("release", "n.xtile.xp00.xcancel.xmclamp.nsg13_hv_pmos_idid",  "kt_c2_e"),
    ("release", "r.xtile.xp00.xcancel.xc2a.r1_thermal",             "kt_c2_e"),
    ("release", "n.xtile.xp00.xbuffer.xmfollow.nsg13_hv_nmos_idid", None),
    ("release", "n.xcol0.xbias.xmref.nsg13_hv_nmos_idid",           None),
    ("front",   "n.xtile.xp00.xfront.xmrst.nsg13_hv_pmos_idid",     "kt_c2_e"),
    ("front",   "n.xtile.xp00.xfront.xmrst.nsg13_hv_pmos_ididedge", "kt_c2_e"),
    ("front",   "n.xtile.xp00.xfront.xmrst.nsg13_hv_pmos_flicker",  "kt_c2_e"),
    ("front",   "n.xtile.xp00.xfront.xmrst.nsg13_hv_pmos_ibd",      "dark_shot_e"),
    ("front",   "n.xtile.xp00.xfront.xmbar.nsg13_hv_nmos_ibd",      "dark_shot_e"),
    ("front",   "n.xtile.xp00.xfront.xmcap.nsg13_hv_nmos_igs",      "dark_shot_e"),
    ("front",   "n.xtile.xp00.xbuffer.xmfollow.nsg13_hv_nmos_igd",  "dark_shot_e"),
    ("front",   "n.xtile.xp00.xfront.xmbar.nsg13_hv_nmos_idid",     "barrier_channel_e"),
    ("front",   "n.xtile.xp00.xbuffer.xmfollow.nsg13_hv_nmos_idid", None),
    ("front",   "n.xtile.xp01.xfront.xmrst.nsg13_hv_pmos_ibd",      None),
    ("front",   "n.xcol0.xbias.xmref.nsg13_hv_nmos_idid",           None),
    ("read",    "n.xtile.xp00.xfront.xmbar.nsg13_hv_nmos_ibd",      None),
    ("read",    "n.xtile.xp00.xcancel.xmclamp.nsg13_hv_pmos_idid",  "kt_c2_e"),
    ("read",    "n.xtile.xp00.xcancel.xmclamp.nsg13_hv_pmos_ibd",   "kt_c2_e"),
    ("read",    "n.xtile.xp00.xbuffer.xmfollow.nsg13_hv_nmos_idid", "buffer_thermal_e"),
    ("read",    "n.xtile.xp00.xbuffer.xmload.nsg13_hv_nmos_igig",   "buffer_thermal_e"),
    ("read",    "n.xtile.xp00.xbuffer.xmload.nsg13_hv_nmos_flicker", "buffer_flicker_e"),
    ("read",    "r.xtile.xp00.xbuffer.xcba.r1_thermal",             "buffer_thermal_e"),
    ("read",    "r.xtile.xp00.xbuffer.xcba.r1_1overf",              "buffer_flicker_e"),
    ("read",    "n.xcol0.xbias.xmdivide.nsg13_hv_nmos_flicker",     "buffer_flicker_e"),
    ("read",    "n.xcol0.xbias.xmpdiode.nsg13_hv_pmos_idid",        "buffer_thermal_e"),
    ("read",    "n.xcol0.xbias.xmpout.nsg13_hv_pmos_flicker",       "buffer_flicker_e"),
    ("read",    "n.xcol0.xbias.xmbias.nsg13_hv_nmos_idid",          "buffer_thermal_e"),
    ("read",    "r.xcol0.xbias.xcvbn3.r1_thermal",                  "buffer_thermal_e"),
    ("read",    "n.xcol0.xbias.xmref.nsg13_hv_nmos_idid",           "follower_e"),
    ("read",    "n.xcol0.xbias.xmref.nsg13_hv_nmos_flicker",        "follower_e"),
    ("read",    "n.xcol0.xbias.xmload.nsg13_hv_nmos_idid",          "follower_e"),
    ("read",    "n.xtile.xp00.xout.xmfollow.nsg13_hv_nmos_flicker", "follower_e"),
    ("read",    "n.xtile.xp00.xout.xmselect.nsg13_hv_nmos_idid",    "follower_e"),
    ("read",    "n.xcol0.xsh.xmswp.nsg13_hv_pmos_idid",             "sample_e"),
    ("read",    "r.xcol0.xsh.xcsh1.r1_thermal",                     "sample_e"),
    ("read",    "rhold00_thermal",                                  "bench_rhold00_e"),
    ("release", "rpin01_thermal",                                   "bench_rpin01_e"),
    ("front",   "rpin_thermal",                                     "bench_rpin_e"),
    ("read",    "rsel1_1overf",                                     "bench_rsel1_e"),
])
def test_generator_goes_to_its_part(run, column, part):
    assert assign(run, column) == part


@pytest.mark.parametrize("run", ["release", "front", "read"])
@pytest.mark.parametrize("column", [
    "n.xtile.xp00.xmystery.xm1.nsg13_hv_nmos_idid",
    "n.xcol0.xbias.xmspare.nsg13_hv_nmos_idid",
    "n.xcol0.xspare.xm1.nsg13_hv_nmos_idid",
    "n.xtop.xm1.nsg13_hv_nmos_idid",
    "rextra_thermal",
])
def test_generator_of_no_known_block_fails(run, column):
    with pytest.raises(ValueError, match="no known block"):
        assign(run, column)


def test_unknown_mechanism_fails():
    owner = "n.xtile.xp00.xfront.xmrst.nsg13_hv_pmos"
    with pytest.raises(wrdata.WaveformError, match="no known kind"):
        noisebench.split_name(owner + "_shot", {owner})


def test_unknown_run_fails():
    with pytest.raises(ValueError, match="no noise run"):
        noisebench.part_of("settle", ("xtile", "xp00", "xout", "xmfollow"), "channel")


# .noise tables

def write_run(path, devices, f=F):
    """A .noise table as the deck writes it: device totals, their generators
    (a suffix ending in #2 repeats a name) and onoise_spectrum, in V/rtHz."""
    names, values = ["frequency", "inoise_spectrum"], [f, np.ones_like(f)]
    whole = np.zeros_like(f)
    for device, parts in devices.items():
        total = sum(parts.values())
        names.append(f"onoise_{device}")
        values.append(np.sqrt(total))
        for suffix, psd in parts.items():
            names.append(f"onoise_{device}_{suffix.split('#')[0]}")
            values.append(np.sqrt(psd))
        whole = whole + total
    names += ["onoise_spectrum", "frequency"]
    values += [np.sqrt(whole), f]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(values))
    path.write_text(" ".join(names) + "\n" + rows + "\n")
    return path


FLAT = np.full_like(F, 1e-14)
CLAMP = "n.xtile.xp00.xcancel.xmclamp.nsg13_hv_pmos"


def test_reads_generators_with_repeated_flicker(tmp_path):
    table = write_run(tmp_path / "read.dat", {CLAMP: {"idid": FLAT, "flicker": FLAT / F, "flicker#2": 2 * FLAT / F}})
    f, found = noisebench.generators(table)
    assert set(found) == {CLAMP + "_idid", CLAMP + "_flicker", CLAMP + "_flicker#2"}
    device, mechanism, psd = found[CLAMP + "_flicker#2"]
    assert device == ("xtile", "xp00", "xcancel", "xmclamp") and mechanism == "flicker"
    assert psd == pytest.approx(2 * FLAT / F, rel=1e-9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="no such"):
        noisebench.generators(tmp_path / "read.dat")


def test_table_with_a_word_for_a_number_fails(tmp_path):
    table = write_run(tmp_path / "read.dat", {CLAMP: {"idid": FLAT}})
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.WaveformError, match="not a number"):
        noisebench.generators(table)


def test_table_cut_short_fails(tmp_path):
    table = write_run(tmp_path / "read.dat", {CLAMP: {"idid": FLAT}})
    table.write_text(table.read_text().splitlines()[0] + "\n")
    with pytest.raises(wrdata.WaveformError, match="fewer than two"):
        noisebench.generators(table)


def test_generators_that_miss_the_spectrum_fail(tmp_path):
    table = write_run(tmp_path / "read.dat", {CLAMP: {"idid": FLAT}})
    lines = table.read_text().splitlines()
    names = lines[0].split()
    where = names.index("onoise_spectrum")
    for number in range(1, len(lines)):
        row = lines[number].split()
        row[where] = f"{2 * float(row[where]):.12e}"
        lines[number] = " ".join(row)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.WaveformError, match="onoise_spectrum"):
        noisebench.generators(table)


def test_generators_that_miss_their_device_total_fail(tmp_path):
    table = write_run(tmp_path / "read.dat", {CLAMP: {"idid": FLAT}})
    text = table.read_text().replace(f"onoise_{CLAMP}_idid", f"onoise_{CLAMP}_ibd")
    names = text.splitlines()[0].split()
    rows = [line.split() for line in text.splitlines()[1:]]
    where = names.index(f"onoise_{CLAMP}")
    for row in rows:
        row[where] = f"{0.5 * float(row[where]):.12e}"
    table.write_text(" ".join(names) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(wrdata.WaveformError, match="its total"):
        noisebench.generators(table)


def test_generator_without_a_device_total_fails(tmp_path):
    table = write_run(tmp_path / "read.dat", {CLAMP: {"idid": FLAT}})
    table.write_text(table.read_text().replace(f"onoise_{CLAMP} ", "onoise_orphan "))
    with pytest.raises(wrdata.WaveformError, match="no device total"):
        noisebench.generators(table)


def test_run_that_starts_above_1mhz_fails(tmp_path):
    table = write_run(tmp_path / "read.dat", {CLAMP: {"idid": FLAT[20:]}}, f=F[20:])
    with pytest.raises(wrdata.WaveformError, match="starts at"):
        noisebench.generators(table)


# floating sense node

def sense_node(capacitance, tau):
    conductance = capacitance / tau
    return conductance, conductance + 2j * np.pi * F * capacitance


@pytest.mark.parametrize("tau", [3e-3, 19e-3, 1.0])
def test_off_switch_resamples_kt_over_c1(tau):
    # channel noise 4kTg of the only conductance on SN, seen as the charge
    # difference over the integration: 2 kT C1 (1 - exp(-T/tau))
    capacitance = 7.5e-15
    conductance, admittance = sense_node(capacitance, tau)
    out = noisebench.floating_node(np.full_like(F, 4 * KT * conductance), admittance, np.ones_like(F))
    expected = 2 * KT / capacitance * (1 - math.exp(-INTERVAL / tau))
    assert noise.integrate(F, out, INTERVAL) == pytest.approx(expected, rel=0.01)


def test_off_switch_at_19ms_gives_34_electrons():
    capacitance = 7.5e-15
    conductance, admittance = sense_node(capacitance, 19e-3)
    gain = Q / capacitance
    out = noisebench.floating_node(np.full_like(F, 4 * KT * conductance), admittance, np.ones_like(F))
    assert noisebench.electrons(F, out, gain, interval=INTERVAL) == pytest.approx(34, abs=0.5)


def test_junction_shot_noise_on_slow_sense_node():
    current, capacitance = 3e-15, 7.5e-15
    _, admittance = sense_node(capacitance, 100.0)
    out = noisebench.floating_node(np.full_like(F, 2 * Q * current), admittance, np.ones_like(F))
    charge = noisebench.electrons(F, out, Q / capacitance, interval=INTERVAL)
    assert charge == pytest.approx(math.sqrt(current * INTERVAL / Q), rel=0.01)


def test_sense_node_time_constant():
    conductance, admittance = sense_node(7.5e-15, 19e-3)
    capacitance, found = noisebench.sn_time_constant(F, admittance)
    assert capacitance == pytest.approx(7.5e-15, rel=1e-9)
    assert capacitance / found == pytest.approx(19e-3, rel=1e-9)
    with pytest.raises(wrdata.WaveformError, match="not a conductance"):
        noisebench.sn_time_constant(F, -admittance.conjugate())


# whole bench on made-up runs

C1, CHAIN, N3_GAIN, TAU = 7e-15, 0.7, 0.85, 19e-3
C2, CB = 400e-15, 400e-15
JUNCTION = 3e-15
FOLLOWER, SAMPLE = 1e-16, 4e-17
MRST = "n.xtile.xp00.xfront.xmrst.nsg13_hv_pmos"
MBAR = "n.xtile.xp00.xfront.xmbar.nsg13_hv_nmos"
BUFFER = "n.xtile.xp00.xbuffer.xmload.nsg13_hv_nmos"
FOLLOWER_DEVICE = "n.xtile.xp00.xout.xmfollow.nsg13_hv_nmos"
SAMPLE_DEVICE = "n.xcol0.xsh.xmswn.nsg13_hv_nmos"
REFERENCE = "n.xcol0.xbias.xmref.nsg13_hv_nmos"


def lorentzian(capacitance, corner):
    resistance = 1 / (2 * np.pi * corner * capacitance)
    return 4 * KT * resistance / (1 + (F / corner) ** 2)


def write_bench(folder, buffer_flicker, names=None):
    """A run folder with made-up tables. names gives other generator names,
    as those of the flat tile."""
    name = (names or {}).get
    conductance, admittance = sense_node(C1, TAU)
    (folder / "noise.params").write_text(
        f"sn_release = 2.72\npin_fa = -1.5\nchain_ac = {CHAIN}\nn3_ac = {N3_GAIN}\nc1_ac = {C1}\n")
    rows = "\n".join(f"{f:.12e} {y.real:.12e} {y.imag:.12e}" for f, y in zip(F, admittance))
    (folder / "admittance.dat").write_text("frequency admittance_re admittance_im\n" + rows + "\n")
    rows = "\n".join(f"{f:.12e} {CHAIN:.12e}" for f in F)
    (folder / "transfer.dat").write_text("frequency transfer\n" + rows + "\n")

    clamp, load, reset = name(CLAMP, CLAMP), name(BUFFER, BUFFER), name(MRST, MRST)
    write_run(folder / "release.dat", {
        clamp: {"idid": lorentzian(C2, 1e6)},
        load:  {"idid": np.full_like(F, 1e-12)},
    })
    write_run(folder / "front.dat", {
        reset:            {"idid": np.full_like(F, 4 * KT * conductance), "ibd": np.full_like(F, 2 * Q * JUNCTION)},
        name(MBAR, MBAR): {"idid": np.full_like(F, 2 * Q * 1e-15)},
        load:             {"idid": np.full_like(F, 1e-30)},
        "rpin":           {"thermal": np.full_like(F, 1e-40)},
    })
    write_run(folder / "read.dat", {
        load:                                   {"idid": lorentzian(CB, 1e5) * CHAIN ** 2, "flicker": buffer_flicker},
        name(FOLLOWER_DEVICE, FOLLOWER_DEVICE): {"idid": np.full_like(F, FOLLOWER) / (1 + (F / 1e6) ** 2)},
        REFERENCE:                              {"idid": np.full_like(F, FOLLOWER) / (1 + (F / 1e6) ** 2)},
        SAMPLE_DEVICE:                          {"idid": np.full_like(F, SAMPLE) / (1 + (F / 1e6) ** 2)},
        reset:                                  {"ibd": np.full_like(F, 1e-10)},
        "rhold00":                              {"thermal": np.full_like(F, 1e-15)},
    })


def test_bench_known_answer(tmp_path):
    write_bench(tmp_path, 1e-13 / F)
    found = noisebench.figures(tmp_path)

    gain = CHAIN * Q / C1
    sample_kt_c2 = math.sqrt(KT / C2) * CHAIN / N3_GAIN / gain
    resampled = math.sqrt(2 * KT * C1 * (1 - math.exp(-INTERVAL / TAU))) / Q
    assert found["kt_c2_e"] == pytest.approx(math.hypot(sample_kt_c2, resampled), rel=0.01)

    buffer = math.sqrt(2 * KT / CB * (1 - math.exp(-INTERVAL * 2 * np.pi * 1e5))) * CHAIN / gain
    assert found["buffer_thermal_e"] == pytest.approx(buffer, rel=0.01)
    flicker = math.sqrt(noise.integrate(F, 1e-13 / F, INTERVAL)) / gain
    assert found["buffer_flicker_e"] == pytest.approx(flicker, rel=1e-6)

    # white to 1 MHz from 1 Hz, the reference and the follower counted once each
    follower = math.sqrt(2 * FOLLOWER * (math.pi / 2 * 1e6 - math.atan(1e-6) * 1e6)) / gain
    sample = math.sqrt(SAMPLE * (math.pi / 2 * 1e6 - math.atan(1e-6) * 1e6)) / gain
    assert found["follower_e"] == pytest.approx(follower, rel=0.01)
    assert found["sample_e"] == pytest.approx(sample, rel=0.01)

    parts = [found[part] for part in noisebench.PARTS]
    assert found["total_e"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)), rel=1e-12)
    assert found["total_from_1hz_e"] == pytest.approx(found["total_from_1mhz_e"], rel=0.02)

    # dark current apart: qI tau (1 - exp(-T/tau)) on SN
    dark = math.sqrt(JUNCTION * TAU * (1 - math.exp(-INTERVAL / TAU)) / Q)
    assert found["dark_shot_e"] == pytest.approx(dark, rel=0.01)
    assert found["barrier_channel_e"] > 0 and found["bench_rhold00_e"] > 0 and "bench_rpin_e" in found

    assert found["sn_tau_ms"] == pytest.approx(TAU * 1e3, rel=1e-6)
    assert found["cg_uv_per_e"] == pytest.approx(gain * 1e6, rel=1e-9)
    assert (tmp_path / "split.txt").read_text().count("\n") > 5


def test_bench_counting_below_1hz_fails(tmp_path):
    # a buffer source rising as 1/f^4 keeps weighted noise below 1 Hz
    write_bench(tmp_path, 1e-7 / F ** 4)
    with pytest.raises(wrdata.WaveformError, match="from 1 Hz"):
        noisebench.figures(tmp_path)


def test_bench_without_admittance_fails(tmp_path):
    write_bench(tmp_path, 1e-13 / F)
    (tmp_path / "admittance.dat").unlink()
    with pytest.raises(wrdata.WaveformError, match="no such"):
        noisebench.figures(tmp_path)


def test_bench_without_parameters_fails(tmp_path):
    write_bench(tmp_path, 1e-13 / F)
    (tmp_path / "noise.params").unlink()
    with pytest.raises(wrdata.WaveformError, match="no parameters"):
        noisebench.figures(tmp_path)


def test_bench_with_a_foreign_generator_fails(tmp_path):
    write_bench(tmp_path, 1e-13 / F)
    write_run(tmp_path / "read.dat", {"n.xtile.xp00.xspare.xm1.nsg13_hv_nmos": {"idid": FLAT}})
    with pytest.raises(ValueError, match="no known block"):
        noisebench.figures(tmp_path)


# extracted tile

TILE = """\
* rotpix_tile, extracted by Magic
.subckt rotpix_tile VDD VSS VRST VCLAMP VBAR RST_N0 CLAMP_N0 SEL0 RST_N1 CLAMP_N1 SEL1
+ VBN0 COL0 VBN1 COL1 PD00 PD01 PD10 PD11 SN00 SN01 SN10 SN11
X7 PD00 VBAR SN00 VSS sg13_hv_nmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=1u pre_layout=0
X3 VRST RST_N0 SN00 VDD sg13_hv_pmos w=0.15u l=0.6u
X12 VSS SN00 VSS VSS sg13_hv_nmos w=1u l=0.6u
X0 xp00_n2 SN00 VDD VSS sg13_hv_nmos w=1u l=2u
X5 VSS VBN0 xp00_n2 VSS sg13_hv_nmos w=1u l=8u
X9 xp00_n2 VSS cap_cmim l=8u w=8u
X2 xp00_n3 xp00_n2 cap_cmim l=8u w=8u
X10 xp00_n2 xp00_n3 cap_cmim l=8u w=8u
X11 xp00_n3 CLAMP_N0 VCLAMP VDD sg13_hv_pmos w=0.3u l=0.8u
X4 VDD xp00_n3 xp00_xout_source VSS sg13_hv_nmos
+ w=2u l=0.45u
X8 COL0 SEL0 xp00_xout_source VSS sg13_hv_nmos w=4u l=0.45u
X6 VSS VSS cap_cmim l=8u w=8u
Cw0 SN00 VSS 1.5e-15
Cw1 xp00_n2 xp00_n3 5.6e-15
.ends rotpix_tile

.subckt rotpix_sh VDD VSS COL SH OUT
XMSWN COL SH OUT VSS sg13_hv_nmos w=2u l=0.45u
.ends rotpix_sh
"""

TILE_ROLES = {
    "x7":  ("barrier", "00"),
    "x3":  ("reset switch", "00"),
    "x12": ("c1", "00"),
    "x0":  ("buffer follower", "00"),
    "x5":  ("buffer load", "00"),
    "x9":  ("cb", "00"),
    "x2":  ("c2", "00"),
    "x10": ("c2", "00"),
    "x11": ("clamp", "00"),
    "x4":  ("output follower", "00"),
    "x8":  ("row select", "00"),
    "x6":  ("dummy", None),
}

FLAT_NAMES = {
    MBAR:            "n.xtile.x7.nsg13_hv_nmos",
    MRST:            "n.xtile.x3.nsg13_hv_pmos",
    BUFFER:          "n.xtile.x5.nsg13_hv_nmos",
    CLAMP:           "n.xtile.x11.nsg13_hv_pmos",
    FOLLOWER_DEVICE: "n.xtile.x4.nsg13_hv_nmos",
}

FLAT_DECK = """\
* run at tt, 3.3 V, 27 C
RHOLD00 xtile.xp00_n3 n300_choke 1G
noise v(xtile.xp00_n3, xtile.xp00_n2) VPIN dec 20 1m 10g 1
"""


def write_tile(folder, text=TILE, deck=FLAT_DECK):
    (folder / "cells.spice").write_text(text)
    (folder / "run.sp").write_text(deck)
    return folder / "cells.spice"


def test_flat_devices_get_their_roles(tmp_path):
    devices, nets = noisebench.subcircuit(write_tile(tmp_path))
    assert set(devices) == set(TILE_ROLES)
    assert devices["x4"] == ("sg13_hv_nmos", ("vdd", "xp00_n3", "xp00_xout_source", "vss"))
    assert {"sn00", "xp00_n2", "xp00_n3", "pd11"} <= nets and "out" not in nets
    assert noisebench.roles(devices) == TILE_ROLES


@pytest.mark.parametrize("line, found", [
    ("X1 xp11_n2 VBN1 VSS VSS sg13_hv_nmos",             {("buffer load", "11")}),
    ("X1 SN10 RST_N1 VRST VDD sg13_hv_pmos",             {("reset switch", "10")}),
    ("X1 VCLAMP CLAMP_N0 xp01_n3 VDD sg13_hv_pmos",      {("clamp", "01")}),
    ("X1 xp10_xout_source SEL1 COL0 VSS sg13_hv_nmos",   {("row select", "10")}),
    ("X1 xp01_n3 VSS cap_cmim",                          {("c2", "01")}),
    ("X1 VSS VBN0 xp01_n2 VSS sg13_hv_nmos",             set()),
    ("X1 SN10 RST_N0 VRST VDD sg13_hv_pmos",             set()),
    ("X1 xp00_n2 SN00 VSS VSS sg13_hv_nmos",             set()),
    ("X1 SN00 VBAR PD00 VSS sg13_lv_nmos",               set()),
    ("X1 xp00_n3 xp01_n3 cap_cmim",                      {("c2", "00"), ("c2", "01")}),
])
def test_flat_device_fits_roles_by_its_nets(line, found):
    words = line.lower().split()
    assert noisebench.matches(words[-1], tuple(words[1:-1])) == found


@pytest.mark.parametrize("line", [
    "X13 xp00_n2 SN00 VSS VSS sg13_hv_nmos w=1u l=2u",
    "X13 SN00 VBAR PD00 VSS sg13_lv_nmos w=0.15u l=1u",
    "X13 xp00_n2 VDD cap_cmim l=8u w=8u",
    "R13 xp00_n3 xp00_n3__1 12.5",
])
def test_flat_device_of_no_role_fails(tmp_path, line):
    devices, _ = noisebench.subcircuit(write_tile(tmp_path, TILE.replace("Cw0", line + "\nCw0")))
    with pytest.raises(ValueError, match="13 .* fits no role"):
        noisebench.roles(devices)


def test_flat_device_of_two_roles_fails(tmp_path):
    text = TILE.replace("Cw0", "X13 xp00_n3 xp01_n3 cap_cmim l=8u w=8u\nCw0")
    devices, _ = noisebench.subcircuit(write_tile(tmp_path, text))
    with pytest.raises(ValueError, match="more than one role: c2 of pixel 00, c2 of pixel 01"):
        noisebench.roles(devices)


def test_pixel_without_a_role_fails(tmp_path):
    text = TILE.replace("X11 xp00_n3 CLAMP_N0 VCLAMP VDD sg13_hv_pmos w=0.3u l=0.8u\n", "")
    devices, _ = noisebench.subcircuit(write_tile(tmp_path, text))
    with pytest.raises(ValueError, match="pixel 00 .* has no clamp"):
        noisebench.roles(devices)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="no such netlist"):
        noisebench.subcircuit(tmp_path / "cells.spice")


def test_netlist_without_the_tile_fails(tmp_path):
    with pytest.raises(wrdata.WaveformError, match="no subcircuit rotpix_tile"):
        noisebench.subcircuit(write_tile(tmp_path, TILE.replace("rotpix_tile", "rotpix_pixel")))


def test_flat_bench_gives_the_schematic_split(tmp_path):
    schematic, flat = tmp_path / "schematic", tmp_path / "flat"
    schematic.mkdir()
    flat.mkdir()
    write_bench(schematic, 1e-13 / F)
    write_bench(flat, 1e-13 / F, FLAT_NAMES)
    write_tile(flat)
    write_run(flat / "release.dat", {
        FLAT_NAMES[CLAMP]:         {"idid": lorentzian(C2, 1e6)},
        FLAT_NAMES[BUFFER]:        {"idid": np.full_like(F, 1e-12)},
        "r.xtile.x6.r1":           {"thermal": np.zeros_like(F)},
    })

    expected, found = noisebench.figures(schematic), noisebench.figures(flat)
    assert found.pop("dummy_e") == 0
    assert found == pytest.approx(expected, rel=1e-12)
    assert "xtile.xp00.xfront.xmrst" in (flat / "split.txt").read_text()


def test_flat_bench_without_netlist_fails(tmp_path):
    write_bench(tmp_path, 1e-13 / F, FLAT_NAMES)
    (tmp_path / "run.sp").write_text(FLAT_DECK)
    with pytest.raises(wrdata.WaveformError, match="no such netlist"):
        noisebench.figures(tmp_path)


def test_flat_bench_naming_a_node_off_the_tile_fails(tmp_path):
    write_bench(tmp_path, 1e-13 / F, FLAT_NAMES)
    write_tile(tmp_path, deck=FLAT_DECK + "RHOLD01 xtile.xp01.n3 n301_choke 1G\n")
    with pytest.raises(ValueError, match="xtile.xp01.n3, which rotpix_tile"):
        noisebench.figures(tmp_path)


def test_flat_generator_off_the_netlist_fails(tmp_path):
    write_bench(tmp_path, 1e-13 / F, FLAT_NAMES | {CLAMP: "n.xtile.x99.nsg13_hv_pmos"})
    write_tile(tmp_path)
    with pytest.raises(ValueError, match="x99.* belongs to no device"):
        noisebench.figures(tmp_path)
