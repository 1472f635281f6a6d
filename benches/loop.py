#!/usr/bin/env python3
"""Closed transistor loop at N = 25 from the codes that the calibration rules give at this corner."""

import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, measure, spice  # noqa: E402
from model.loop import Loop, Parameters, Ring  # noqa: E402

RATIO = 25
TARGET_HZ = RATIO * calibration.F_REF
TAPS = (0.35, 0.425, 0.50, 0.575, 0.65)
MIDDLE = 2
LOCK_BOUND = 150e-12
LAST_CYCLES = 20
START_ERROR = 1e-9
START_TOLERANCE = 20e-12
T_RESET = 150e-9
T_DETECTOR = 149e-9
# Every run starts from its operating point with the bias and floor filter settled and the ring's
# last stage at mid-supply. At tt the ring then runs 790 ppm below its frequency at 1 us after 60 ns,
# which moves a band count by under 0.03 of an edge, and 340 ppm below after 150 ns. The taps give
# the preset and the model's curve, so they wait the 150 ns that the closed loop waits before
# release. The trim ends of the other bands that the search can return only list the outcomes, so
# they start at 60 ns as well.
RING_SETTLE = 60e-9
TAP_SETTLE = 150e-9
RING_STEP = 20e-9
RING_GUARD = 4e-9
BAND_RUNS = 3
T_STOP = 1.8e-6
# The frequency step runs through the pull-in, which the model puts at 7 to 13 cycles at the
# sign-off corners, and on into the decay, to about 24 reference edges.
FREQ_STEP_STOP = 0.8e-6
FREQ_STEP_START = 100e-12
FREQ_STEP_CORNERS = ("tt",)
GAIN_RANGE = (0.5, 2.0)
GAIN_GRID = 25
FILTER_WINDOW = 100e-9
FILTER_MOVE = 1e-3
LEAVES = ("bias", "pfd", "cp", "lf", "vset", "vco", "presc45", "scount", "pcount", "tspc_dff", "tg_latch", "outbuf", "pwd")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    absent = [cell for cell in LEAVES if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.I | re.M)]
    if absent:
        raise BenchError(f"{os.environ['SIGNOFF_NETLIST']} lacks the cells {', '.join(absent)}")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def deck_body(deck, params=None, sources=None):
    """The deck without its own models, cells and vdd, with parameters and sources replaced."""
    params = dict(params or {})
    sources = {name.lower(): line for name, line in (sources or {}).items()}
    lines = (ROOT / "benches" / deck).read_text().split("\n")[1:]
    body = []
    for line in lines:
        if spice.own_line(line):
            continue
        words = line.split()
        keyword = words[0].lower() if words else ""
        names = re.findall(r"(\w+)\s*=", line) if keyword == ".param" else []
        if set(names) & set(params):
            pairs = [word.split("=", 1) for word in words[1:]]
            if any(len(pair) != 2 for pair in pairs):
                raise BenchError(f"{deck}: unparsed parameter line {line!r}")
            body.append(".param " + " ".join(f"{name}={params.pop(name, value)}" for name, value in pairs))
            continue
        if keyword in sources:
            body.append(sources.pop(keyword))
            continue
        body.append(line)
    if params or sources:
        raise BenchError(f"{deck} has no line for {', '.join([*params, *sources])}")
    return "\n".join(body)


def logic_compile_line(top, vvp):
    """A co-simulated deck's iverilog line, with absolute paths for a run outside the project's root."""
    sources = " ".join(str(path) for path in [ROOT / "tb" / f"{top}.sv", *sorted((ROOT / "rtl").glob("*.sv"))])
    return f"shell iverilog -g2012 -s {top} -o {vvp} {sources}"


