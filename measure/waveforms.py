import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


def column_index(names, node):
    # exact node name first (v(xdut.xclk.ph1e) for ph1e), then any name that contains it
    bare = [name.removeprefix("v(").removesuffix(")").split(".")[-1] for name in names]
    exact = [i for i, name in enumerate(bare) if name == node]
    if len(exact) == 1:
        return exact[0]
    found = [i for i, name in enumerate(names) if node in name]
    if len(exact) > 1 or len(found) > 1:
        matches = [names[i] for i in (exact or found)]
        raise WaveformError(f"vector {node!r} is ambiguous in the header: {', '.join(matches)}")
    if not found:
        raise WaveformError(f"vector {node!r} is missing from the header ({' '.join(names)})")
    return found[0]


def read_table(path, min_rows=1):
    """Header names and data rows of a file written by wrdata with wr_vecnames, every value finite."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: file not found")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise WaveformError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is cut (no end of line)")

    header, _, body = text.partition("\n")
    names = header.split()
    if not names:
        raise WaveformError(f"{path}: no header line")
    if not body.strip():
        raise WaveformError(f"{path}: no data rows after the header")

    # loadtxt rejects non-numeric fields and rows whose column count changes
    try:
        data = np.loadtxt(body.splitlines(), ndmin=2, comments=None)
    except ValueError as error:
        raise WaveformError(f"{path}: garbled data after the header: {error}") from None
    rows = data.shape[0]
    if rows < min_rows:
        raise WaveformError(f"{path}: {rows} rows, at least {min_rows} needed")
    if data.shape[1] != len(names):
        raise WaveformError(f"{path}: {data.shape[1]} columns of data against {len(names)} names in the header")
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise WaveformError(f"{path}: value not finite in data row {row + 1}")
    return names, data


def read_wrdata(path, nodes, min_rows=2):
    """Return time and the named vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    names, data = read_table(path, min_rows)
    if names[0] != "time":
        raise WaveformError(f"{path}: header does not start with time: {' '.join(names)[:80]!r}")
    if names.count("time") > 1:
        raise WaveformError(f"{path}: several time columns, write with wr_singlescale")
    columns = {node: column_index(names, node) for node in nodes}

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.nonzero(steps < 0)[0][0])
        raise WaveformError(f"{path}: time does not increase at data row {row + 2} ({time[row]:g} then {time[row + 1]:g} s)")

    # ngspice writes two points at some breakpoints that agree in every printed digit; the later one stands
    kept = np.append(steps > 0, True)
    data = data[kept]
    return data[:, 0], {node: data[:, index] for node, index in columns.items()}


def crossings(time, values, level, direction):
    """Instants where values pass through level, rising or falling, by linear interpolation."""
    above = values > level
    if direction == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError(f"sampling instant outside the waveform's {time[0]:g} to {time[-1]:g} s")
    return np.interp(instants, time, values)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise WaveformError("SIGNOFF_VDD is not set")
    try:
        vdd = float(value)
    except ValueError:
        raise WaveformError(f"SIGNOFF_VDD is not a number: {value!r}") from None
    if not vdd > 0:
        raise WaveformError(f"SIGNOFF_VDD must be positive: {value!r}")
    return vdd


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return folder


def run_main(measure, argv=None):
    """Run a measurement and print its figures, or exit non-zero with the reason and no figure."""
    try:
        figures = measure(argv)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
