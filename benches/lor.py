#!/usr/bin/env python3
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, handover, measure, spice  # noqa: E402
from model.loop import Ring, corner_file  # noqa: E402
import loop  # noqa: E402

# N, the target and the preset run's timing are the loop bench's, so both start the same loop
RATIO = loop.RATIO
TARGET_HZ = loop.TARGET_HZ
BYPASS_PERIOD = 15.45e-9
LOCKED_CYCLES = 6
SETTLE_CYCLES = 4
RETURN_SETTLE_CYCLES = 26
RETURN_DELAY = 61.3e-9
T_HANDOVER = loop.T_DETECTOR
T_STOP = 1.2e-6
PRESET_SETTLE = loop.TAP_SETTLE
PRESET_WINDOW = loop.RING_STEP
PRESET_GUARD = loop.RING_GUARD
PRESET_SPAN = 0.025
LOGIC_ERROR = re.compile(r"^lor_top: error", re.M)

# How the start is found. The band and pump code are the calibration's outcome at N = 25 with
# every count rounded down, as the model bench recorded it in model/corners/CORNER.json from
# this corner's block benches. A crossing has no file there, so make crossings first runs the
# model bench at the crossing and names the folder of its file in CORNER_FILES. The preset is not
# taken from that file's curve: one short run of the loop deck's own ring at that band measures
# the frequency 25 mV either side of the curve's voltage for 1000 MHz, after the 150 ns that the
# loop runs before release, and the preset is the straight line through the two.


class BenchError(Exception):
    pass


