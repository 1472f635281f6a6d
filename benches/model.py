#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import loop as bench  # noqa: E402
from model import calibration, jitter, measure, sequence, spice  # noqa: E402
from model.loop import Loop, Ring, parameters_from  # noqa: E402

RATIOS = range(16, 26)
TAPS = (0.35, 0.50, 0.65)
CURVE_POINTS = 9
CURVE_LOW, CURVE_HIGH = 0.30, 0.70
RING_START = 20e-9
RING_WINDOW = 14e-9
RING_GUARD = 5e-9
TEMPERATURES = (-40.0, 27.0, 125.0)
RIPPLE_START = 52.5e-9
RIPPLE_EDGE = 55e-9
START_PHASES = 16
ACQUISITION_CYCLES = 800
JITTER_CORNER = "slow"
JITTER_RATIOS = (16, 25)
JITTER_SOURCES = ("ring", "bias", "filter", "pump", "detector", "divider", "total")
GENERATED_BY = ("benches/model.py, from the block benches at this corner, copied here by make corners "
                "(signoff sim signoff/clkgen.toml model --corner CORNER); generated, not edited by hand")


def corner_deck(workdir, deck, name, changes=(), extra=()):
    """Copy of a deck with some .param lines replaced; run_deck drops its own kit, cells and supply."""
    lines = []
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        for pattern, replacement in changes:
            if re.match(pattern, line):
                line = replacement
        lines.append(line)
    lines[1:1] = list(extra)
    path = workdir / f"{name}_deck.sp"
    path.write_text("\n".join(lines) + "\n")
    return bench.run_deck(workdir, str(path), name)


def ring_positions(points, bands):
    """(band, point) of each window, in the serpentine order of model_ring.sp."""
    order = []
    for count, band in enumerate(bands):
        steps = range(points) if count % 2 == 0 else reversed(range(points))
        order += [(band, point) for point in steps]
    return order


def ring_curves(workdir, vdd, name, points, low, high, bands=range(calibration.BANDS), temp=None):
    """Tuning curves of the bands, from one run in its own folder."""
    workdir = workdir / name
    workdir.mkdir(exist_ok=True)
    changes = [(r"^\.param\s+points=", f".param points={points} low={low} high={high} "
                f"first={bands[0]} bands={len(bands)} tstart={RING_START:g} twin={RING_WINDOW:g}")]
    extra = [f".temp {temp:g}"] if temp is not None else []
    text = corner_deck(workdir, "model_ring.sp", name, changes, extra)
    if temp is not None:
        used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if used != {temp}:
            raise bench.BenchError(f"{name} ran at {sorted(used)} C, not {temp:g} C")

    raw = measure.read_raw(workdir / "model_ring.raw")
    time, ring = raw["time"], raw["v(ring)"]
    positions = ring_positions(points, bands)
    stop = RING_START + len(positions) * RING_WINDOW
    if time[-1] < 0.999 * stop:
        raise bench.BenchError(f"{name} stopped at {time[-1] * 1e9:.1f} ns of {stop * 1e9:.1f} ns")
    volts = np.linspace(low, high, points) * vdd
    freq = {band: np.zeros(points) for band in bands}
    for index, (band, point) in enumerate(positions):
        start = RING_START + index * RING_WINDOW
        freq[band][point] = measure.frequency(time, ring, vdd / 2, start + RING_GUARD, start + RING_WINDOW)
    return {band: (volts, freq[band]) for band in bands}


def pump_currents(workdir):
    text = corner_deck(workdir, "model_pump.sp", "model_pump")
    leak = bench.records(text, "pump_leak", 1)
    if len(leak) != 1:
        raise bench.BenchError(f"pump bench gave {len(leak)} leakage lines")
    try:
        pump = measure.pump_pairs(bench.records(text, "pump_up", 2), bench.records(text, "pump_down", 2),
                                  range(calibration.PUMP_CODES))
    except ValueError as error:
        raise bench.BenchError(f"pump bench: {error}") from None
    return pump, leak[0][0]


def single(text, tag, fields):
    rows = bench.records(text, tag, fields)
    if not rows:
        raise bench.BenchError(f"no '{tag}' line in the log")
    return rows


