import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


class Raw:
    def __init__(self, title, plotname, names, vectors):
        self.title = title
        self.plotname = plotname
        self.names = names
        self.vectors = vectors

    def __getitem__(self, name):
        key = name.lower()
        candidates = [key, f"v({key})"]
        if key.endswith("#branch"):
            candidates.append(f"i({key.removesuffix('#branch')})")
        for candidate in candidates:
            if candidate in self.vectors:
                return self.vectors[candidate]
        raise RawError(f"no vector '{name}' in the raw file, which holds {', '.join(self.names)}")

    def __contains__(self, name):
        try:
            self[name]
        except RawError:
            return False
        return True


# raw file reader

_DATA_MARK = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.MULTILINE)


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file not found") from None
    except OSError as err:
        raise RawError(f"{path}: raw file cannot be read ({err.strerror})") from None
    if not data:
        raise RawError(f"{path}: raw file is empty")

    if not data.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file, as it does not begin with a Title line")
    mark = _DATA_MARK.search(data)
    if mark is None:
        raise RawError(f"{path}: header ends before its Binary or Values line (truncated or garbled)")
    title, plotname, flags, names, count = _parse_header(path, data[:mark.start()].decode("latin-1"))
    if "complex" in flags:
        raise RawError(f"{path}: complex data (flags '{flags}') cannot be read, only real")

    body = data[mark.end():]
    if mark.group(1) == b"Binary":
        table = _binary_table(path, body, len(names), count)
    else:
        table = _ascii_table(path, body, len(names), count)

    for column, name in enumerate(names):
        bad = np.flatnonzero(~np.isfinite(table[:, column]))
        if bad.size:
            raise RawError(f"{path}: vector {name} is not finite at point {bad[0]} of {count}")
    return Raw(title, plotname, names, {name: table[:, column].copy() for column, name in enumerate(names)})


def _parse_header(path, text):
    lines = text.replace("\r", "").split("\n")
    fields = {}
    while lines and not lines[0].startswith("Variables:"):
        key, colon, value = lines.pop(0).partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()
    if not lines:
        raise RawError(f"{path}: header has no Variables line")

    try:
        width = int(fields["no. variables"])
        count = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks a valid 'No. Variables' or 'No. Points' line") from None
    if width < 1 or count < 1:
        raise RawError(f"{path}: header declares {width} variables and {count} points")

    names = []
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if len(words) < 3 or words[0] != str(len(names)):
            raise RawError(f"{path}: garbled variable line '{line.strip()}' in the header")
        names.append(words[1].lower())
    if len(names) != width:
        raise RawError(f"{path}: header lists {len(names)} variables but declares {width}")
    return fields.get("title", ""), fields.get("plotname", ""), fields.get("flags", "real").lower(), names, count


def _check_length(path, complete, count, partial):
    if partial:
        raise RawError(f"{path}: raw file ends partway through point {complete + 1} of {count} (truncated)")
    if complete < count:
        raise RawError(f"{path}: raw file holds {complete} of the {count} points its header declares (truncated)")