def corner_start(corner):
    path = corner_file(ROOT, corner)
    try:
        data = json.loads(path.read_text())
        trim = data["trims"][str(RATIO)]
        band, code = int(trim["band"]), int(trim["code"])
        curve = data["curves"][str(band)]
        curves = {band: (curve["vctrl_v"], curve["freq_hz"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no band, code and curve at N = {RATIO} ({error})") from None
    return band, code, Ring(curves).voltage(band, TARGET_HZ)


def preset(workdir, vdd, band, guess):
    levels = [guess - PRESET_SPAN, guess + PRESET_SPAN]
    windows = [PRESET_SETTLE + index * PRESET_WINDOW for index in range(len(levels) + 1)]
    sources = {f"vb{position}": f"vb{position} band[{position}] 0 {bit * vdd}"
               for position, bit in zip((3, 2, 1, 0), calibration.band_bits(band))}
    sources["vctrl"] = f"vctrl vctrl 0 pwl({loop.steps_pwl(windows, levels)})"
    try:
        loop.run_deck(workdir / "preset", "loop_ring.sp", "preset", {"tstop": f"{windows[-1]:.6g}"}, sources)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None
    raw = measure.read_raw(workdir / "preset" / "ring.raw")
    time = raw["time"]
    if time[-1] < 0.999 * windows[-1]:
        raise BenchError(f"preset run stopped at {time[-1] * 1e9:.1f} ns of {windows[-1] * 1e9:.1f} ns")
    frequencies = [measure.frequency(time, raw["v(xtop.ring)"], vdd / 2, start + PRESET_GUARD, stop)
                   for start, stop in zip(windows, windows[1:])]
    slope = (frequencies[1] - frequencies[0]) / (levels[1] - levels[0])
    if not slope > 0:
        raise BenchError(f"band {band} ran at {frequencies[0] / 1e6:.2f} and {frequencies[1] / 1e6:.2f} MHz "
                         f"at {levels[0]:.4f} and {levels[1]:.4f} V, not rising")
    voltage = levels[0] + (TARGET_HZ - frequencies[0]) / slope
    if not levels[0] - 2 * PRESET_SPAN <= voltage <= levels[1] + 2 * PRESET_SPAN:
        raise BenchError(f"band {band} reaches 1000 MHz at {voltage:.4f} V, far from the corner file's {guess:.4f} V")
    return voltage, frequencies


def lor_params(band, code, vpreset, returning):
    values = {"vpreset": f"{vpreset:.6g}", "thand": f"{T_HANDOVER:.6g}", "locked_cycles": str(LOCKED_CYCLES),
              "tbyp": f"{BYPASS_PERIOD:.6g}", "tstop": f"{T_STOP:.6g}",
              "settle_cycles": str(RETURN_SETTLE_CYCLES if returning else SETTLE_CYCLES),
              "ref_return": "1" if returning else "0", "return_delay": f"{RETURN_DELAY:.6g}"}
    for name, bits in (("b", calibration.band_bits(band)), ("c", calibration.band_bits(code))):
        for position, bit in zip((3, 2, 1, 0), bits):
            values[f"{name}{position}"] = str(bit)
    return values


def marker(text, name):
    values = loop.records(text, name, 1)
    if len(values) != 1:
        raise BenchError(f"the deck printed {name} {len(values)} times")
    return values[0][0]


def main():
    workdir, vdd = loop.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    returning = os.environ.get("LOR_RETURN", "") == "1"
    if not corner:
        raise BenchError("SIGNOFF_CORNER unset, so the corner's start is unknown")
    band, code, guess = corner_start(corner)
    vpreset, frequencies = preset(workdir, vdd, band, guess)

    # the loop started in lock, the reference stopped, the logic co-simulated
    text = loop.run_deck(workdir / "lor", "lor.sp", "lor", lor_params(band, code, vpreset, returning),
                         {"shell": loop.logic_compile_line("lor_top", "lor_ctrl.vvp")})
    errors = LOGIC_ERROR.findall(text)
    if errors or "lor_top: handed over" not in text:
        raise BenchError("the logic did not hand over in lock: "
                         + "; ".join(line for line in text.splitlines() if line.startswith("lor_top:")))
    lor_seen = marker(text, "lor_seen")
    on_byp_seen = marker(text, "on_byp_seen")
    settle = RETURN_SETTLE_CYCLES if returning else SETTLE_CYCLES

    raw = measure.read_raw(workdir / "lor" / "lor.raw")
    time = raw["time"]
    level = vdd / 2
    end = on_byp_seen + settle * BYPASS_PERIOD
    if not lor_seen < on_byp_seen < T_STOP or time[-1] < end - 1e-12:
        raise BenchError(f"the run ended at {time[-1] * 1e9:.1f} ns with lor at {lor_seen * 1e9:.1f} ns "
                         f"and on_byp at {on_byp_seen * 1e9:.1f} ns")
    if np.max(raw["v(fault)"]) > level or raw["v(handed)"][-1] < level:
        raise BenchError("the wrapper flagged a fault or never handed over")

    def rises(name):
        return measure.crossings(time, raw[name], level, "rise")

    ref = rises("v(ref_clk)")
    div = rises("v(div_clk)")
    lor_rises = rises("v(lor)")
    if returning:
        back = marker(text, "reference_back")
        stopped = ref[ref < back]
    else:
        stopped = ref
    if stopped.size != LOCKED_CYCLES:
        raise BenchError(f"{stopped.size} reference edges before the stop, not {LOCKED_CYCLES}")
    if lor_rises.size != 1 or measure.crossings(time, raw["v(lor)"], level, "fall").size:
        raise BenchError(f"lor rose {lor_rises.size} times and must rise once and stay")
    lor_time = lor_rises[0]
    due = handover.missing_edge(stopped)
    cycles = handover.detect_cycles(stopped, div, lor_time)
    paired, phase_errors = measure.paired_errors(stopped, div)
    if paired.size != stopped.size:
        raise BenchError(f"{stopped.size - paired.size} reference edges found no divider edge")

    # every output pulse from the stop on
    edges = measure.crossings(time, raw["v(clk_out)"], level, "both")
    edges = edges[edges > stopped[-1]]
    sides = handover.edge_sides(edges, np.interp(edges, time, raw["v(xtop.xout.vco_en)"]),
                                np.interp(edges, time, raw["v(xtop.xout.byp_en)"]), level)
    bypass = rises("v(bypass_clk)")
    bypass_period = float(np.median(np.diff(bypass)))
    ratios = handover.pulse_ratios(edges, sides, rises("v(xtop.ring)"), bypass_period)

    # settled on the bypass clock
    tail = edges >= end - (settle - 1) * bypass_period
    tail_rises = rises("v(clk_out)")
    tail_rises = tail_rises[tail_rises >= end - (settle - 1) * bypass_period]
    bypass_tail = bypass[bypass >= end - (settle - 1) * bypass_period - 2e-9]
    if any(side != handover.BYPASS for side, keep in zip(sides, tail) if keep) or tail_rises.size < settle - 2:
        raise BenchError("clk_out is not on the bypass clock over the last bypass cycles")
    if abs(tail_rises.size - bypass_tail.size) > 1:
        raise BenchError(f"clk_out rose {tail_rises.size} times against {bypass_tail.size} bypass edges at the end")
    finals = {name: raw[name][-1] for name in ("v(sel_byp)", "v(on_byp)", "v(pfd_en)", "v(lor)")}
    if finals["v(sel_byp)"] < level or finals["v(on_byp)"] < level or finals["v(lor)"] < level \
            or finals["v(pfd_en)"] > level:
        raise BenchError(f"at the end sel_byp, on_byp, lor and pfd_en read {finals}")
    sel_byp_rise = rises("v(sel_byp)")
    if sel_byp_rise.size != 1 or measure.crossings(time, raw["v(sel_byp)"], level, "fall").size:
        raise BenchError("sel_byp must rise once and stay high")

    # long detector pulses that ctrl saw and cleared while the reference ran
    handed_at = rises("v(handed)")[0]
    locked = (time >= handed_at) & (time < due)
    pw_long_rises = measure.crossings(time[locked], raw["v(pw_long)"][locked], level, "rise")
    pw_clr_rises = measure.crossings(time[locked], raw["v(pw_clr)"][locked], level, "rise")

    vctrl = raw["v(vctrl)"]
    figures = {
        "detect_cycles": cycles,
        "min_pulse_ratio": float(np.min(ratios)),
        "lor_ns": (lor_time - due) * 1e9,
        "divider_edges_seen": int(np.sum(div > due - 12.5e-9)),
        "sel_byp_delay_ns": (sel_byp_rise[0] - lor_time) * 1e9,
        "on_byp_ns": (on_byp_seen - lor_time) * 1e9,
        "vctrl_droop_mv": (np.interp(due, time, vctrl) - np.interp(lor_time, time, vctrl)) * 1e3,
        "vctrl_end_v": float(vctrl[-1]),
        "stop_phase_error_ps": phase_errors[-1] * 1e12,
        "first_phase_error_ps": phase_errors[0] * 1e12,
        "pulses": int(ratios.size),
        "pw_long_at_handover_v": float(np.interp(handed_at, time, raw["v(pw_long)"])),
        "pw_long_rises": int(pw_long_rises.size),
        "pw_clr_rises": int(pw_clr_rises.size),
        "band": band,
        "pump_code": code,
        "vpreset_v": vpreset,
        "preset_low_mhz": frequencies[0] / 1e6,
        "preset_high_mhz": frequencies[1] / 1e6,
        "bypass_mhz": 1e-6 / bypass_period,
    }
    if returning:
        returned = ref[ref >= back]
        if returned.size < 4:
            raise BenchError(f"only {returned.size} reference edges after it came back")
        figures["return_ref_edges"] = int(returned.size)
        figures["return_lor_held"] = 1
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, measure.RawError, ValueError, OSError, ImportError) as error:
        print(f"lor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