def filter_values(workdir):
    text = corner_deck(workdir, "model_lf.sp", "model_lf")
    return tuple(single(text, tag, 1)[0][0] for tag in ("lf_r", "lf_c1", "lf_c2"))


def detector_pump(workdir):
    """Reset pulse, and the pump current's component at the reference frequency in lock."""
    text = corner_deck(workdir, "model_pfd.sp", "model_pfd")
    up, down = single(text, "pfd_reset", 2)[0]
    if not (0 < up < 2e-9 and 0 < down < 2e-9):
        raise bench.BenchError(f"detector pulses of {up:.3g} s and {down:.3g} s with coincident edges")

    # One period around the third edge. In lock a static phase error cancels the mean current,
    # so that charge is put back as a pulse at the reference edge.
    raw = measure.read_raw(workdir / "model_pfd.raw")
    time, current = raw["time"], raw["i(vout)"]
    period = 1 / calibration.F_REF
    inside = (time >= RIPPLE_START) & (time <= RIPPLE_START + period)
    if time[-1] < RIPPLE_START + period or inside.sum() < 100:
        raise bench.BenchError(f"detector run ends at {time[-1] * 1e9:.1f} ns, before its ripple window")
    time, current = time[inside], current[inside]
    omega = 2 * np.pi * calibration.F_REF
    harmonic = (np.trapezoid(current * np.exp(-1j * omega * time), time)
                - np.trapezoid(current, time) * np.exp(-1j * omega * RIPPLE_EDGE))
    return 0.5 * (up + down), 2 / period * abs(harmonic)


def divider_latency(workdir):
    text = corner_deck(workdir, "model_divider.sp", "model_divider")
    rows = single(text, "divider_latency", 2)
    latencies = [latency for latency, _ in rows]
    period = rows[0][1]
    # past 0.6 input periods the edge that ended the count is no longer the one before
    if not all(0 < latency < 0.6 * period for latency in latencies) or np.ptp(latencies) > 5e-12:
        raise bench.BenchError(f"divider latencies {latencies} at a {period:.3g} s input period")
    return float(np.mean(latencies))


def pwd_threshold(workdir):
    """Shortest detector pulse, up or dn, that sets pw_long, or the reason it cannot be measured."""
    deck = ROOT / "benches" / "pwd.sp"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if not deck.exists() or not re.search(r"^\.subckt\s+pwd\s", netlist, re.I | re.M):
        return None, "the pulse-width detector (cell pwd and benches/pwd.sp) is not in this build"
    # the sweep's error count would read as an ngspice error to run_deck, and sweep_ok covers it
    text = corner_deck(workdir, "pwd.sp", "model_pwd", [(r"\s*echo sweep_errors", "")])
    thresholds = [float(value) * 1e-9 for value in re.findall(r"^threshold_ns = (\S+)", text, re.M)]
    checks = re.findall(r"^(sweep_ok|flags_ok) = (\S+)", text, re.M)
    if len(thresholds) != 2 or len(checks) != 2 or any(float(value) != 1 for _, value in checks):
        raise bench.BenchError(f"the pwd deck gave thresholds {thresholds} and checks {checks}")
    return min(thresholds), None


def window_hold(calibrated, windows, target):
    """Largest temperature change from the calibrated one, up and down, over which the target stays
    between the window's ends at the calibrated band, with the ends linear between measured points."""
    temps = sorted(windows)
    held = {}
    for direction, end in (("hot", temps[-1]), ("cold", temps[0])):
        if end == calibrated:
            continue
        grid = np.arange(calibrated, end, 1.0 if end > calibrated else -1.0)
        grid = np.append(grid, end)
        low = np.interp(grid, temps, [windows[t][0] for t in temps])
        high = np.interp(grid, temps, [windows[t][1] for t in temps])
        outside = np.flatnonzero((target < low) | (target > high))
        if outside.size == 0:
            held[direction] = abs(end - calibrated)
        else:
            held[direction] = abs(grid[max(outside[0] - 1, 0)] - calibrated)
    return held


def window_ends(workdir, vdd, name, bands, temp):
    """Window ends of the bands at another temperature, or why the ring gave none there."""
    try:
        part = ring_curves(workdir, vdd, name, 2, TAPS[0], TAPS[2], bands, temp)
    except (bench.BenchError, measure.RawError, ValueError) as error:
        return None, f"the ring at {temp:g} C gave no window ends ({error})"
    return {band: list(part[band][1]) for band in part}, None


