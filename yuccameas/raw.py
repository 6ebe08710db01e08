"""A small reader of ngspice raw files (binary or ASCII, real transient data).

It refuses anything it does not fully understand: a missing header line, a
count that is not a positive number, a complex (AC) plot, a point count that
the data do not hold, or a NaN.
"""
import numpy as np


class RawError(Exception):
    """The raw file is missing, truncated or garbled."""


def read(path):
    """Return {vector name (lower case): numpy array} of the last plot in path."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise RawError(f"{path}: {e.strerror}") from e
    plots, pos = [], 0
    while pos < len(blob):
        vectors, pos = _one_plot(blob, pos, path)
        plots.append(vectors)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots[-1]


def _count(value, path, what):
    try:
        n = int(value)
    except ValueError:
        raise RawError(f"{path}: number of {what} is not a number: {value.strip()!r}") from None
    if n < 1:
        raise RawError(f"{path}: {n} {what}")
    return n


def _one_plot(blob, pos, path):
    header = {}
    names = []
    nvars = npoints = None
    flags = ""
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            nvars = _count(value, path, "variables")
        elif key == "no. points":
            npoints = _count(value, path, "points")
        elif key == "variables":
            if nvars is None:
                raise RawError(f"{path}: variables before their count")
            for _ in range(nvars):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                parts = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3:
                    raise RawError(f"{path}: bad variable line {parts}")
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            kind = key
            break
        elif line.strip() == "" and not header:
            continue
        header[key] = value
    if nvars is None or npoints is None or len(names) != nvars:
        raise RawError(f"{path}: header lacks variables or points")
    if "complex" in flags:
        raise RawError(f"{path}: complex data are not read here")
    if kind == "binary":
        size = 8 * nvars * npoints
        if pos + size > len(blob):
            raise RawError(f"{path}: truncated: {npoints} points announced, "
                           f"{(len(blob) - pos) // (8 * nvars)} present")
        data = np.frombuffer(blob, dtype="<f8", count=nvars * npoints, offset=pos)
        pos += size
        data = data.reshape(npoints, nvars)
    else:
        rows = []
        text = blob[pos:].decode("latin-1").split()
        i = 0
        try:
            for _ in range(npoints):
                int(text[i]); i += 1
                rows.append([float(t) for t in text[i:i + nvars]])
                if len(rows[-1]) != nvars:
                    raise IndexError
                i += nvars
        except (IndexError, ValueError) as e:
            raise RawError(f"{path}: ASCII data truncated or garbled") from e
        data = np.array(rows)
        pos = len(blob)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: data hold NaN or infinity")
    # skip the newline between plots
    while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r"):
        pos += 1
    return {n: data[:, k].copy() for k, n in enumerate(names)}, pos
