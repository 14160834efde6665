"""ngspice wrdata tables"""

from pathlib import Path

import numpy as np

from benchlib import MeasureError


class WrdataError(MeasureError, ValueError):
    pass


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _layouts(width, count):
    """Scale layouts that fit a table of width columns holding count vectors."""
    found = []
    if width == count + 1:
        found.append("single")
    if width == 2 * count and count > 1:
        found.append("paired")
    return found


def _split_header(header, path):
    """(scale name, vector names, layout) from a wr_vecnames header line."""
    names = [name.lower() for name in header]
    if len(names) < 2:
        raise WrdataError(f"{path}: header '{' '.join(header)}' names no vector")
    scale = names[0]

    # every other column repeats the scale when wr_singlescale is unset
    paired = len(names) % 2 == 0 and len(names) > 2 and all(name == scale for name in names[0::2])
    if paired:
        return scale, names[1::2], "paired"
    if scale in names[1:]:
        raise WrdataError(f"{path}: header '{' '.join(header)}' repeats the scale out of place")
    return scale, names[1:], "single"


def read(path, vectors, scale="time", min_rows=2):
    """Columns of one wrdata table as {name: array}, the scale under its own name.

    vectors lists the vectors that the caller needs, in the order of the
    wrdata command when the file has no header. A file with a header may hold
    more vectors than asked for. The table may be written with or without
    wr_vecnames and wr_singlescale. A time scale must never run backwards, and
    of repeated time points only the last one is kept.
    """
    path = Path(path)
    vectors = list(vectors)
    if not vectors:
        raise WrdataError(f"{path}: no vector asked for")

    # read the lines
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"cannot read {path}: {error}") from None
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # take the names from the header, or the caller's when there is none
    if all(_is_number(word) for word in lines[0]):
        width = len(lines[0])
        layouts = _layouts(width, len(vectors))
        if not layouts:
            raise WrdataError(f"{path}: {width} columns cannot hold {len(vectors)} vectors and their scale")
        layout = layouts[0]
        names = [name.lower() for name in vectors]
        header_scale = scale.lower()
        rows = lines
    else:
        header_scale, names, layout = _split_header(lines[0], path)
        if header_scale != scale.lower():
            raise WrdataError(f"{path}: scale '{header_scale}', expected '{scale}'")
        width = len(lines[0])
        rows = lines[1:]
        missing = [name for name in vectors if name.lower() not in names]
        if missing:
            raise WrdataError(f"{path}: no column {' '.join(missing)}")

    # check every row and convert
    if len(rows) < min_rows:
        raise WrdataError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    for number, words in enumerate(rows, start=len(lines) - len(rows) + 1):
        if len(words) != width:
            raise WrdataError(f"{path}: {len(words)} columns on data line {number}, {width} expected")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WrdataError(f"{path}: garbled number, {error}") from None
    if not np.all(np.isfinite(data)):
        bad = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise WrdataError(f"{path}: value that is not finite on data row {bad + 1}")

    # split off the scale, which every pair must repeat exactly
    if layout == "paired":
        scales = data[:, 0::2]
        if np.any(scales != scales[:, :1]):
            raise WrdataError(f"{path}: the vectors do not share one scale")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]
    axis = data[:, 0]

    # keep the last of repeated time points, which ngspice writes at breakpoints
    if header_scale == "time":
        step = np.diff(axis)
        if np.any(step < 0):
            at = int(np.nonzero(step < 0)[0][0])
            raise WrdataError(f"{path}: time runs backwards after {axis[at]:.6g} s")
        keep = np.append(step > 0, True)
        axis, values = axis[keep], values[keep]
        if axis.size < min_rows:
            raise WrdataError(f"{path}: {axis.size} distinct time points, at least {min_rows} needed")

    table = {scale: axis}
    for name in vectors:
        table[name] = values[:, names.index(name.lower())]
    return table


def columns(path, vectors, scale="time"):
    """The scale and a list of the vectors' columns, in the order asked for."""
    table = read(path, vectors, scale=scale)
    return table[scale], [table[name] for name in vectors]
