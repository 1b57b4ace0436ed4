# ---------------------------------------------------------------------------
# budget.py  error budget of the rotpix pixel and column
# ---------------------------------------------------------------------------
"""Sizes C1, C2, CB, C_SH and the pixel and column currents from the
specification's limits, and splits the read noise into its five parts, in
e- rms referred to C1 at each corner's temperature. The shot noise of the
junction currents on SN is dark current: it is printed apart and enters
the dynamic range, not the read noise."""

import math
import sys

import numpy as np
from scipy import optimize

K = 1.380649e-23
Q = 1.602176634e-19

# specification limits
CG_RANGE = (12e-6, 18e-6)          # V/e- at the column output
NOISE_LIMIT = 15.0                 # e- rms
LINEAR_SWING = 0.8                 # V
DESIGN_SWING = 1.33                # V, the swing bench's least linear swing (ss_3v0_0c)
SETTLE_TIME, SETTLE_ERROR = 2e-6, 1e-3
POWER_LIMIT = 40e-9                # W at 3.3 V, 27 C
DRIFT_LIMIT = 5e-3                 # V at the column over 10 ms
DR_LIMIT = 69.0                    # dB
INTEGRATION = 10e-3                # s

# kit figures
CMIM_AREA, CMIM_EDGE = 1.5e-15, 0.04e-15 / 1e-6   # F/um2, F/m of edge (9 x 9 um unit 122.9 fF at tt)
CMIM_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
N_SLOPE = 1.3                      # hv NMOS subthreshold slope factor
BUFFER_GAIN = 0.85                 # N3 follower in weak inversion, body factor
OUT_GAIN = 0.85                    # N7 follower at 4 uA, body factor
SH_GAIN = 0.99
N3_PARASITIC = 12e-15              # clamp drain, N7 gate, wire

# bench photodiode: 25 um2, 190 pA/cm2 at 25 C, doubling every 8 C
DARK_DENSITY, PD_AREA_CM2 = 190e-12, 25e-8

# chosen values: C2 and CB are each four square cap_cmim units
UNITS = 4
C2_SIDE = 9e-6
CB_SIDE = 9e-6
C_SH = 2e-12
COLUMN_LOAD = 2.5e-12              # sample-and-hold plus 0.5 pF of wire
FOLLOWER_NOISE_N3 = 66e-6          # V rms at N3, output follower thermal and 1/f
BUFFER_FLICKER_N2 = 40e-6          # V rms at N2, differenced over 10 ms
SELECT_KICK_N3 = 4e-3              # V, N3 step when N7 is selected

# Current on SN at the reset level plus the turn-off kick, from the kit's
# junction and channel models (bench blk_front). "shot" adds both
# directions, which both make noise; "net" is what moves SN.
CORNERS = {
    "tt":         {"vdd": 3.3, "temp": 27.0, "cap": "typ", "shot": 1.29e-15, "net": 1.20e-15},
    "ss_3v0_0c":  {"vdd": 3.0, "temp": 0.0,  "cap": "wcs", "shot": 0.77e-15, "net": 0.76e-15},
    "ff_3v6_70c": {"vdd": 3.6, "temp": 70.0, "cap": "bcs", "shot": 9.18e-15, "net": 0.58e-15},
}


def cmim(side, corner="typ", units=UNITS):
    return units * CMIM_CORNER[corner] * (CMIM_AREA * (side * 1e6) ** 2 + CMIM_EDGE * 4 * side)


def chain_gain(c2):
    return BUFFER_GAIN * c2 / (c2 + N3_PARASITIC) * OUT_GAIN * SH_GAIN


def thermal_voltage(temp):
    return K * (temp + 273.15) / Q


def sense_capacitance(c2):
    """C1 that centres the conversion gain in its range."""
    target = math.sqrt(CG_RANGE[0] * CG_RANGE[1])
    return Q * chain_gain(c2) / target


def dark_current(temp):
    return DARK_DENSITY * PD_AREA_CM2 * 2 ** ((temp - 25) / 8)


def buffer_current():
    """Largest current inside the power limit that also meets slew and the select tail."""
    limit = 0.85 * POWER_LIMIT / 3.3
    cb = cmim(CB_SIDE)

    def tail(current):
        tau = cb * N_SLOPE * thermal_voltage(27) / current
        return SELECT_KICK_N3 * OUT_GAIN * math.exp(-SETTLE_TIME / tau) - SETTLE_ERROR * LINEAR_SWING / 2

    least = optimize.brentq(tail, 1e-10, 1e-7)
    return min(limit, max(least, 1.0 * cb / 42e-6)), least


