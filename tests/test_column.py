# ---------------------------------------------------------------------------
# test_column.py  tests of the column bench's own measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure import column, wrdata


def record(tau, clamp=3.4, start_level=1.2, n2=0.05):
    time = np.linspace(0, 10e-3, 2001)
    n3 = clamp - (clamp - start_level) * np.exp(-time / tau)
    return {
        "time": time,
        "v(xtile.xp11.n2)": np.full_like(time, n2),
        "v(xtile.xp11.n3)": n3,
        "v(vclamp)": np.full_like(time, clamp),
    }


@pytest.mark.parametrize("tau", [2.0, 20.0])
def test_relaxation_time_of_known_exponential(tau):
    found, move, _ = column.relaxation_time(record(tau), 9e-3, 7e-3)
    assert found == pytest.approx(tau, rel=2e-3)
    assert move > 0


def test_relaxation_away_from_clamp_keeps_its_sign():
    data = record(5.0)
    data["v(xtile.xp11.n3)"] = 2 * 1.2 - data["v(xtile.xp11.n3)"]
    found, move, _ = column.relaxation_time(data, 9e-3, 7e-3)
    assert move < 0
    assert found > 0


def test_still_node_fails():
    data = record(5.0)
    data["v(xtile.xp11.n3)"] = np.full_like(data["time"], 1.2)
    with pytest.raises(wrdata.WaveformError):
        column.relaxation_time(data, 9e-3, 7e-3)


def test_window_outside_record_fails():
    with pytest.raises(ValueError):
        column.relaxation_time(record(5.0), 12e-3, 7e-3)
