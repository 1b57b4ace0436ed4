# ---------------------------------------------------------------------------
# waveform.py  values and settling from transient records
# ---------------------------------------------------------------------------

import numpy as np


def value_at(time, values, when):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError("a waveform needs equal records of two points or more")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards in the record")
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, values))


def settling_error_pct(start, settled, final):
    """Error of a settled value against the final one, in % of the step."""
    step = final - start
    if step == 0:
        raise ValueError("the step is zero, so no error can be referred to it")
    return 100 * abs(settled - final) / abs(step)


def worst(figures, sense):
    """The worst of {label: value}: the largest for sense 'max', the smallest for 'min'.
    A tie goes to the label that sorts first, so the order of the items never matters."""
    if sense not in ("max", "min"):
        raise ValueError("sense is 'max' or 'min'")
    if not figures:
        raise ValueError("no figures to choose from")
    if any(not np.isfinite(value) for value in figures.values()):
        raise ValueError("a figure is not finite")
    sign = -1 if sense == "max" else 1
    label = min(figures, key=lambda key: (sign * figures[key], str(key)))
    return label, figures[label]