def column_current():
    """Slew a 0.8 V step in a quarter of the settling time."""
    return COLUMN_LOAD * LINEAR_SWING / (SETTLE_TIME / 4)


def noise_parts(corner):
    temp, cap = corner["temp"], corner["cap"]
    kt = K * (temp + 273.15)
    c2 = cmim(C2_SIDE, cap)
    c1 = sense_capacitance(cmim(C2_SIDE))
    gain_n3 = Q / c1 * BUFFER_GAIN * c2 / (c2 + N3_PARASITIC)
    gain_n2 = Q / c1 * BUFFER_GAIN
    gain_out = gain_n3 * OUT_GAIN * SH_GAIN
    return {
        "kT/C2 sample": math.sqrt(kt / c2) / gain_n3,
        # sampled at release and again at the read, so counted twice
        "buffer thermal": math.sqrt(2 * kt / cmim(CB_SIDE, cap)) / gain_n2,
        "buffer 1/f": BUFFER_FLICKER_N2 / gain_n2,
        "output follower": FOLLOWER_NOISE_N3 / gain_n3,
        "column sample": math.sqrt(kt / (C_SH * CMIM_CORNER[cap])) / gain_out,
    }, gain_out


def dark_shot(corner):
    """Shot noise of the SN junctions over the integration, e- rms."""
    return math.sqrt(corner["shot"] * INTEGRATION / Q)


def dynamic_range(corner):
    parts, gain_out = noise_parts(corner)
    read = math.sqrt(sum(value ** 2 for value in parts.values()))
    dark = dark_current(corner["temp"]) * INTEGRATION / Q + dark_shot(corner) ** 2
    return 20 * math.log10(DESIGN_SWING / gain_out / math.sqrt(read ** 2 + dark))


def main():
    c2 = cmim(C2_SIDE)
    c1 = sense_capacitance(c2)
    current, least = buffer_current()
    print("Sizes (typical)")
    print(f"  {'C1':<28}{c1 * 1e15:8.2f} fF")
    print(f"  {'C2, CB':<28}{c2 * 1e15:8.1f} fF  ({UNITS} units of {C2_SIDE * 1e6:.0f} x {C2_SIDE * 1e6:.0f} um cap_cmim)")
    print(f"  {'C_SH':<28}{C_SH * 1e12:8.2f} pF")
    print(f"  {'chain gain':<28}{chain_gain(c2):8.3f}")
    print(f"  {'conversion gain':<28}{Q / c1 * chain_gain(c2) * 1e6:8.2f} uV/e-")
    print(f"  {'buffer current':<28}{current * 1e9:8.1f} nA  (select tail needs {least * 1e9:.1f} nA)")
    print(f"  {'pixel power at 3.3 V':<28}{current * 3.3 * 1e9:8.1f} nW  (limit {POWER_LIMIT * 1e9:.0f})")
    print(f"  {'column current':<28}{column_current() * 1e6:8.1f} uA")
    drift = CORNERS["ff_3v6_70c"]["net"] * INTEGRATION / c1 * chain_gain(c2)
    print(f"  {'drift at ff_3v6_70c':<28}{drift * 1e3:8.2f} mV  (limit {DRIFT_LIMIT * 1e3:.0f})")
    print()

    names = list(noise_parts(CORNERS["tt"])[0])
    print("Read noise referred to C1, e- rms")
    print(f"  {'part':<20}" + "".join(f"{name:>12}" for name in CORNERS))
    columns = {name: noise_parts(corner)[0] for name, corner in CORNERS.items()}
    for part in names:
        print(f"  {part:<20}" + "".join(f"{columns[name][part]:12.2f}" for name in CORNERS))
    totals = {name: math.sqrt(sum(v ** 2 for v in parts.values())) for name, parts in columns.items()}
    print(f"  {'total':<20}" + "".join(f"{totals[name]:12.2f}" for name in CORNERS))
    print(f"  {'SN dark shot, apart':<20}" + "".join(f"{dark_shot(corner):12.2f}" for corner in CORNERS.values()))
    print(f"  {'dynamic range, dB':<20}" + "".join(f"{dynamic_range(corner):12.1f}" for corner in CORNERS.values()))

    worst = max(totals.values())
    least = min(dynamic_range(corner) for corner in CORNERS.values())
    ok = worst <= NOISE_LIMIT and least >= DR_LIMIT
    print()
    print(f"worst total {worst:.2f} e- against {NOISE_LIMIT:.0f}, least dynamic range {least:.1f} dB "
          f"against {DR_LIMIT:.0f}: {'within' if ok else 'OVER'} budget")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
