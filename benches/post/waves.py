"""Waveform files written by ngspice wrdata"""

import math
import pathlib
import sys


class WaveError(Exception):
    """A waveform file that is missing, empty or garbled"""


def names(path):
    """Vector names in a wrdata file's header, scale excluded."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    with path.open() as handle:
        return handle.readline().split()[1:]


def read(path, names, complex_values=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale column and one list for each requested name; complex
    files hold a real and an imaginary column for every vector.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")

    # header names
    header = lines[0].split()
    columns = {}
    for index, name in enumerate(header[1:]):
        if complex_values and index % 2:
            continue
        columns.setdefault(name.lower(), 1 + index)
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no column for {', '.join(missing)}")

    # data rows
    scale = []
    values = {name: [] for name in names}
    expected = len(header)
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != expected:
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {expected}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: value not finite")
        scale.append(row[0])
        for name in names:
            column = columns[name.lower()]
            if complex_values:
                values[name].append(complex(row[column], row[column + 1]))
            else:
                values[name].append(row[column])
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveError(f"{path}: scale is not increasing")
    return scale, values


def report(label, compute, errors=()):
    """Print each figure that compute returns as "name = value"; on a read or measure error, say why and return 1."""
    try:
        figures = compute()
    except (WaveError,) + tuple(errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0
