"""gm/ID lookup on the tables written by design/gmid_sweep.py."""

import math
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"
COLUMNS = ("l", "vgs", "id", "gm_id", "id_w", "gm_gds", "vdsat", "ft", "noise")
QUANTITIES = ("id_w", "gm_gds", "vdsat", "ft", "vgs", "noise")

# These span decades across a table, so they are interpolated on a log scale
LOGARITHMIC = ("id_w", "gm_gds", "ft", "noise")

LENGTH_TOLERANCE = 1e-6

_tables = {}
_curves = {}


def device_name(device):
    name = str(device).strip()
    if name.lower().startswith("sky130_fd_pr__"):
        name = name[len("sky130_fd_pr__"):]
    return name


def load(device, tables=TABLES):
    """Table of one device as {length: {column: array sorted by vgs}}."""
    name = device_name(device)
    path = Path(tables) / f"{name}.csv"
    key = path.resolve()
    if key in _tables:
        return _tables[key]
    if not name or not path.is_file():
        raise ValueError(f"unknown device {device!r}: no table {path}")

    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or tuple(word.strip() for word in lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: header must be {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(COLUMNS):
            raise ValueError(f"{path}: data line {number} has {len(words)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}: data line {number} is not numeric: {line}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data[:, :2])) or np.any(data[:, 0] <= 0):
        raise ValueError(f"{path}: bad length or vgs column")

    table = {}
    for length in np.unique(data[:, 0]):
        block = data[data[:, 0] == length]
        block = block[np.argsort(block[:, 1])]
        if len(block) < 2 or np.any(np.diff(block[:, 1]) <= 0):
            raise ValueError(f"{path}: L={length:g} needs at least two distinct vgs points")
        table[float(length)] = {column: block[:, i] for i, column in enumerate(COLUMNS)}
    _tables[key] = table
    return table


def lengths(device, tables=TABLES):
    return sorted(load(device, tables))


def _strong_side(device, length, tables):
    """Points from the highest vgs down to the gm/ID peak, in falling vgs."""
    table = load(device, tables)
    matches = [value for value in table if abs(value - float(length)) <= LENGTH_TOLERANCE * value]
    if not matches:
        raise ValueError(f"{device_name(device)}: L={length} um not in table, have "
                         f"{', '.join(f'{value:g}' for value in sorted(table))}")
    key = (Path(tables).resolve(), device_name(device), matches[0])
    if key in _curves:
        return _curves[key]

    # Deep in weak inversion the noise can come out as nan, so the curve ends at the
    # first unusable point.
    curve = table[matches[0]]
    keep = []
    for i in range(len(curve["vgs"]) - 1, -1, -1):
        if not all(math.isfinite(curve[column][i]) for column in QUANTITIES + ("gm_id",)):
            break
        if any(curve[column][i] <= 0 for column in LOGARITHMIC + ("gm_id",)):
            break
        keep.append(i)
    if len(keep) < 2:
        raise ValueError(f"{device_name(device)} L={length}: fewer than two usable points")
    # Take the peak at its lowest vgs, so a flat top shows up as ambiguous in lookup()
    values = curve["gm_id"][keep]
    peak = len(values) - 1 - int(np.argmax(values[::-1]))
    side = {column: curve[column][keep[:peak + 1]] for column in COLUMNS}
    if len(side["vgs"]) < 2:
        raise ValueError(f"{device_name(device)} L={length}: gm/ID peaks at the top of the vgs sweep")
    _curves[key] = side
    return side


def gm_id_range(device, length, tables=TABLES):
    side = _strong_side(device, length, tables)
    return float(side["gm_id"].min()), float(side["gm_id"].max())


def lookup(device, length, gm_id, tables=TABLES):
    """Interpolated id_w (A/um), gm_gds, vdsat (V), ft (Hz), vgs (V) and noise (V^2 um^2/Hz at 1 Hz)."""
    side = _strong_side(device, length, tables)
    name = f"{device_name(device)} L={length:g}"
    curve = side["gm_id"]
    if not math.isfinite(gm_id) or not curve.min() <= gm_id <= curve.max():
        raise ValueError(f"{name}: gm/ID {gm_id} outside {curve.min():.4g} to {curve.max():.4g} 1/V")

    # gm/ID is not monotonic everywhere (pfet_01v8 has a shoulder near 17 1/V, and every
    # device is flat near its peak), so a target met at more than one vgs is refused.
    solutions = []
    for i in range(len(curve) - 1):
        low, high = sorted((curve[i], curve[i + 1]))
        if not low <= gm_id <= high:
            continue
        if high == low:
            solutions += [(i, 0.0), (i, 1.0)]
        else:
            solutions.append((i, (gm_id - curve[i]) / (curve[i + 1] - curve[i])))
    voltages = sorted({round(side["vgs"][i] + t * (side["vgs"][i + 1] - side["vgs"][i]), 9)
                       for i, t in solutions})
    if len(voltages) > 1:
        raise ValueError(f"{name}: gm/ID {gm_id} is reached at vgs "
                         f"{', '.join(f'{v:.3f}' for v in voltages)} V, pick another gm/ID")

    i, t = solutions[0]
    return _interpolate(side, i, t, QUANTITIES)


def at_density(device, length, id_w, tables=TABLES):
    """gm/ID and the lookup() quantities of a device carrying id_w (A/um)."""
    side = _strong_side(device, length, tables)
    name = f"{device_name(device)} L={length:g}"
    curve = side["id_w"]
    if not math.isfinite(id_w) or not curve.min() <= id_w <= curve.max():
        raise ValueError(f"{name}: {id_w:.4g} A/um outside {curve.min():.4g} to {curve.max():.4g} A/um "
                         f"on the strong side of the gm/ID peak")

    # id_w falls along the curve, and t is taken on its log so that lookup() returns the same point
    i = min(int(np.searchsorted(-curve, -id_w, side="right")) - 1, len(curve) - 2)
    i = max(i, 0)
    t = (math.log(id_w) - math.log(curve[i])) / (math.log(curve[i + 1]) - math.log(curve[i]))
    return _interpolate(side, i, t, QUANTITIES + ("gm_id",))


def _interpolate(side, i, t, columns):
    result = {}
    for column in columns:
        first, second = side[column][i], side[column][i + 1]
        if column in LOGARITHMIC:
            result[column] = float(math.exp(math.log(first) + t * (math.log(second) - math.log(first))))
        else:
            result[column] = float(first + t * (second - first))
    return result


def width(device, length, gm_id, current, tables=TABLES):
    """Width in um that carries current (A) at this gm/ID."""
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"current must be positive, got {current}")
    return current / lookup(device, length, gm_id, tables)["id_w"]