def other_temperatures(workdir, vdd, temp, bands):
    """Window ends of the given bands at each other temperature, at this corner's process and supply,
    and the reasons of the temperatures that gave none."""
    calls = []
    for other in TEMPERATURES:
        if abs(other - temp) > 0.5:
            name = f"model_ring_{other:+.0f}c".replace("+", "p").replace("-", "m")
            calls.append((window_ends, workdir, vdd, name, bands, other))
    results = spice.side_by_side(calls)
    ends = {call[-1]: part for call, (part, _) in zip(calls, results) if part is not None}
    return ends, [reason for _, reason in results if reason]


def calibrate(ring, vdd):
    """Floor-count outcome and every reachable (band, code) of each ratio that calibrates, from the
    ring's taps, and each ratio and band whose trim can end in cal_error."""
    taps = [[ring.frequency(band, tap * vdd) for band in range(calibration.BANDS)] for tap in TAPS]
    nominal, outcomes, errors = {}, {}, []
    for ratio in RATIOS:
        reachable = calibration.calibration_outcomes(*taps, ratio)
        failing = sorted({band for band, code in reachable if code is None})
        errors += [f"N = {ratio} ({ratio * calibration.F_REF / 1e6:.0f} MHz) in band {band}, "
                   f"{taps[0][band] / 1e6:.1f} to {taps[2][band] / 1e6:.1f} MHz" for band in failing]
        if not failing:
            nominal[ratio] = calibration.floor_outcome(*taps, ratio)
            outcomes[ratio] = sorted(reachable)
    return nominal, outcomes, errors


def worst_figures(cases):
    """Least bandwidth, margin and drift held, greatest bandwidth and spur, over every case."""
    figures = {"bw_min_mhz": min(case["bw"] for case in cases) / 1e6,
               "bw_max_mhz": max(case["bw"] for case in cases) / 1e6,
               "pm_min_deg": min(case["pm"] for case in cases),
               "spur_dbc": max(case["spur"] for case in cases)}
    for direction in ("hot", "cold"):
        held = [case["held"][direction] for case in cases if direction in case["held"]]
        if held:
            figures[f"drift_{direction}_c"] = min(held)
    drifts = [value for key, value in figures.items() if key.startswith("drift_")]
    if drifts:
        figures["drift_held_c"] = min(drifts)
    return figures


def lock_time(cases, ring, parameters, vdd, threshold, reset):
    """Worst acquisition and lock time from reset over every case and start phase, with the lock
    windows judged on each comparison's detector pulse as the logic judges them."""
    acquisition, lock = 0, 0
    for case in cases:
        for index in range(START_PHASES):
            loop = Loop(ring, case["band"], case["code"], parameters, case["ratio"])
            loop.vctrl = loop.vzero = TAPS[1] * vdd
            start = ((index + 0.5) / START_PHASES * 2 - 1) * parameters.t_ref
            loop.phase = start
            phases = np.concatenate([[start], loop.run(ACQUISITION_CYCLES)])
            pulses = sequence.detector_pulses(phases, parameters.t_ref, threshold, reset)
            rise = sequence.lock_rise(pulses, list(phases / parameters.t_ref), hold=True)
            if rise is None:
                raise bench.BenchError(f"N = {case['ratio']} in band {case['band']} at code {case['code']} "
                                       f"from {start * 1e9:.1f} ns did not lock and hold lock in "
                                       f"{ACQUISITION_CYCLES} cycles")
            long = [comparison for comparison, pulse in enumerate(pulses) if pulse is not None]
            acquisition = max(acquisition, long[-1] + 1 if long else 0)
            lock = max(lock, rise)
    return {"acquisition_us": acquisition * parameters.t_ref * 1e6,
            "lock_time_us": (sequence.release_cycles() + lock) * parameters.t_ref * 1e6}


def band_resolution(ring, vdd):
    """The band count's step and the closest spacing of adjacent bands at the middle tap, in percent."""
    middle = np.array([ring.frequency(band, TAPS[1] * vdd) for band in range(calibration.BANDS)])
    return {"band_count_step_pct": 100 / calibration.BAND_WINDOW,
            "closest_band_spacing_pct": 100 * float(np.min(middle[1:] / middle[:-1] - 1))}


