"""Shared readers and figure set-up for the datasheet plots"""

import io
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from benchlib import MeasureError, params  # noqa: E402
BANDS = 16
WIDTH_PX, HEIGHT_PX, DPI = 800, 500, 100
MAX_BYTES = 100_000


class PlotError(Exception):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def find_one(folder, name):
    """The single file called name under a run folder, or the path itself when it is a file."""
    folder = Path(folder)
    if folder.is_file():
        return folder
    if not folder.is_dir():
        raise PlotError(f"{folder} is neither a run folder nor a file")
    found = sorted(folder.rglob(name))
    if not found:
        raise PlotError(f"no {name} under {folder}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} files called {name} under {folder}, give one of them: "
                        + ", ".join(str(path) for path in found))
    return found[0]


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"'{word}' in {where} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"'{word}' in {where} is not finite")
    return value


def read_params(path):
    """Loop parameter file as a dict of name to list of floats ('corner' stays a string)."""
    try:
        return params.read_params(path)
    except MeasureError as err:
        raise PlotError(str(err)) from None


def ring_curves(params, where="the parameter file"):
    """Control voltages and the frequency of each band in Hz, band 0 first."""
    if "ring_vctrl_v" not in params:
        raise PlotError(f"{where} has no ring_vctrl_v")
    vctrl = np.array(params["ring_vctrl_v"])
    if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise PlotError(f"ring_vctrl_v in {where} is not a rising list of two or more voltages")
    bands = []
    for band in range(BANDS):
        name = f"ring_band_{band}_hz"
        if name not in params:
            raise PlotError(f"{where} has no {name}")
        values = np.array(params[name])
        if len(values) != len(vctrl):
            raise PlotError(f"{name} in {where} holds {len(values)} values for {len(vctrl)} voltages")
        if np.any(values <= 0):
            raise PlotError(f"{name} in {where} holds a frequency that is not positive")
        bands.append(values)
    return vctrl, bands


def point_label(params, where="the parameter file"):
    """Corner, temperature and supply of a parameter file, such as 'tt, 27 C, 1.80 V'."""
    for name in ("corner", "temp_c", "vdd_v"):
        if name not in params:
            raise PlotError(f"{where} has no {name}")
    return f"{params['corner']}, {params['temp_c'][0]:g} C, {params['vdd_v'][0]:.2f} V"


def read_phase(path):
    """Cycle, reference edge (s), phase error (ps) and vctrl (V) of a loop bench RUN_phase.txt."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise PlotError(f"cannot read {path}: {err}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4:
            raise PlotError(f"line {number} of {path} is not 'cycle t_ref_s error_s vctrl_v'")
        rows.append([_number(word, f"line {number} of {path}") for word in words])
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two cycles")
    table = np.array(rows)
    if np.any(table[:, 0] != np.arange(len(rows))):
        raise PlotError(f"the cycles of {path} do not count up from 0")
    return table[:, 0].astype(int), table[:, 1], table[:, 2] * 1e12, table[:, 3]


def read_step_log(path):
    """Phase error (ps) a reference cycle and the locked voltage from a model step log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise PlotError(f"cannot read {path}: {err}") from None
    errors, vlock = [], None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        where = f"line {number} of {path}"
        if len(words) == 3 and words[1] == "=":
            if words[0] == "vlock_v":
                vlock = _number(words[2], where)
            continue
        if len(words) != 3 or not words[0].lstrip("-").isdigit():
            continue
        if int(words[0]) != len(errors):
            raise PlotError(f"{where} holds cycle {words[0]}, cycle {len(errors)} expected")
        errors.append(_number(words[1], where) * 1e12)
        _number(words[2], where)
    if not errors:
        raise PlotError(f"{path} holds no step cycle")
    if vlock is None:
        raise PlotError(f"{path} gives no vlock_v")
    return np.array(errors), vlock


def read_trace(path, ratio):
    """Time from en (us), ring frequency (Hz), vctrl (V), band and lock of one ratio code of a cold-start trace.

    The trace is the CSV that txpll_model coldstart writes when TXPLL_COLDSTART_TRACE
    names a file, with the columns ratio, time_us, vctrl_v, ring_hz, band and lock.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as err:
        raise PlotError(f"cannot read {path}: {err}") from None
    if not lines:
        raise PlotError(f"{path} is empty")
    names = [name.strip() for name in lines[0].split(",")]
    for name in ("ratio", "time_us", "vctrl_v", "ring_hz", "band", "lock"):
        if name not in names:
            raise PlotError(f"{path} has no {name} column")
    column = {name: names.index(name) for name in names}
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        where = f"data line {number} of {path}"
        if len(words) != len(names):
            raise PlotError(f"{where} holds {len(words)} values for {len(names)} columns")
        if _number(words[column["ratio"]], where) != ratio:
            continue
        rows.append([_number(words[column[name]], where) for name in ("time_us", "ring_hz", "vctrl_v", "band", "lock")])
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two samples at ratio code {ratio}")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"the times of ratio code {ratio} in {path} do not rise")
    if np.any(table[:, 1] <= 0):
        raise PlotError(f"{path} holds a ring frequency that is not positive at ratio code {ratio}")
    return table[:, 0], table[:, 1], table[:, 2], table[:, 3].astype(int), table[:, 4].astype(int)


def read_sources(path):
    """Offsets (Hz) and a dict of source to phase noise (dBc/Hz) from jitter_sources.csv.

    The first column is offset_hz and one column is total. Offsets must rise.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as err:
        raise PlotError(f"cannot read {path}: {err}") from None
    if not lines:
        raise PlotError(f"{path} is empty")
    names = [name.strip() for name in lines[0].split(",")]
    if names[0] != "offset_hz":
        raise PlotError(f"the first column of {path} is '{names[0]}', not offset_hz")
    if "total" not in names:
        raise PlotError(f"{path} has no total column")
    if len(names) < 3:
        raise PlotError(f"{path} has no source column beside the total")
    if len(set(names)) != len(names):
        raise PlotError(f"{path} repeats a column name")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(names):
            raise PlotError(f"line {number} of {path} holds {len(words)} values for {len(names)} columns")
        rows.append([_number(word, f"line {number} of {path}") for word in words])
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two offsets")
    table = np.array(rows)
    offsets = table[:, 0]
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise PlotError(f"the offsets of {path} are not positive and rising")
    return offsets, {name: table[:, k] for k, name in enumerate(names) if k > 0}


def figure(columns=1):
    """An 800 by 500 px figure with one row of axes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    return fig, np.atleast_1d(axes)


def caption(fig, script, source):
    """Small caption naming the generating script and the run that made its data."""
    fig.text(0.01, 0.01, f"Generated by doc/plots/{script} from {source}", fontsize=6.5,
             color="0.35", ha="left", va="bottom", wrap=True)


def save(fig, path):
    """Write a palette PNG of at most MAX_BYTES."""
    from PIL import Image
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    if image.size != (WIDTH_PX, HEIGHT_PX):
        raise PlotError(f"the figure is {image.size[0]} by {image.size[1]} px, not {WIDTH_PX} by {HEIGHT_PX}")
    image = image.quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    path = Path(path)
    image.save(path, format="PNG", optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    log(f"wrote {path} ({size} bytes)")
    return size