def run_deck(workdir, deck, name, params=None, sources=None):
    """Header, cell netlists and the deck's body in one run; returns the log."""
    lines = [f"* {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             deck_body(deck, params, sources)]
    try:
        return spice.run(workdir, name, "\n".join(lines))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def records(text, tag, fields):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != fields + 1:
                raise BenchError(f"unparsed line: {line!r}")
            rows.append([float(value) for value in parts[1:]])
    return rows


def ring_run(workdir, vdd, name, steps, settle):
    """Frequency at each (band, tap) of one run in its own folder, a window each after the settle."""
    workdir = workdir / name
    windows = [settle + index * RING_STEP for index in range(len(steps) + 1)]
    sources = {}
    for position in (3, 2, 1, 0):
        levels = [calibration.band_bits(each)[3 - position] * vdd for each, _ in steps]
        sources[f"vb{position}"] = f"vb{position} band[{position}] 0 pwl({steps_pwl(windows, levels)})"
    levels = [TAPS[tap] * vdd for _, tap in steps]
    sources["vctrl"] = f"vctrl vctrl 0 pwl({steps_pwl(windows, levels)})"
    run_deck(workdir, "loop_ring.sp", name, {"tstop": f"{windows[-1]:.6g}"}, sources)

    raw = measure.read_raw(workdir / "ring.raw")
    time = raw["time"]
    if time[-1] < 0.999 * windows[-1]:
        raise BenchError(f"{name} stopped at {time[-1] * 1e9:.1f} ns of {windows[-1] * 1e9:.1f} ns")
    points = {}
    for (each, tap), start, stop in zip(steps, windows, windows[1:]):
        frequency = measure.frequency(time, raw["v(xtop.ring)"], vdd / 2, start + RING_GUARD, stop)
        points[(each, tap)] = (TAPS[tap] * vdd, frequency)
    return points


def ring_frequencies(workdir, vdd, runs, also=()):
    """Frequency at each (band, tap) of the given runs, (name, steps, settle) each, side by side.

    Calls in also run beside them, and their results follow the frequencies."""
    calls = [(ring_run, workdir, vdd, name, steps, settle) for name, steps, settle in runs]
    results = spice.side_by_side([*calls, *also])
    points = {}
    for part in results[:len(runs)]:
        points.update(part)
    return points, results[len(runs):]


def band_runs():
    steps = [(each, MIDDLE) for each in range(calibration.BANDS)]
    bounds = [len(steps) * index // BAND_RUNS for index in range(BAND_RUNS + 1)]
    return [(f"ring_bands_{index}", steps[first:last], RING_SETTLE)
            for index, (first, last) in enumerate(zip(bounds, bounds[1:]))]


def tap_runs(band, others):
    """Every tap of the band, and the two trim taps of each other band that the search can return."""
    runs = [("ring_taps", [(band, tap) for tap in range(len(TAPS))], TAP_SETTLE)]
    runs += [(f"ring_ends_{each}", [(each, 0), (each, len(TAPS) - 1)], RING_SETTLE) for each in sorted(others)]
    return runs


def steps_pwl(windows, levels):
    """Piecewise-linear steps: each level from its window's start, with 100 ps edges."""
    pairs = [(0.0, levels[0])]
    for start, level, previous in zip(windows[1:-1], levels[1:], levels):
        pairs += [(start - 100e-12, previous), (start, level)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs)


def pump_and_filter(workdir):
    text = run_deck(workdir, "loop_pump.sp", "pump")
    try:
        pump = measure.pump_pairs(records(text, "pump_up", 2), records(text, "pump_down", 2),
                                  range(calibration.PUMP_CODES))
    except ValueError as error:
        raise BenchError(f"pump bench: {error}") from None
    filter_values = {}
    for name in ("r", "c1", "c2"):
        values = records(text, f"filter_{name}", 1)
        if len(values) != 1 or not values[0][0] > 0:
            raise BenchError(f"pump bench gave filter {name} as {values}")
        filter_values[name] = values[0][0]
    return pump, filter_values


def pulse_widths(time, signal, level, edges, half_period, name):
    """Width of the one pulse that must rise within half a reference period of each edge."""
    rises = measure.crossings(time, signal, level, "rise")
    falls = measure.crossings(time, signal, level, "fall")
    widths = []
    for edge in edges:
        starts = rises[(rises > edge - half_period) & (rises <= edge + half_period)]
        if starts.size != 1:
            raise BenchError(f"{name} rose {starts.size} times about the reference edge at {edge * 1e9:.2f} ns")
        ends = falls[falls > starts[0]]
        if ends.size == 0:
            raise BenchError(f"{name} rose at {starts[0] * 1e9:.2f} ns and never fell")
        widths.append(ends[0] - starts[0])
    return np.array(widths)


def loop_params(band, code, vpreset, tstop, start_error):
    values = {"trst": T_RESET, "tpfd": T_DETECTOR, "tstop": tstop, "vpreset": vpreset,
              "start_error": start_error}
    for name, bits in (("b", calibration.band_bits(band)), ("c", calibration.band_bits(code))):
        for position, bit in zip((3, 2, 1, 0), bits):
            values[f"{name}{position}"] = bit
    return {name: f"{value:.9g}" for name, value in values.items()}


def closed_loop(workdir, vdd, name, band, code, vpreset, tstop, start_error):
    """One closed-loop run in workdir: its log, waveforms, reference edges and phase errors."""
    # the run stops at the divider's first edge after release and places the reference then
    text = run_deck(workdir, "loop.sp", name, loop_params(band, code, vpreset, tstop, start_error))
    first = records(text, "divider_first_edge", 1)
    if len(first) != 1 or not first[0][0] > T_RESET:
        raise BenchError(f"{name}: the divider's first edge after release was read as {first}")
    raw = measure.read_raw(workdir / "loop.raw")
    time = raw["time"]
    if time[-1] < 0.999 * tstop:
        raise BenchError(f"{name} stopped at {time[-1] * 1e6:.3f} us of {tstop * 1e6:.3f} us")
    ref_edges = measure.crossings(time, raw["v(ref_clk)"], vdd / 2, "rise")
    div_edges = measure.crossings(time, raw["v(div_clk)"], vdd / 2, "rise")
    half_period = 0.5 / calibration.F_REF
    ref_edges = ref_edges[(ref_edges > T_DETECTOR) & (ref_edges < time[-1] - half_period)]
    div_edges = div_edges[div_edges > T_RESET]
    paired, errors = measure.paired_errors(ref_edges, div_edges)
    if len(paired) != len(ref_edges) or len(paired) < LAST_CYCLES + 1:
        raise BenchError(f"{name}: {len(ref_edges) - len(paired)} of {len(ref_edges)} reference edges "
                         "found no divider edge")
    if abs(errors[0] + start_error) > START_TOLERANCE:
        raise BenchError(f"{name}: starting phase error {errors[0] * 1e12:.0f} ps is not the "
                         f"{-start_error * 1e12:.0f} ps set")
    return text, raw, paired, errors


def spice_cpu(text, name):
    found = re.findall(r"^ngspice cpu_s = (\S+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: the log gives no CPU time of its own")
    return float(found[0])


def model_response(state, cycles, gain=1.0):
    """Phase error of the sampled model at each reference edge, from the transistor run's start.

    gain scales the loop gain through the pump currents."""
    band, code = state["band"], state["code"]
    curves = {band: (np.array(state["curve_v"]), np.array(state["curve_hz"]))}
    pump = tuple(gain * current for current in state["pump"])

    # The pump bench drives the switches statically, so no reset pulse is measured; at the trimmed
    # code up and down differ by well under 1%, so the pulse's net charge is left out.
    parameters = Parameters(vdd=state["vdd"], temp=state["temp"], f_ref=calibration.F_REF,
                            curves=curves, pump={code: pump},
                            r=state["r"], c1=state["c1"], c2=state["c2"], reset_pulse_s=0.0,
                            divider_latency_s=0.0, pwd_threshold_s=0.0)
    loop = Loop(Ring(curves), band, code, parameters, RATIO)
    loop.vctrl = state["vpreset"]
    loop.vzero = state["vpreset"]
    loop.phase = state["start_error_s"]
    return np.concatenate(([loop.phase], loop.run(cycles - 1)))


def write_trace(path, state, times, errors):
    with open(path, "w") as out:
        out.write("time_s,phase_error_s\n")
        out.write(f"# state {json.dumps(state)}\n")
        for when, error in zip(times, errors):
            out.write(f"{when:.9e},{error:.6e}\n")


def read_trace(path):
    """State and phase errors from a trace that write_trace made."""
    lines = Path(path).read_text().splitlines()
    states = [line.split("# state ", 1)[1] for line in lines if line.startswith("# state ")]
    rows = [line for line in lines if line and not line.startswith("#")]
    if len(states) != 1 or not rows or rows[0] != "time_s,phase_error_s":
        raise BenchError(f"{path}: not a loop trace (one state line, then a time_s,phase_error_s table)")
    try:
        state = json.loads(states[0])
        table = np.array([[float(value) for value in row.split(",")] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: garbled ({error})") from None
    missing = {"vdd", "temp", "band", "code", "vpreset", "curve_v", "curve_hz", "pump", "r", "c1", "c2",
               "start_error_s"} - set(state)
    if missing:
        raise BenchError(f"{path}: state lacks {', '.join(sorted(missing))}")
    if table.ndim != 2 or table.shape[0] < LAST_CYCLES + 1 or table.shape[1] != 2:
        raise BenchError(f"{path}: needs {LAST_CYCLES + 1} or more rows of two values")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: times must rise and every value must be finite")
    return state, table[:, 0], table[:, 1]


def largest_gap(state, errors):
    """Largest difference between the model's and the trace's phase error at any reference edge."""
    errors = np.asarray(errors, dtype=float)
    return float(np.max(np.abs(model_response(state, errors.size) - errors)))


def model_error_pct(state, errors):
    # as a share of the starting error
    return largest_gap(state, errors) / abs(errors[0]) * 100


def fit_gain(state, errors):
    """Factor on the model's loop gain that best fits the trace, least squares over its edges."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < LAST_CYCLES + 1 or not np.all(np.isfinite(errors)):
        raise BenchError(f"a gain fit needs {LAST_CYCLES + 1} or more finite phase errors")

    def cost(gain):
        return float(np.sum((model_response(state, errors.size, gain) - errors) ** 2))

    # A coarse grid first, because the cost of a badly matched trace need not have one minimum.
    # The search then stays between the best point's neighbours.
    grid = np.geomspace(*GAIN_RANGE, GAIN_GRID)
    costs = [cost(gain) for gain in grid]
    best = int(np.argmin(costs))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
    found = optimize.minimize_scalar(cost, bounds=bounds, method="bounded", options={"xatol": 1e-5})
    if not found.success or found.fun > costs[best]:
        return float(grid[best])
    return float(found.x)


def pull_in_time(times, errors):
    """Time from the first edge until the divider's period first equals the reference period,
    where the phase error turns, or None when it never turns."""
    times = np.asarray(times, dtype=float)
    steps = np.diff(np.asarray(errors, dtype=float))
    if steps.size < 2 or steps[0] == 0:
        return None
    turned = np.flatnonzero(np.sign(steps) != np.sign(steps[0]))
    if turned.size == 0:
        return None
    index = turned[0]
    middles = 0.5 * (times[1:] + times[:-1])
    share = steps[index - 1] / (steps[index - 1] - steps[index])
    return float(middles[index - 1] + share * (middles[index] - middles[index - 1]) - times[0])


def freq_step_figures(state, times, errors):
    """Gap, gain factor and pull-in of a frequency step, the gap as a share of the phase excursion."""
    errors = np.asarray(errors, dtype=float)
    excursion = float(np.max(np.abs(errors)))
    if not excursion > 0:
        raise BenchError("the frequency step's phase error never moved")
    modelled = model_response(state, errors.size)
    figures = {"freq_step_excursion_ps": excursion * 1e12,
               "freq_step_model_error_pct": float(np.max(np.abs(modelled - errors))) / excursion * 100,
               "freq_step_gain_factor": fit_gain(state, errors)}
    for name, trace in (("freq_step_pull_in_us", errors), ("freq_step_model_pull_in_us", modelled)):
        when = pull_in_time(times, trace)
        if when is None:
            raise BenchError(f"{name}: the phase error never turned within the run")
        figures[name] = when * 1e6
    return figures


def main():
    workdir, vdd = environment()
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]

    # ring, pump and filter at this corner
    middle, [(pump, filter_values)] = ring_frequencies(workdir, vdd, band_runs(),
                                                       also=[(pump_and_filter, workdir)])
    middle_hz = [middle[(each, MIDDLE)][1] for each in range(calibration.BANDS)]

    # band search and gain trim
    # The logic's counts can fall one edge either way with the phase of its window. The loop runs
    # the outcome of counts rounded down, and the others are only listed.
    band = calibration.band_search(
        lambda each, trial: math.floor(calibration.band_count(middle_hz[each], RATIO)))
    others = calibration.search_outcomes(middle_hz, RATIO) - {band}
    curve, _ = ring_frequencies(workdir, vdd, tap_runs(band, others))
    points = [curve[(band, tap)] for tap in range(len(TAPS))]
    low, high = points[0][1], points[-1][1]
    delta_count = calibration.trim_difference(low, high)
    code = calibration.pump_code(delta_count, RATIO)
    outcomes = {(each, reached)
                for each in {band, *others}
                for reached in calibration.trim_outcomes(curve[(each, 0)][1], curve[(each, len(TAPS) - 1)][1], RATIO)}
    if (band, code) not in outcomes:
        raise BenchError(f"band {band} and code {code} are not among the outcomes {sorted(outcomes, key=str)}")

    # The preset is read from the model's own curve through the taps. A quadratic fit missed
    # 1000 MHz by 3 MHz at tt, where band 14 locks near the 0.35 tap, and the loop then had to
    # charge C1 with a tail through the filter zero.
    if not low < TARGET_HZ < high:
        raise BenchError(f"band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz, "
                         f"not {TARGET_HZ / 1e6:.0f} MHz")
    vpreset = Ring({band: ([v for v, _ in points], [f for _, f in points])}).voltage(band, TARGET_HZ)

    # phase step from the 1000 MHz preset, beside a frequency step from the middle tap
    # The frequency step starts 100 ps from phase, so its response comes almost wholly from the
    # band's frequency error at the tap.
    # The step runs at FREQ_STEP_CORNERS only: it gates no row, and at three corners it cost 605
    # to 703 CPU-seconds a corner in the sign-off run at commit 3ae777e. Its traces at all three
    # corners from that run stay in tests/cases for the model's comparison.
    middle_v = TAPS[MIDDLE] * vdd
    runs = [(closed_loop, workdir, vdd, "loop", band, code, vpreset, T_STOP, START_ERROR)]
    step = corner in FREQ_STEP_CORNERS
    if step:
        runs.append((closed_loop, workdir / "freq_step", vdd, "freq_step", band, code, middle_v,
                     FREQ_STEP_STOP, FREQ_STEP_START))
    results = spice.side_by_side(runs)
    _, raw, paired, errors = results[0]
    time = raw["time"]
    half_period = 0.5 / calibration.F_REF
    settled = measure.settling_time(paired, errors, LOCK_BOUND)
    power = measure.average_power(time, raw["i(vdd)"], vdd, paired[-LAST_CYCLES - 1], paired[-1])

    # detector pulses and preset hold
    lock_edges = paired[-LAST_CYCLES:]
    up_widths = pulse_widths(time, raw["v(xtop.up)"], vdd / 2, lock_edges, half_period, "up")
    dn_widths = pulse_widths(time, raw["v(xtop.dn)"], vdd / 2, lock_edges, half_period, "dn")
    vctrl = raw["v(vctrl)"]
    droop = vctrl[0] - np.interp(T_DETECTOR, time, vctrl)

    # floor filter settled from the start
    line = raw["v(xtop.xvco.ibf)"]
    early = time <= FILTER_WINDOW
    filter_move = float(np.max(np.abs(line[early] - line[0])))
    if not filter_move <= FILTER_MOVE:
        raise BenchError(f"the floor filter moved {filter_move * 1e3:.3f} mV in the first "
                         f"{FILTER_WINDOW * 1e9:.0f} ns, more than {FILTER_MOVE * 1e3:.0f} mV")

    # recorded for the model comparison and its tests
    state = {"vdd": vdd, "temp": temp, "band": band, "code": code, "vpreset": vpreset,
             "curve_v": [v for v, _ in points], "curve_hz": [f for _, f in points],
             "pump": list(pump[code]), **filter_values, "start_error_s": float(errors[0])}
    write_trace(workdir / "loop_trace.csv", state, paired, errors)
    if step:
        step_text, _, step_times, step_errors = results[1]
        step_state = dict(state, vpreset=middle_v, start_error_s=float(step_errors[0]))
        write_trace(workdir / "freq_step_trace.csv", step_state, step_times, step_errors)

    figures = {
        "phase_error_ps": measure.largest_recent(errors, LAST_CYCLES) * 1e12,
        "power_mw": power * 1e3,
        "start_error_ps": errors[0] * 1e12,
        "band": band,
        "pump_code": code,
        "delta_count": delta_count,
        "vpreset_v": vpreset,
        "iu_ua": pump[0][0] * 1e6,
        "icp_ua": pump[code][0] * 1e6,
        "kvco_mhz_per_v": (high - low) / ((TAPS[-1] - TAPS[0]) * vdd) / 1e6,
        "outcomes": len(outcomes),
        "up_width_ps": np.mean(up_widths) * 1e12,
        "up_width_max_ps": np.max(up_widths) * 1e12,
        "dn_width_ps": np.mean(dn_widths) * 1e12,
        "dn_width_max_ps": np.max(dn_widths) * 1e12,
        "vctrl_droop_mv": droop * 1e3,
        "filter_move_mv": filter_move * 1e3,
        "r_kohm": filter_values["r"] / 1e3,
        "c1_pf": filter_values["c1"] * 1e12,
        "c2_pf": filter_values["c2"] * 1e12,
    }
    if step:
        figures["freq_step_error_mhz"] = (curve[(band, MIDDLE)][1] - TARGET_HZ) / 1e6
        figures["freq_step_cpu_s"] = spice_cpu(step_text, "freq_step")
    if settled is not None:
        figures["settle_us"] = (settled - paired[0]) * 1e6
    else:
        print("loop bench: the phase error never stayed within 150 ps", file=sys.stderr)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(each.ru_utime + each.ru_stime for each in usage)
    listed = " ".join(f"({each}, {'cal_error' if value is None else value})"
                      for each, value in sorted(outcomes, key=lambda pair: (pair[0], pair[1] is None, pair[1] or 0)))
    print(f"calibration outcomes (band, pump code): {listed}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    print(f"model_error_pct = {model_error_pct(state, errors):.6g}")
    print(f"gain_factor = {fit_gain(state, errors):.6g}")
    if step:
        for name, value in freq_step_figures(step_state, step_times, step_errors).items():
            print(f"{name} = {value:.6g}")
    else:
        print(f"loop bench: no frequency step at {corner}, which runs at {', '.join(FREQ_STEP_CORNERS)} only")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.RawError, ValueError, OSError, ImportError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
