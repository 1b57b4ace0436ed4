# ---------------------------------------------------------------------------
# bench.py  command bench of the pixel and column model
# ---------------------------------------------------------------------------
"""Runs the extracted tile and the column blocks at signoff's corner, fits
the model to them, compares it with one transistor read at mid-scale and
prints its figures. Decks, logs and model.json stay in $SIGNOFF_DIR."""

import json
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy import interpolate

from measure import bench, noisebench, waveform, wrdata
from model import decks, equations as eq, extracted, parts, spice, transfer

INTEGRATION = parts.INTEGRATION
DARK_TEMP = 70.0                   # C, dark current of the dynamic range
LAG_LIGHT = 0.25                   # of the linear swing in one integration, the light step after a long dark
LEVEL_AGREEMENT = 10e-3            # V between the device copies and the pixel they stand for
PEDESTAL_SPAN = 1.1                # linear swings below the dark column level covered by the pedestal run
PTC_POINTS = 200
TRANSFER_POINTS = 120
SN, N2, N3, COL = "sn00", "xp00_n2", "xp00_n3", "col0"


# ---------------------------------------------------------------------------
# reading runs
# ---------------------------------------------------------------------------

def checked_parameters(path, names):
    given = bench.parameters(path)
    if missing := [name for name in names if name not in given]:
        raise wrdata.WaveformError(f"{path}: no {', '.join(missing)}")
    if bad := [name for name, value in given.items() if not math.isfinite(value)]:
        raise wrdata.WaveformError(f"{path}: {', '.join(bad)} not finite")
    return given


def read_run(path, vdd):
    """Timing and levels of pixel 00 through one read of the row phases."""
    data = wrdata.read(path, ["time"] + decks.READ_PROBES)
    time = data["time"]
    resets = bench.rising_edges(time, data["v(rst_n0)"], vdd)
    releases = bench.rising_edges(time, data["v(clamp_n0)"], vdd)
    samples = bench.sample_falls(time, data["v(sh)"], vdd)
    if not resets or not releases or len(samples) != 1:
        raise wrdata.WaveformError(f"{path}: {len(resets)} reset ends, {len(releases)} clamp releases and "
                                   f"{len(samples)} samples, not one of each")
    reset, release, sample = resets[0], releases[0], samples[0]

    def at(probe, when):
        return waveform.value_at(time, data[probe], when)

    read = transfer.DarkRead(
        out=at("v(out0)", sample + decks.HOLD_DELAY),
        n3=at("v(xtile.xp00_n3)", sample),
        sense_release=at("v(sn00)", release),
        sense_read=at("v(sn00)", sample),
        settle=release - reset,
        integration=sample - release,
    )
    levels = {
        "sn": read.sense_release, "n2": at("v(xtile.xp00_n2)", sample), "n3": read.n3,
        "col": at("v(col0)", sample), "vbn": at("v(vbn0)", sample), "pd": at("v(pd00)", release),
        "vrst": at("v(vrst)", sample), "vclamp": at("v(vclamp)", sample), "vbar": at("v(vbar)", sample),
    }
    return read, levels


def pedestals(path, levels, vdd):
    """Held output less the column level, for each level of the sample run."""
    data = wrdata.read(path, ["time", "v(sh)"] + [f"v(out{index})" for index in range(len(levels))])
    falls = bench.falling_edges(data["time"], data["v(sh)"], vdd)
    if len(falls) != 1:
        raise wrdata.WaveformError(f"{path}: {len(falls)} falls of the sample line, not one")
    when = falls[0] + decks.HOLD_DELAY
    return np.array([waveform.value_at(data["time"], data[f"v(out{index})"], when) - level
                     for index, level in enumerate(levels)])


def generators(path, devices, mechanisms):
    """Summed spectrum of the named devices' generators of some mechanisms."""
    f, found = noisebench.generators(path)
    chosen = [psd for device, mechanism, psd in found.values() if device in devices and mechanism in mechanisms]
    if not chosen:
        names = ", ".join(".".join(device) for device in sorted(devices))
        raise wrdata.WaveformError(f"{path}: no {'/'.join(sorted(mechanisms))} generators of {names}")
    return f, np.sum(chosen, axis=0)


def on_grid(f_run, psd, grid):
    """A spectrum of a .noise run on the model's grid, log-log interpolated."""
    return np.exp(np.interp(np.log(grid), np.log(f_run), np.log(np.maximum(psd, 1e-300))))


