#!/usr/bin/env python3
"""Closed transistor loop at N = 25 from the codes that the calibration rules give at this corner."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, measure  # noqa: E402

RATIO = 25
TARGET_HZ = RATIO * calibration.F_REF
TAPS = (0.35, 0.50, 0.65)
LOCK_BOUND = 150e-12
LAST_CYCLES = 20
START_ERROR = 2e-9
T_RESET = 150e-9
T_DETECTOR = 151e-9
RING_SETTLE = 150e-9
RING_STEP = 30e-9
RING_GUARD = 8e-9
T_STOP = 2.5e-6
LEAVES = ("bias", "pfd", "cp", "lf", "vset", "vco", "presc45", "scount", "pcount", "outbuf", "pwd")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    absent = [cell for cell in LEAVES if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.I | re.M)]
    if absent:
        raise BenchError(f"{os.environ['SIGNOFF_NETLIST']} lacks the cells {', '.join(absent)}")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def run_deck(workdir, deck, name, params=None):
    """Header, cell netlists and the deck's body in one run; returns the log."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)[1]
    lines = [f"* {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             body]
    (workdir / f"{name}.sp").write_text("\n".join(lines))
    for file_name, text in (params or {}).items():
        (workdir / file_name).write_text(text)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines()
             if re.search(r"error|aborted|singular|timestep too small", line, re.I)]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice {name} failed (exit {result.returncode}): "
                         f"{'; '.join(fatal[:3]) or 'see ' + str(log)}")
    return text


def records(text, tag, fields):
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != fields + 1:
                raise BenchError(f"unparsed line: {line!r}")
            rows.append([float(value) for value in parts[1:]])
    return rows


def ring_frequencies(workdir, vdd, band=-1):
    """Every band at the middle tap (band -1), or one band at the three taps, after the ring settles."""
    if band < 0:
        steps = [(each, 1) for each in range(calibration.BANDS)]
    else:
        steps = [(band, tap) for tap in range(len(TAPS))]
    name = "ring_bands" if band < 0 else "ring_taps"
    windows = [RING_SETTLE + index * RING_STEP for index in range(len(steps) + 1)]
    sources = [f".param tstop={windows[-1]:.6g}"]
    for position in (3, 2, 1, 0):
        levels = [calibration.band_bits(each)[3 - position] * vdd for each, _ in steps]
        sources.append(f"vb{position} band[{position}] 0 pwl({steps_pwl(windows, levels)})")
    sources.append(f"vctrl vctrl 0 pwl({steps_pwl(windows, [TAPS[tap] * vdd for _, tap in steps])})")
    run_deck(workdir, "loop_ring.sp", name, {"ring_sources.spice": "\n".join(sources) + "\n"})

    raw = measure.read_raw(workdir / "ring.raw")
    time = raw["time"]
    if time[-1] < 0.999 * windows[-1]:
        raise BenchError(f"{name} stopped at {time[-1] * 1e9:.1f} ns of {windows[-1] * 1e9:.1f} ns")
    points = {}
    for (each, tap), start, stop in zip(steps, windows, windows[1:]):
        frequency = measure.frequency(time, raw["v(xtop.ring)"], vdd / 2, start + RING_GUARD, stop)
        points[(each, tap)] = (TAPS[tap] * vdd, frequency)
    return points


def steps_pwl(windows, levels):
    """Piecewise-linear steps: each level from its window's start, with 100 ps edges."""
    pairs = [(0.0, levels[0])]
    for start, level, previous in zip(windows[1:-1], levels[1:], levels):
        pairs += [(start - 100e-12, previous), (start, level)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs)


def pump_currents(workdir):
    text = run_deck(workdir, "loop_pump.sp", "pump")
    up = {int(code): current for code, current in records(text, "pump_up", 2)}
    down = {int(code): current for code, current in records(text, "pump_down", 2)}
    if set(up) != {0, 7, 15} or set(down) != set(up):
        raise BenchError(f"pump bench gave up currents at {sorted(up)} and down at {sorted(down)}")
    return {code: (up[code], down[code]) for code in up}


