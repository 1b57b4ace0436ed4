# ---------------------------------------------------------------------------
# noise.py  integrals of .noise spectra
# ---------------------------------------------------------------------------
"""A source ahead of the clamp is seen as the difference of the node at clamp
release and at the read, T later, so its power spectrum is weighted by
|1 - exp(-j 2 pi f T)|^2 = 2 (1 - cos 2 pi f T)."""

import numpy as np

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19


def cds_weight(f, interval):
    return 2 * (1 - np.cos(2 * np.pi * np.asarray(f, float) * interval))


def integrate(f, psd, interval=None):
    """Integral of a one-sided spectrum (V^2/Hz) over the record, in V^2.

    With an interval the weight 2(1 - cos 2 pi f T) applies. The spectrum is
    interpolated as a power law between its points, and where the weight
    oscillates it is sampled at 1/(64 T) so that no ripple of the cosine is
    lost; above 256/T the weight is replaced by its mean, 2."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if f.ndim != 1 or f.shape != psd.shape or len(f) < 2:
        raise ValueError("a spectrum needs equal records of two frequencies or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise ValueError("the spectrum holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(psd < 0):
        raise ValueError("a power spectral density is negative")

    if interval is None:
        return _power_law_area(f, psd)

    edge = min(256 / interval, f[-1])
    grid = np.unique(np.concatenate([
        f[f < edge],
        np.geomspace(f[0], edge, 4000),
        np.arange(np.ceil(f[0] * 64 * interval), np.floor(edge * 64 * interval) + 1) / (64 * interval),
    ]))
    grid = grid[(grid >= f[0]) & (grid <= edge)]
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(psd, 1e-300))))
    weighted = density * cds_weight(grid, interval)
    low = float(np.sum(np.diff(grid) * (weighted[1:] + weighted[:-1]) / 2))

    if edge >= f[-1]:
        return low
    high = f > edge
    tail_f, tail_psd = np.concatenate([[edge], f[high]]), np.concatenate([[density[-1]], psd[high]])
    return low + 2 * _power_law_area(tail_f, tail_psd)


def charge_variance(f, current_psd, interval):
    """Variance (C^2) of the charge that a current noise (A^2/Hz) puts on a
    floating node between two samples an interval apart."""
    f, current_psd = np.asarray(f, float), np.asarray(current_psd, float)
    return integrate(f, current_psd / (2 * np.pi * f) ** 2, interval)


def _power_law_area(f, psd):
    """Exact area under a spectrum that follows a power law between points."""
    area = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], psd[:-1], psd[1:]):
        if s1 <= 0 or s2 <= 0:
            area += (f2 - f1) * (s1 + s2) / 2
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            area += s1 * f1 * np.log(f2 / f1)
        else:
            area += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(area)


def electrons(volts_rms, conversion_gain):
    """Noise in e- rms, given a conversion gain in V/e- at the same node."""
    if conversion_gain <= 0:
        raise ValueError("a conversion gain must be positive")
    return volts_rms / conversion_gain


def ktc(capacitance, temperature_c):
    return K_BOLTZMANN * (temperature_c + 273.15) / capacitance
