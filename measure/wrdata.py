# ---------------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
# ---------------------------------------------------------------------------
"""Tables are written with `set wr_singlescale` and `set wr_vecnames`, so the
first line names the columns and every later line holds one number each."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, empty or cannot be read as numbers."""


def read(path, names=(), repeats=False):
    """Columns by name in lower case. With repeats, a name that stands again
    (as ngspice writes some noise generators twice) gets #2, #3 and so on."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")

    header, rows = lines[0], lines[1:]
    if any(_is_number(word) for word in header):
        raise WaveformError(f"{path}: the first line names no columns (set wr_vecnames)")
    if len(set(header)) != len(header):
        if not repeats:
            raise WaveformError(f"{path}: a column name repeats (set wr_singlescale)")
        seen = {}
        for index, name in enumerate(header):
            seen[name] = seen.get(name, 0) + 1
            header[index] = name if seen[name] == 1 else f"{name}#{seen[name]}"

    table = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}:{number}: {len(row)} values under {len(header)} names")
        try:
            table[number - 2] = [float(word) for word in row]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {' '.join(row)[:60]}") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")

    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for name in names:
        if name.lower() not in columns:
            for spelling in extracted_spellings(name.lower()):
                if spelling in columns:
                    columns[name.lower()] = columns[spelling]
                    break
    if missing := [name for name in names if name.lower() not in columns]:
        raise WaveformError(f"{path}: no column {', '.join(missing)} among {', '.join(header)}")
    return columns


def extracted_spellings(name):
    """Names a probe v(a.b.c) takes once a drawn cell is extracted flat:
    below the instance of the drawn cell the path is joined by underscores,
    as in v(a.b_c) for a drawn a."""
    if not (name.startswith("v(") and name.endswith(")")):
        return []
    path = name[2:-1].split(".")
    return [f"v({'.'.join(path[:keep])}.{'_'.join(path[keep:])})" for keep in range(len(path) - 2, 0, -1)]


def _is_number(word):
    try:
        return not math.isnan(float(word))
    except ValueError:
        return False