def loop_params(band, code, vpreset, f_preset):
    # the first divider edge comes 1.5 ns to 1.5 prescaler cycles after release, by the prescaler's
    # phase at that moment, so the reference is placed after the latest of them
    first_divider_edge = T_RESET + 1.5e-9 + 1.5 * calibration.PRESCALE / f_preset
    values = {"tref0": first_divider_edge + START_ERROR, "trst": T_RESET, "tpfd": T_DETECTOR,
              "tstop": T_STOP, "vpreset": vpreset}
    for name, bits in (("b", calibration.band_bits(band)), ("c", calibration.band_bits(code))):
        for position, bit in zip((3, 2, 1, 0), bits):
            values[f"{name}{position}"] = bit
    return "".join(f".param {name}={value:.6g}\n" for name, value in values.items())


def main():
    workdir, vdd = environment()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ring and pump at this corner
    middle = ring_frequencies(workdir, vdd)
    pump = pump_currents(workdir)
    unit_current = pump[0][0]

    # band search and gain trim
    band = calibration.nearest_band([middle[(each, 1)][1] for each in range(calibration.BANDS)],
                                    TARGET_HZ)
    curve = ring_frequencies(workdir, vdd, band)
    low, high = curve[(band, 0)][1], curve[(band, 2)][1]
    delta_count = calibration.trim_difference(low, high)
    code = calibration.pump_code(delta_count, RATIO)
    points = [curve[(band, tap)] for tap in range(len(TAPS))]
    vpreset = calibration.preset_voltage([v for v, _ in points], [f for _, f in points], TARGET_HZ)

    # closed loop
    params = loop_params(band, code, vpreset, TARGET_HZ)
    run_deck(workdir, "loop.sp", "loop", {"loop_params.spice": params})
    raw = measure.read_raw(workdir / "loop.raw")
    time = raw["time"]
    if time[-1] < 0.999 * T_STOP:
        raise BenchError(f"loop run stopped at {time[-1] * 1e6:.3f} us of {T_STOP * 1e6:.3f} us")
    ref_edges = measure.crossings(time, raw["v(ref_clk)"], vdd / 2, "rise")
    div_edges = measure.crossings(time, raw["v(div_clk)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > T_DETECTOR]
    div_edges = div_edges[div_edges > T_DETECTOR - 12.5e-9]
    paired, errors = measure.paired_errors(ref_edges, div_edges)
    if len(paired) < LAST_CYCLES + 1 or paired[-1] != ref_edges[-1]:
        raise BenchError(f"{len(ref_edges) - len(paired)} reference edges found no divider edge, "
                         "the last among them")
    if abs(errors[0]) < 2e-9:
        raise BenchError(f"starting phase error {errors[0] * 1e12:.0f} ps is under 2 ns")
    settled = measure.settling_time(paired, errors, LOCK_BOUND)
    power = measure.average_power(time, raw["i(vdd)"], vdd, paired[-LAST_CYCLES - 1], paired[-1])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime - start.ru_utime - start.ru_stime

    trace = workdir / "loop_trace.csv"
    with open(trace, "w") as out:
        out.write("time_s,phase_error_s\n")
        for edge, error in zip(paired, errors):
            out.write(f"{edge:.6e},{error:.6e}\n")

    figures = {
        "phase_error_ps": measure.largest_recent(errors, LAST_CYCLES) * 1e12,
        "power_mw": power * 1e3,
        "cpu_s": cpu_seconds,
        "start_error_ps": errors[0] * 1e12,
        "band": band,
        "pump_code": code,
        "delta_count": delta_count,
        "vpreset_v": vpreset,
        "iu_ua": unit_current * 1e6,
        "kvco_mhz_per_v": (high - low) / ((TAPS[2] - TAPS[0]) * vdd) / 1e6,
    }
    if settled is not None:
        figures["settle_us"] = (settled - T_DETECTOR) * 1e6
    else:
        print("loop bench: the phase error never stayed within 150 ps", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.RawError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