def sn_currents(given, touching):
    """Junction, gate and channel currents leaving SN through each device.
    PSP gives a PMOS's currents with an NMOS's sign."""
    found = {}
    for name, device in sorted(touching.items()):
        sign = -1.0 if device.model.endswith("pmos") else 1.0
        junction = 0.0
        if device.nets[0] == SN:
            junction += sign * given[f"{name}_idb"]
        if device.nets[2] == SN:
            junction += sign * given[f"{name}_isb"]
        gate = sign * given[f"{name}_ige"] if device.nets[1] == SN else 0.0
        found[device.instance] = {"junction": junction, "gate": gate, "channel": given[f"{name}_total"] - junction - gate}
    return found


def terminal_capacitance(given, prefix, device, net):
    """Junction and overlap capacitance of a device's channel ends on net."""
    total = 0.0
    if device.nets[0] == net:
        total += given[f"{prefix}_cjd"] + given[f"{prefix}_cgdol"]
    if device.nets[2] == net:
        total += given[f"{prefix}_cjs"] + given[f"{prefix}_cgsol"]
    return total


def coupling(tile, first, second):
    """Extracted wiring capacitance between two nets."""
    return tile.wiring(first) - tile.wiring(first, leave_out=[second])


# ---------------------------------------------------------------------------
# the runs of one corner
# ---------------------------------------------------------------------------

@dataclass
class Runs:
    corner: spice.Corner
    phases: dict
    record: transfer.Ramp
    linear_v: float
    inl_pct: float
    stages: transfer.Stages
    midscale_current: float
    dark: transfer.DarkRead
    lit: transfer.DarkRead
    levels: dict
    devices: dict
    unit: dict
    currents: dict
    column_levels: np.ndarray
    pedestals: np.ndarray


def simulate(corner, tile, colbias, sample_hold, pixel_devices, column):
    folder = corner.folder
    spice.write_spiceinit(folder)
    phases = spice.numeric_parameters(spice.PHASES)
    rig = spice.numeric_parameters(spice.RIG)

    # transfer ramp
    spice.run(folder, "ramp", decks.ramp(corner, phases))
    given = checked_parameters(folder / "ramp.params", ["release", "current"])
    record = transfer.ramp_record(folder / "ramp.dat", given["release"], given["current"] + bench.dark_current(corner.temp))
    linear_v, inl_pct = transfer.linear_swing(record)
    stages = transfer.Stages.from_ramp(record, linear_v)

    # dark and mid-scale reads, the light set from the ramp alone
    integration = decks.MIDSCALE_ROWS * phases["trow"] + phases["tsample"]
    guess = transfer.DarkRead(record.out[0], record.n3[0], record.sense[0], record.sense[0], phases["tsettle"], integration)
    midscale_current = transfer.current_for_drop(stages, guess, linear_v / 2, transfer.STEADY)
    spice.run(folder, "read", decks.read(corner, phases, midscale_current))
    dark, levels = read_run(folder / "dark.dat", corner.vdd)
    lit, _ = read_run(folder / "midscale.dat", corner.vdd)
    if dark.out - lit.out < linear_v / 4:
        raise wrdata.WaveformError(f"the mid-scale read sits {(dark.out - lit.out) * 1e3:.1f} mV below dark: its light did not go in")

    # device runs at the dark read levels
    sizes = sorted(set(tile.mim_units(N3, N2) + tile.mim_units(N2, "vss") + sample_hold.mim_units("out", "vss")))
    spice.run(folder, "devices", decks.devices(corner, pixel_devices, column, rig["iref"], levels, sizes))
    names = [f"{prefix}_{name}" for prefix in decks.DEVICE_PREFIXES for name in decks.OP_NAMES]
    names += ["n2_level", "col_level", "sample_current"] + [f"unit{index}_f" for index in range(len(sizes))]
    devices = checked_parameters(folder / "devices.params", names)
    for name in ("n2", "col"):
        if abs(devices[f"{name}_level"] - levels[name]) > LEVEL_AGREEMENT:
            raise wrdata.WaveformError(f"the device copies put {name.upper()} at {devices[f'{name}_level']:.4f} V, "
                                       f"the dark read at {levels[name]:.4f} V")
    unit = {size: devices[f"unit{index}_f"] for index, size in enumerate(sizes)}

    # SN currents at 70 C
    touching = tile.touching(SN)
    spice.run(folder, "junctions", decks.junctions(corner, touching, levels))
    junctions = checked_parameters(folder / "junctions.params",
                                   [f"{name}_{kind}" for name in touching for kind in ("total", "idb", "isb", "ige")])

    # sample switch pedestal
    output = parts.Mos.from_parameters(devices, "n7")
    r_source = 1 / output.source_conductance() + 1 / devices["select_gds"]
    c_column = spice.rig_capacitors().get(COL, 0.0) + tile.wiring(COL)
    column_levels = np.linspace(levels["col"] - PEDESTAL_SPAN * linear_v, levels["col"], decks.PEDESTAL_LEVELS)
    spice.run(folder, "sample", decks.sample_hold(corner, phases, column_levels, r_source, c_column,
                                                 spice.rig_capacitors().get("out0", 0.0)))

    return Runs(corner, phases, record, linear_v, inl_pct, stages, midscale_current, dark, lit, levels,
                devices, unit, sn_currents(junctions, touching), column_levels,
                pedestals(folder / "sample.dat", column_levels, corner.vdd))


