import numpy as np

RING = "ring"
BYPASS = "bypass"


def _rising_times(times, name, least=1):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < least:
        raise ValueError(f"{name}: need {least} or more edge times, got {times.size}")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name}: edge times must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: edge times must rise")
    return times


def missing_edge(ref_rises):
    """When the first absent reference edge was due: the last edge plus the median period."""
    ref_rises = _rising_times(ref_rises, "reference", 2)
    return float(ref_rises[-1] + np.median(np.diff(ref_rises)))


def detect_cycles(ref_rises, div_rises, flag_rise):
    """Divider rising edges from the first absent reference edge up to the flag, both counted.

    The divider edge paired with the absent reference edge, within half a reference period of
    it, is the first. The last is the edge that raised the flag."""
    ref_rises = _rising_times(ref_rises, "reference", 2)
    div_rises = _rising_times(div_rises, "divider")
    half_period = np.median(np.diff(ref_rises)) / 2
    due = missing_edge(ref_rises)
    if not np.isfinite(flag_rise) or flag_rise <= due - half_period:
        raise ValueError(f"flag at {flag_rise!r} s does not follow the absent reference edge due at {due:.6g} s")
    if div_rises[-1] < flag_rise - 2 * half_period:
        raise ValueError("the divider stops more than a reference period before the flag")
    counted = div_rises[(div_rises > due - half_period) & (div_rises <= flag_rise)]
    if counted.size == 0:
        raise ValueError("no divider edge between the absent reference edge and the flag")
    return int(counted.size)


def edge_sides(edges, ring_enable, bypass_enable, level):
    """The clock that made each output edge, from the mux's enables sampled at the edge.

    An edge made while neither enable is high, as the ring side hands over, belongs to the side
    of the edge before it."""
    edges = _rising_times(edges, "output")
    ring_enable = np.asarray(ring_enable, dtype=float)
    bypass_enable = np.asarray(bypass_enable, dtype=float)
    if ring_enable.shape != edges.shape or bypass_enable.shape != edges.shape:
        raise ValueError("each output edge needs both enables")
    sides = []
    for when, ring_on, bypass_on in zip(edges, ring_enable > level, bypass_enable > level):
        if ring_on and bypass_on:
            raise ValueError(f"both mux inputs are enabled at the output edge at {when:.6g} s")
        if ring_on:
            sides.append(RING)
        elif bypass_on:
            sides.append(BYPASS)
        elif sides:
            sides.append(sides[-1])
        else:
            raise ValueError(f"no mux input is enabled at the first output edge, at {when:.6g} s")
    return sides


def pulse_ratios(edges, sides, ring_rises, bypass_period):
    """Each output pulse, high or low, over the period of the slower clock whose edges bound it.

    A ring edge's period is the ring's own period at that time, from its rising edges, so that a
    ring slowing down is judged against its longer period."""
    edges = _rising_times(edges, "output", 2)
    ring_rises = _rising_times(ring_rises, "ring", 2)
    if len(sides) != edges.size:
        raise ValueError(f"{edges.size} output edges but {len(sides)} sides")
    unknown = set(sides) - {RING, BYPASS}
    if unknown:
        raise ValueError(f"sides must be {RING!r} or {BYPASS!r}, not {sorted(unknown)}")
    if not np.isfinite(bypass_period) or bypass_period <= 0:
        raise ValueError(f"bypass period {bypass_period!r} is not a positive time")

    ring_periods = np.diff(ring_rises)
    ring_times = (ring_rises[1:] + ring_rises[:-1]) / 2
    periods = []
    for when, side in zip(edges, sides):
        if side == BYPASS:
            periods.append(bypass_period)
            continue
        if not ring_rises[0] <= when <= ring_rises[-1] + ring_periods[-1]:
            raise ValueError(f"ring edge at {when:.6g} s lies outside the ring's edges")
        periods.append(float(np.interp(when, ring_times, ring_periods)))
    periods = np.array(periods)
    return np.diff(edges) / np.maximum(periods[1:], periods[:-1])