def jitter_cases(cases):
    """(band, lock voltage, loop) of every band and code that the search and trim can reach at 640 and
    1000 MHz, taken from the cases that the loop figures judge."""
    chosen = []
    for ratio in JITTER_RATIOS:
        found = [(case["band"], case["loop"].v_lock, case["loop"]) for case in cases if case["ratio"] == ratio]
        if not found:
            raise bench.BenchError(f"N = {ratio} has no calibration outcome for the jitter estimate")
        chosen += found
    return chosen


def checked_jitter(figures):
    """The figures, once every one that the jitter row and its shares need is there and finite."""
    needed = ["jitter_ps"]
    for ratio in JITTER_RATIOS:
        name = jitter.mhz(ratio * calibration.F_REF)
        needed += [f"jitter_{source}_ps_{name}" for source in JITTER_SOURCES]
        needed += [f"band_{name}", f"code_{name}"]
    missing = [name for name in needed
               if not isinstance(figures.get(name), (int, float)) or not math.isfinite(figures[name])]
    if missing:
        raise bench.BenchError(f"no finite value for {', '.join(missing)}")
    return figures


def jitter_estimate(workdir, vdd, cases):
    """Noise and sensitivity runs at every jitter case, on the block measurements of this bench."""
    return checked_jitter(jitter.run(workdir / "jitter", vdd, jitter_cases(cases)))