# ---------------------------------------------------------------------------
# the model of one corner
# ---------------------------------------------------------------------------

def build_pixel(runs, tile, colbias, sample_hold, pixel_devices, column):
    """Parameters of the noise parts, from the runs."""
    folder, temp, devices, unit = runs.corner.folder, runs.corner.temp, runs.devices, runs.unit
    stages, dark = runs.stages, runs.dark

    # capacitances
    c2 = sum(unit[size] for size in tile.mim_units(N3, N2)) + coupling(tile, N2, N3)
    cb = sum(unit[size] for size in tile.mim_units(N2, "vss"))
    cn2 = (cb + tile.wiring(N2, leave_out=[N3])
           + terminal_capacitance(devices, "follow", pixel_devices["buffer follower"], N2)
           + terminal_capacitance(devices, "load", pixel_devices["buffer load"], N2))
    c_hold = sum(unit[size] for size in sample_hold.mim_units("out", "vss"))
    coupling_gain = stages.coupling.slope(float(stages.buffer(dark.sense_release)))

    # spectra of the device runs
    grid = eq.frequencies()
    f_buffer, buffer_flicker = generators(folder / "buffer_noise.dat", {("xfollow",), ("xload",)}, {"flicker"})
    column_names = {("xn7",), ("xselect",), ("xbiasf", column[0].instance), ("xbiasf", column[1].instance)}
    f_column, column_flicker = generators(folder / "follower_noise.dat", column_names, {"flicker"})
    vbn_devices = {("xbiasf", name) for name in colbias.devices}
    f_vbn, vbn_flicker = generators(folder / "vbn_noise.dat", vbn_devices, {"flicker"})
    _, vbn_white = generators(folder / "vbn_noise.dat", vbn_devices, set(noisebench.MECHANISMS.values()) - {"flicker"})

    load, diode = parts.Mos.from_parameters(devices, "colload"), parts.Mos.from_parameters(devices, "coldiode")
    clamp_on_n3 = "idb" if pixel_devices["clamp"].nets[0] == N3 else "isb"

    return parts.Pixel(
        temp_c=temp,
        c_sense=stages.sense_capacitance(dark.sense_release),
        buffer_gain=stages.buffer.slope(dark.sense_release),
        coupling_gain=coupling_gain,
        follower_gain=stages.follower.slope(dark.n3),
        c2=c2,
        c3=c2 * (1 / coupling_gain - 1),
        cn2=cn2,
        follower=parts.Mos.from_parameters(devices, "follow"),
        load=parts.Mos.from_parameters(devices, "load"),
        buffer_flicker=eq.fit_flicker(f_buffer, buffer_flicker),
        vbn_thermal=on_grid(f_vbn, vbn_white, grid),
        vbn_flicker=on_grid(f_vbn, vbn_flicker, grid),
        clamp_noise=(eq.off_channel_noise_a2_per_hz(devices["clamp_ids"], devices["clamp_vds"], temp)
                     + eq.junction_noise_a2_per_hz(devices[f"clamp_{clamp_on_n3}"])),
        reset_noise=eq.off_channel_noise_a2_per_hz(devices["reset_ids"], devices["reset_vds"], temp),
        output=parts.Mos.from_parameters(devices, "n7"),
        select_resistance=1 / devices["select_gds"],
        mirror_noise=load.channel_noise(temp) + (load.gm / diode.gm) ** 2 * diode.channel_noise(temp),
        column_flicker=eq.fit_flicker(f_column, column_flicker),
        c_column=spice.rig_capacitors().get(COL, 0.0) + tile.wiring(COL),
        switch_resistance=decks.SH_PROBE / devices["sample_current"],
        c_out=c_hold + spice.rig_capacitors().get("out0", 0.0),
        f=grid,
    )