def _binary_table(path, body, width, count):
    record = 8 * width
    size = record * count
    if len(body) < size:
        _check_length(path, len(body) // record, count, len(body) % record != 0)

    # a file written by several write commands continues with the next plot
    rest = body[size:]
    if rest.strip() and not rest.startswith(b"Title:"):
        raise RawError(f"{path}: {len(rest)} bytes follow the last declared point")
    return np.frombuffer(body[:size], dtype="<f8").reshape(count, width)


def _ascii_table(path, body, width, count):
    text = body.decode("latin-1").split("\nTitle:")[0]
    tokens = text.split()
    record = width + 1
    complete = len(tokens) // record

    # a cut inside the last number still parses, so the missing line end marks it
    partial = len(tokens) % record != 0
    if tokens and not partial and not text[-1:].isspace():
        complete -= 1
        partial = True
    _check_length(path, complete, count, partial)
    if len(tokens) > record * count:
        raise RawError(f"{path}: values follow the last declared point")

    try:
        table = np.array(tokens[:record * count], dtype=float).reshape(count, record)
    except ValueError as err:
        raise RawError(f"{path}: value table holds text that is not a number ({err})") from None
    if not np.array_equal(table[:, 0], np.arange(count)):
        raise RawError(f"{path}: point indices in the value table are out of sequence")
    return table[:, 1:]


# edges

def _edges(t, v, level):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("time and signal must be 1-d arrays of the same length, with at least 2 points")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")

    # a sample exactly at the level counts as below, so rises and falls always alternate
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, above[index + 1]


def _window(times, t0, t1):
    keep = np.ones(times.shape, dtype=bool)
    if t0 is not None:
        keep &= times >= t0
    if t1 is not None:
        keep &= times <= t1
    return keep


def crossings(t, v, level, edge="rise"):
    times, rising = _edges(t, v, level)
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    if edge == "both":
        return times
    raise ValueError(f"edge must be 'rise', 'fall' or 'both', not '{edge}'")


def frequency(t, v, level, t0=None, t1=None):
    rises = crossings(t, v, level, "rise")
    rises = rises[_window(rises, t0, t1)]
    if rises.size < 2:
        raise ValueError(f"fewer than two rising crossings of {level} in the window, so no whole cycle")
    return (rises.size - 1) / (rises[-1] - rises[0])


# phase error

def paired_errors(ref_edges, div_edges):
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2:
        raise ValueError("at least two reference edges are needed to know the reference period")
    if div_edges.size == 0:
        return np.array([]), np.array([])

    half_period = np.median(np.diff(ref_edges)) / 2
    after = np.minimum(np.searchsorted(div_edges, ref_edges), div_edges.size - 1)
    before = np.maximum(after - 1, 0)
    earlier = div_edges[before] - ref_edges
    later = div_edges[after] - ref_edges
    errors = np.where(np.abs(earlier) <= np.abs(later), earlier, later)
    keep = np.abs(errors) < half_period
    return ref_edges[keep], errors[keep]


# summaries

def settling_time(times, errors, bound):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise ValueError("times and errors must be non-empty and of the same length")

    # written as not-inside so that a nan error counts as unsettled
    outside = np.flatnonzero(~(np.abs(errors) <= bound))
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        return None
    return float(times[outside[-1] + 1])


def largest_recent(errors, count):
    errors = np.asarray(errors, dtype=float).ravel()
    if count < 1 or errors.size < count:
        raise ValueError(f"asked for the last {count} values but {errors.size} exist")
    return float(np.max(np.abs(errors[-count:])))


# pump currents

def pump_pairs(up_rows, down_rows, codes):
    """(up, down) current of each code from a pump deck's (code, current) rows."""
    codes = list(codes)
    up_codes = sorted(int(code) for code, _ in up_rows)
    down_codes = sorted(int(code) for code, _ in down_rows)
    if up_codes != codes or down_codes != codes:
        raise ValueError(f"pump currents at up codes {up_codes} and down codes {down_codes}, "
                         f"not once at each code {codes[0]} to {codes[-1]}")
    up = {int(code): current for code, current in up_rows}
    down = {int(code): current for code, current in down_rows}

    # the decks print the current into vctrl while up is on and out of it while dn is on, so a
    # swapped switch or pump polarity reads as a current that is not positive
    for code in codes:
        if not up[code] > 0:
            raise ValueError(f"pump code {code}: the up current {up[code]:.4g} A is not sourced into vctrl")
        if not down[code] > 0:
            raise ValueError(f"pump code {code}: the down current {down[code]:.4g} A is not sunk from vctrl")
    return {code: (up[code], down[code]) for code in codes}


# power

def average_power(t, i_supply, vdd, t0, t1):
    t = np.asarray(t, dtype=float)
    i_supply = np.asarray(i_supply, dtype=float)
    if t.shape != i_supply.shape or t.size < 2:
        raise ValueError("time and current must be of the same length, with at least 2 points")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0} to {t1} s is empty or outside the data ({t[0]} to {t[-1]} s)")

    # ngspice gives the current into the source's positive node, negative while it delivers power
    power = -np.broadcast_to(np.asarray(vdd, dtype=float), t.shape) * i_supply
    inside = (t > t0) & (t < t1)
    x = np.concatenate(([t0], t[inside], [t1]))
    y = np.interp(x, t, power)
    energy = np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)
    return float(energy / (t1 - t0))