def main():
    workdir, vdd = bench.environment()
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_start = resource.getrusage(resource.RUSAGE_SELF)
    missing = []

    # block benches at this corner, beside the ring's run
    # The ring stays one run, because a band's frequency depends on what the ring ran before it,
    # and split runs moved the lock voltages at slow by up to 9 mV.
    curves, (pump, leak), (r, c1, c2), (reset, ripple), latency, (threshold, reason) = spice.side_by_side([
        (ring_curves, workdir, vdd, "model_ring", CURVE_POINTS, CURVE_LOW, CURVE_HIGH),
        (pump_currents, workdir), (filter_values, workdir), (detector_pump, workdir),
        (divider_latency, workdir), (pwd_threshold, workdir)])
    if reason:
        missing.append(("lock_time_us", reason))
    elif threshold <= reset:
        raise bench.BenchError(f"pwd threshold {threshold * 1e9:.3f} ns is under the reset pulse")

    # band search and gain trim of every ratio
    ring = Ring(curves)
    nominal, outcomes, errors = calibrate(ring, vdd)
    windows = {temp: {band: [ring.frequency(band, TAPS[0] * vdd), ring.frequency(band, TAPS[2] * vdd)]
                      for band in curves}}

    # The window ends at other temperatures are left out of the parameters, because the loop does
    # not use them.
    data = {
        "generated_by": GENERATED_BY.replace("CORNER", corner),
        "corner": corner, "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": vdd, "temp": temp, "f_ref": calibration.F_REF,
        "curves": {str(band): {"vctrl_v": list(map(float, volts)), "freq_hz": list(map(float, freq))}
                   for band, (volts, freq) in curves.items()},
        "pump": {str(code): {"up_a": up, "down_a": down} for code, (up, down) in pump.items()},
        "pump_leak": leak, "r": r, "c1": c1, "c2": c2,
        "reset_pulse_s": reset, "ripple_a": ripple, "divider_latency_s": latency, "pwd_threshold_s": threshold,
        "window_ends_hz": None,
        "trims": {str(ratio): {"band": band, "delta_count": delta, "code": code}
                  for ratio, (band, delta, code) in nominal.items()},
        "outcomes": {str(ratio): [{"band": band, "code": code} for band, code in pairs]
                     for ratio, pairs in outcomes.items()},
    }
    if missing:
        data["missing"] = {name: why for name, why in missing}

    # A trim that can end in cal_error fails the bench after the corner file is written with the
    # ratios that calibrate, because the logic's lock cases at a crossing read that file.
    def write_corner_file():
        data["window_ends_hz"] = {f"{t:g}": {str(band): list(map(float, ends)) for band, ends in bands.items()}
                                  for t, bands in sorted(windows.items())}
        (workdir / f"{corner}.json").write_text(json.dumps(data, indent=1) + "\n")

    if errors:
        data["calibration_errors"] = errors
        write_corner_file()
        raise bench.BenchError("calibration fails, because the trim can end in cal_error at " + "; ".join(errors))
    parameters = parameters_from(data, f"{corner} parameters", unmeasured=("pwd_threshold_s",))

    # small-signal loop of every reachable outcome
    cases = []
    for ratio, pairs in outcomes.items():
        for band, code in pairs:
            loop = Loop(ring, band, code, parameters, ratio)
            cases.append({"ratio": ratio, "band": band, "code": code, "loop": loop, "bw": loop.bandwidth(),
                          "pm": loop.phase_margin(), "spur": loop.spur_dbc(ripple)})

    # window ends at other temperatures beside the lock time and, at slow, the jitter estimate
    # The other temperatures run only where MODEL_DRIFT is 1 (make corners), because no row of the
    # specification reads the drift held and CI leaves their runs out for time.
    used = sorted({case["band"] for case in cases})
    drift = os.environ.get("MODEL_DRIFT") == "1"
    calls = [(other_temperatures, workdir, vdd, temp, range(used[0], used[-1] + 1))] if drift else []
    if threshold is not None:
        calls.append((lock_time, cases, ring, parameters, vdd, threshold, reset))
    if corner == JITTER_CORNER:
        calls.append((jitter_estimate, workdir, vdd, cases))
    extra = spice.side_by_side(calls)
    if drift:
        (others, failed), *extra = extra
        windows.update(others)
    else:
        failed = ["the runs at other temperatures are left to make corners, which sets MODEL_DRIFT=1"]

    # A ring that stops at another temperature leaves the drift figures out, because the loop at
    # this corner does not depend on them, and a crossing still gets its corner file.
    if failed:
        missing.append(("drift_held_c", "; ".join(failed)))
        data["missing"] = {name: why for name, why in missing}

    write_corner_file()
    for case in cases:
        target = case["ratio"] * calibration.F_REF
        case["held"] = {} if failed else window_hold(temp, {t: windows[t][case["band"]] for t in windows}, target)

    figures = worst_figures(cases)
    figures.update(band_resolution(ring, vdd))
    for part in extra:
        figures.update(part)

    # ngspice runs and this script's own threads
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = (cpu.ru_utime + cpu.ru_stime - start.ru_utime - start.ru_stime
                        + own.ru_utime + own.ru_stime - own_start.ru_utime - own_start.ru_stime)
    figures.update({"r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "reset_ps": reset * 1e12,
                    "divider_latency_ps": latency * 1e12, "pump_leak_pa": leak * 1e12,
                    "ripple_na": ripple * 1e9})
    if threshold is not None:
        figures["pwd_threshold_ps"] = threshold * 1e12

    # per ratio, the floor-count outcome and how many others the count phase allows
    for ratio, (band, delta, code) in nominal.items():
        item = next(case for case in cases
                    if case["ratio"] == ratio and case["band"] == band and case["code"] == code)
        loop = item["loop"]
        figures.update({f"n{ratio}_band": band, f"n{ratio}_code": code, f"n{ratio}_delta_count": delta,
                        f"n{ratio}_outcomes": len(outcomes[ratio]), f"n{ratio}_vlock_v": loop.v_lock,
                        f"n{ratio}_kvco_mhz_per_v": loop.kvco / 1e6, f"n{ratio}_bw_mhz": item["bw"] / 1e6,
                        f"n{ratio}_pm_deg": item["pm"]})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for case in cases:
        print(f"model bench: N = {case['ratio']} band {case['band']} code {case['code']}: "
              f"{case['bw'] / 1e6:.4f} MHz, {case['pm']:.2f} deg, {case['spur']:.1f} dBc", file=sys.stderr)
    for name, why in missing:
        print(f"model bench: {name} not given, because {why}", file=sys.stderr)
    if corner == JITTER_CORNER:
        print((workdir / "jitter" / "noise_devices.txt").read_text(), end="", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, jitter.JitterError, spice.SpiceError, measure.RawError, ValueError, KeyError,
            OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