def read_dynamics(runs, pixel, tile):
    """Lag of N2, its pull on SN, the column's pull on SN and the pedestal."""
    devices = runs.devices
    g2 = pixel.n2_conductance()
    open_n2, closed_n2 = pixel.n2_capacitance()
    gate = devices["follow_cgs"] + devices["follow_cgsol"] + coupling(tile, SN, N2)
    pedestal = interpolate.PchipInterpolator(runs.column_levels, runs.pedestals, extrapolate=True)
    return transfer.Dynamics(
        tau_closed=closed_n2 / g2,
        tau_open=open_n2 / g2,
        gate_share=gate / pixel.c_sense,
        column_share=coupling(tile, SN, COL) / pixel.c_sense,
        pedestal=lambda level: float(pedestal(level)),
    )


def model(corner):
    tile, colbias, sample_hold = extracted.cells(corner.netlist)
    pixel_devices = extracted.pixel_devices(tile)
    column = extracted.column_devices(colbias)
    runs = simulate(corner, tile, colbias, sample_hold, pixel_devices, column)
    pixel = build_pixel(runs, tile, colbias, sample_hold, pixel_devices, column)
    dynamics = read_dynamics(runs, pixel, tile)
    stages, dark, temp = runs.stages, runs.dark, corner.temp

    # dark offset of the output follower
    width, length = pixel_devices["output follower"].size()
    dark_sigma = eq.follower_offset_sigma_v(
        eq.pelgrom_sigma(spice.kit_mismatch("sg13g2_hv_nmos_delvto_mm"), width, length),
        eq.pelgrom_sigma(spice.kit_mismatch("sg13g2_hv_nmos_factuo_mm"), width, length),
        pixel.output.current, pixel.output.gm, pixel.output.source_conductance())

    # mid-scale against the transistors
    photocurrent = runs.midscale_current + bench.dark_current(temp)
    midscale_model = transfer.read_output(stages, dark, photocurrent, dynamics)

    # noise, dark current and range
    noise, read_noise = parts.read_noise(pixel)
    sn_gross = eq.gross_current(*(value for device in runs.currents.values() for value in device.values()))
    dark_shot_sn = eq.shot_noise_e(sn_gross, INTEGRATION)
    pd_dark_hot = bench.dark_current(DARK_TEMP)
    dark_shot_pd = eq.shot_noise_e(pd_dark_hot, INTEGRATION)
    swing_e = runs.linear_v / pixel.conversion_gain()
    dr_db = eq.dynamic_range_db(swing_e, read_noise, dark_shot_sn, dark_shot_pd)

    # lag, ghost and PD noise
    c_pd = spice.photodiode_capacitance()
    sweep = wrdata.read(corner.folder / "barrier.dat", ["v-sweep", "barrier_current"])
    slope = eq.barrier_slope(sweep["v-sweep"], sweep["barrier_current"], temp)
    delay = runs.phases["trow"] + runs.phases["tsettle"]
    full_scale = swing_e * eq.Q_ELECTRON / INTEGRATION
    lag = eq.first_frame_fraction(LAG_LIGHT * full_scale, bench.dark_current(temp), c_pd, slope, temp, delay, INTEGRATION)
    ghost = eq.ghost_charge(full_scale, c_pd, slope, temp, delay, INTEGRATION)
    pd_noise = eq.pd_fluctuation_e(c_pd, slope, temp)

    # barrier knee at full-scale light
    knee = eq.knee_level(transfer.barrier_knee(runs.record), slope, temp, runs.record.current, full_scale)
    knee_drop = transfer.steady_output(stages, dark.sense_release) - transfer.steady_output(stages, knee)
    knee_e = knee_drop / pixel.conversion_gain()

    figures = {
        "dr_db": dr_db,
        "midscale_error_pct": 100 * abs(midscale_model - runs.lit.out) / runs.linear_v,
        "midscale_model_v": midscale_model,
        "midscale_tran_v": runs.lit.out,
        "midscale_target_v": dark.out - runs.linear_v / 2,
        "midscale_current_pa": runs.midscale_current * 1e12,
        "cg_uv_per_e": pixel.conversion_gain() * 1e6,
        "c1_ff": (pixel.c_sense - c_pd * transfer.follow_slope(runs.record)) * 1e15,
        "c1_barrier_ff": c_pd * transfer.follow_slope(runs.record) * 1e15,
        "chain": pixel.chain(),
        "buffer_gain": pixel.buffer_gain,
        "coupling_gain": pixel.coupling_gain,
        "follower_gain": pixel.follower_gain,
        "linear_v": runs.linear_v,
        "inl_pct": runs.inl_pct,
        "dark_v": dark.out,
        "pedestal_mv": dynamics.pedestal(runs.levels["col"]) * 1e3,
        "dark_sigma_mv": dark_sigma * 1e3,
        **noise,
        "read_noise_e": read_noise,
        "sn_gross_fa": sn_gross * 1e15,
        "dark_shot_sn_e": dark_shot_sn,
        "pd_dark_fa": pd_dark_hot * 1e15,
        "dark_shot_pd_e": dark_shot_pd,
        "swing_e": swing_e,
        "full_well_e": transfer.linear_charge(stages, runs.record, runs.linear_v) / eq.Q_ELECTRON,
        "knee_sn_v": knee,
        "knee_drop_v": knee_drop,
        "knee_e": knee_e,
        "dr_knee_db": eq.dynamic_range_db(eq.usable_swing_e(swing_e, knee_e), read_noise, dark_shot_sn, dark_shot_pd),
        "lag_first_pct": 100 * lag,
        "ghost_e": ghost / eq.Q_ELECTRON,
        "barrier_n": slope,
        "pd_noise_e": pd_noise,
        "c2_ff": pixel.c2 * 1e15,
        "c3_ff": pixel.c3 * 1e15,
        "cn2_ff": pixel.cn2 * 1e15,
        "c_column_ff": pixel.c_column * 1e15,
        "c_hold_ff": pixel.c_out * 1e15,
        "switch_kohm": pixel.switch_resistance * 1e-3,
        "output_kohm": pixel.output_resistance() * 1e-3,
        "tau_closed_us": dynamics.tau_closed * 1e6,
        "tau_open_us": dynamics.tau_open * 1e6,
        "buffer_na": pixel.follower.current * 1e9,
        "column_ua": pixel.output.current * 1e6,
    }
    roles = {device.instance: role.replace(" ", "_") for role, device in pixel_devices.items()}
    for instance, device in runs.currents.items():
        for kind, value in device.items():
            figures[f"sn_{roles[instance]}_{kind}_fa"] = value * 1e15

    noise_floor = eq.quadrature(read_noise, dark_shot_sn, dark_shot_pd)
    write_record(corner.folder / "model.json", corner, figures,
                 curves(stages, dark, dynamics, runs, swing_e, read_noise, noise_floor, pd_noise))
    return figures


