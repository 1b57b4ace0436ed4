# ---------------------------------------------------------------------------
# transfer.py  charge to column output, stage by stage
# ---------------------------------------------------------------------------
"""The ramp gives each stage of the chain as a measured curve: the charge
that light takes off SN against SN's voltage, SN to N2 (buffer), N2 to N3
(coupling across C2) and N3 to OUT (output follower and sample switch).
Curves are monotone cubic interpolants of the ramp, continued at the dark
end by a straight line with the slope of their first EXTENSION volts.

A lit read is the dark read moved along these curves. Its level-dependent
departures from the steady ramp (N2's lag, the column's pull on SN at
select and the sample switch's pedestal) are terms of their own."""

from dataclasses import dataclass
from typing import Callable

import numpy as np
from scipy import interpolate, optimize

from measure import linearity, wrdata

SETTLE = 8e-6          # s after clamp release before the ramp counts
EXTENSION = 0.03       # V of curve that sets its slope at the dark end
SLOPE_SPAN = 0.05      # V below the dark level over which a small-signal slope is taken
BEYOND = 0.04          # V of output kept past the end of the linear swing
PROBES = ["time", "v(sn00)", "v(xtile.xp00_n2)", "v(xtile.xp00_n3)", "v(out0)", "v(pd00)"]


class Curve:
    """y(x) through measured points, x falling with light."""

    def __init__(self, x, y, name):
        # points where x stands still at a floor are dropped
        x, first = np.unique(np.asarray(x, float), return_index=True)
        y = np.asarray(y, float)[first]
        if len(x) < 8:
            raise wrdata.WaveformError(f"{name}: the ramp gives no rising sequence of points")
        self.name = name
        self.low, self.high = float(x[0]), float(x[-1])
        self.spline = interpolate.PchipInterpolator(x, y, extrapolate=False)
        top = x >= min(self.high - EXTENSION, x[-3])
        self.top_slope, self.top_value = np.polyfit(x[top] - self.high, y[top], 1)

    def __call__(self, x):
        x = np.asarray(x, float)
        if np.any(x < self.low):
            raise ValueError(f"{self.name}: {float(np.min(x)):.4g} V lies below the ramp, which ends at {self.low:.4g} V")
        inside = self.spline(np.minimum(x, self.high))
        above = self.top_value + self.top_slope * (x - self.high)
        return np.where(x > self.high, above, inside)

    def slope(self, x, span=SLOPE_SPAN):
        """Mean slope over span below x, or over the span at the end of the ramp."""
        low = max(x - span, self.low)
        return float((self(low + span) - self(low)) / span)


@dataclass
class Ramp:
    time: np.ndarray
    sense: np.ndarray
    n2: np.ndarray
    n3: np.ndarray
    out: np.ndarray
    pd: np.ndarray
    current: float


def ramp_record(path, release, current):
    """The ramp after it has settled from clamp release, in time order."""
    data = wrdata.read(path, PROBES)
    keep = data["time"] >= release + SETTLE
    if np.count_nonzero(keep) < 100:
        raise wrdata.WaveformError(f"{path}: under 100 points after clamp release")
    record = Ramp(data["time"][keep], data["v(sn00)"][keep], data["v(xtile.xp00_n2)"][keep],
                  data["v(xtile.xp00_n3)"][keep], data["v(out0)"][keep], data["v(pd00)"][keep], current)
    if np.ptp(record.sense) < 1.0:
        raise wrdata.WaveformError(f"{path}: SN moves {np.ptp(record.sense):.3g} V in the ramp, not past its linear range")
    return record


def linear_swing(record):
    """Linear swing and INL over 0.8 V of the ramp, as the swing bench gives them."""
    swing = linearity.linear_swing(record.sense, record.out)
    return swing, linearity.inl_pct(record.sense, record.out, 0.8)


def inl_curve(record, swing):
    """OUT's deviation from its best-fit line against SN over the linear swing, in % of swing."""
    sense, out = linearity.from_dark(record.sense, record.out, swing)
    slope, intercept = linearity.best_fit(sense, out)
    return out[0] - out, 100 * (out - (slope * sense + intercept)) / swing


