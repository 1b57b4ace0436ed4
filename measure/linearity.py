# ---------------------------------------------------------------------------
# linearity.py  best-fit line, INL and linear swing
# ---------------------------------------------------------------------------
"""The column output y is fitted against the sense-node voltage x. The dark
end of the record is where x is highest (SN falls with light)."""

import numpy as np


def best_fit(x, y):
    x, y = _checked(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def inl(x, y):
    """Largest deviation from the best-fit line, in the unit of y."""
    slope, intercept = best_fit(x, y)
    return float(np.max(np.abs(np.asarray(y) - (slope * np.asarray(x) + intercept))))


def from_dark(x, y, swing):
    """The part of the record within `swing` of the dark output level."""
    x, y = _checked(x, y)
    dark = y[np.argmax(x)]
    keep = np.abs(y - dark) <= swing
    return x[keep], y[keep]


def inl_pct(x, y, swing):
    """INL over the first `swing` volts of output from the dark level, in % of swing."""
    part_x, part_y = from_dark(x, y, swing)
    reached = np.ptp(part_y)
    if reached < 0.98 * swing:
        raise ValueError(f"the record spans {reached:.4g} V of output, short of {swing:.4g} V")
    return 100 * inl(part_x, part_y) / swing


def linear_swing(x, y, limit_pct=1.0, step=0.005):
    """Largest output range from the dark level whose INL is within limit_pct of itself."""
    x, y = _checked(x, y)
    best = 0.0
    for swing in np.arange(step, np.ptp(y) + step / 2, step):
        part_x, part_y = from_dark(x, y, swing)
        reached = np.ptp(part_y)
        if len(part_x) >= 3 and inl(part_x, part_y) <= limit_pct / 100 * reached:
            best = max(best, reached)
    return float(best)


def _checked(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise ValueError("x and y must be equal one-dimensional records of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("the record holds a value that is not finite")
    if np.ptp(x) == 0:
        raise ValueError("x does not move")
    return x, y