def curves(stages, dark, dynamics, runs, swing_e, read_noise, noise_floor, pd_noise):
    """Photon transfer and column transfer of the model, and the ramp's INL.
    PD's own fluctuation is drawn but left out of the total, since in
    steady light it is exactly cancelled by its correlation with the photon
    shot noise: the barrier passes a Poisson stream."""
    signal = np.geomspace(1.0, swing_e, PTC_POINTS)
    exposure = np.linspace(0.0, swing_e, TRANSFER_POINTS)
    output = [transfer.read_output(stages, dark, charge * eq.Q_ELECTRON / dark.integration, dynamics) for charge in exposure]
    drop, inl = transfer.inl_curve(runs.record, runs.linear_v)
    return {
        "ptc": {"signal_e": signal.tolist(), "total_e": np.sqrt(noise_floor ** 2 + signal).tolist(),
                "photon_shot_e": np.sqrt(signal).tolist(), "read_e": read_noise, "floor_e": noise_floor,
                "pd_noise_e": pd_noise},
        "transfer": {"exposure_e": exposure.tolist(), "output_v": output, "integration_s": dark.integration},
        "inl": {"drop_v": drop.tolist(), "inl_pct": inl.tolist()},
    }


def write_record(path, corner, figures, curves):
    record = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "run": str(corner.folder),
              "figures": figures, **curves}
    path.write_text(json.dumps(record, indent=1) + "\n")


def main():
    try:
        figures = model(spice.corner_from_environment())
    except (spice.SimulationError, wrdata.WaveformError, ValueError, KeyError) as error:
        print(f"model bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