@dataclass
class Stages:
    """The measured curves of one corner."""
    charge: Curve      # photo-charge taken off SN since the ramp's start, C, against SN
    buffer: Curve      # N2 against SN
    coupling: Curve    # N3 against N2
    follower: Curve    # OUT against N3

    @classmethod
    def from_ramp(cls, record, swing):
        end = record.out[0] - swing - BEYOND
        keep = record.out >= end
        if record.out[-1] > end:
            raise wrdata.WaveformError(f"the ramp ends {record.out[0] - record.out[-1]:.3f} V below its dark end, "
                                       f"short of the linear swing and {BEYOND:g} V")
        photo = record.current * (record.time - record.time[0])
        return cls(
            charge=Curve(record.sense[keep], photo[keep], "photo-charge against SN"),
            buffer=Curve(record.sense[keep], record.n2[keep], "N2 against SN"),
            coupling=Curve(record.n2[keep], record.n3[keep], "N3 against N2"),
            follower=Curve(record.n3[keep], record.out[keep], "OUT against N3"),
        )

    def sense_after(self, start, charge):
        """SN once light has taken charge off it from start."""
        if charge <= 0:
            return start
        target = self.charge(start) + charge

        def short(v):
            return float(self.charge(v)) - target

        if short(self.charge.low) < 0:
            raise ValueError(f"{charge:.3g} C takes SN below the ramp")
        return optimize.brentq(short, self.charge.low, start, xtol=1e-7)

    def room(self, start):
        """Charge that takes SN from start to the end of the ramp."""
        return float(self.charge(self.charge.low) - self.charge(start))

    def sense_capacitance(self, v):
        """dQ/dV of SN for photo-charge: C1 and the barrier's share."""
        return -self.charge.slope(v)


@dataclass
class DarkRead:
    """Pixel 00 read dark through the row phases."""
    out: float             # held column output
    n3: float              # N3 at the end of the sample
    sense_release: float   # SN at clamp release
    sense_read: float      # SN at the end of the sample
    settle: float          # s from the reset switch opening to clamp release
    integration: float     # s from clamp release to the end of the sample


@dataclass
class Dynamics:
    """What the ramp's steady curves leave out of a read through the phases."""
    tau_closed: float      # s, N2's time constant with the clamp closed
    tau_open: float        # s, and with N3 floating
    gate_share: float      # SN's capacitance to N2 over SN's capacitance
    column_share: float    # SN's capacitance to COL over SN's capacitance
    pedestal: Callable     # V that the sample switch adds to the held output, against COL


STEADY = Dynamics(0.0, 0.0, 0.0, 0.0, lambda level: 0.0)


def read_output(stages, dark, current, dynamics):
    """Held column output of pixel 00 under a steady photocurrent, read
    through the same phases as the dark read.

    N2 lags SN by tau B' dSN/dt, with the clamp's C2 on N2 until release
    and without it after, and the lag pulls SN up through the follower's
    gate. The column line rises from ground at select and pulls SN up
    once more. The sample switch's pedestal follows the column level."""
    release = stages.sense_after(dark.sense_release, current * dark.settle)
    read = stages.sense_after(release, current * dark.integration)
    lag_release = stages.buffer.slope(release) * current / stages.sense_capacitance(release) * dynamics.tau_closed
    lag_read = stages.buffer.slope(read) * current / stages.sense_capacitance(read) * dynamics.tau_open
    release += dynamics.gate_share * lag_release
    read += dynamics.gate_share * lag_read

    n2_dark = float(stages.buffer(dark.sense_read))
    col_dark = float(stages.follower(dark.n3))
    col = col_dark
    for _ in range(2):
        jump = dynamics.column_share * col
        step = stages.buffer(read + jump) + lag_read - stages.buffer(release) - lag_release
        dark_step = n2_dark - stages.buffer(dark.sense_release)
        n3 = dark.n3 + stages.coupling(n2_dark + step - dark_step) - stages.coupling(n2_dark)
        col = float(stages.follower(n3))
    return dark.out + col - col_dark + dynamics.pedestal(col) - dynamics.pedestal(col_dark)


def current_for_drop(stages, dark, drop, dynamics):
    """Photocurrent that takes the held output drop volts below dark."""
    def short(current):
        return dark.out - read_output(stages, dark, current, dynamics) - drop

    room = stages.room(dark.sense_release) / (dark.settle + dark.integration)
    return optimize.brentq(short, 0.0, 0.99 * room, xtol=1e-18)


def linear_charge(stages, record, swing):
    """Photo-charge across the ramp's linear swing, from its dark end to
    where OUT has fallen by the swing."""
    end = float(np.interp(record.out[0] - swing, record.out[::-1], record.sense[::-1]))
    return float(stages.charge(end) - stages.charge(record.sense[0]))


def follow_slope(record, span=SLOPE_SPAN):
    """How far PD follows SN near the dark end: the barrier's drain-induced share."""
    near = record.sense >= record.sense[0] - span
    return float(np.polyfit(record.sense[near], record.pd[near], 1)[0])


def barrier_knee(record, share=0.5, step=0.01):
    """SN where PD starts to follow it (dPD/dSN passes share): below it the
    barrier leaves saturation and light charges C_PD along with C1."""
    grid = np.arange(record.sense.min() + step, record.sense.max(), step)
    pd = np.interp(grid, record.sense[::-1], record.pd[::-1])
    following = np.nonzero(np.gradient(pd, grid) > share)[0]
    if len(following) == 0:
        raise wrdata.WaveformError(f"PD never follows SN in the ramp, which ends at SN = {record.sense.min():.3f} V")
    return float(grid[following.max()])


def steady_output(stages, sense):
    """OUT on the ramp's curves for an SN level."""
    return float(stages.follower(stages.coupling(stages.buffer(sense))))
