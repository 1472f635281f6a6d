#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402
import loop  # noqa: E402

# START_RATIO runs the same start at another N, by hand
RATIO_VARIABLE = "START_RATIO"
RATIO_DEFAULT = 25
BAND = 14
PUMP_CODE = 15
AFTER = 500e-9
T_STOP = 3e-6
REFERENCE_PERIOD = 25e-9

# The ring check counts pout over four reference cycles and decides four cycles later, so the
# ring and pout frequencies are measured over that count, give or take the gate's synchronisers.
COUNT_START = 8 * REFERENCE_PERIOD
COUNT_STOP = 4 * REFERENCE_PERIOD

CHECK_END = re.compile(r"start_top: ring check (passed|failed) at (\d+) ps with (\d+) pout edges")
LOGIC_ERROR = re.compile(r"start_top: error.*")


class BenchError(Exception):
    pass


def start_ratio():
    text = os.environ.get(RATIO_VARIABLE, str(RATIO_DEFAULT))
    try:
        ratio = int(text)
    except ValueError:
        raise BenchError(f"{RATIO_VARIABLE}={text!r} is not an integer") from None
    if not 16 <= ratio <= 25:
        raise BenchError(f"{RATIO_VARIABLE}={ratio} is outside 16 to 25")
    return ratio


def check_outcome(text):
    """(passed, end time in seconds, pout edges counted) from the testbench's lines in the log."""
    errors = LOGIC_ERROR.findall(text)
    if errors:
        raise BenchError("the testbench flagged " + "; ".join(errors))
    ends = CHECK_END.findall(text)
    if len(ends) != 1:
        raise BenchError(f"the testbench reported the end of the ring check {len(ends)} times, not once")
    outcome, picoseconds, edges = ends[0]
    return outcome == "passed", int(picoseconds) * 1e-12, int(edges)


def outcome_figures(text, raw, vdd, ratio):
    """Figures of one start from the deck's log and raw file."""
    passed, end, edges = check_outcome(text)
    time = raw["time"]
    level = vdd / 2
    if time[-1] < min(end + AFTER, T_STOP) - 1e-12:
        raise BenchError(f"the run ended at {time[-1] * 1e9:.1f} ns, before {(end + AFTER) * 1e9:.1f} ns")
    if np.max(raw["v(fault)"]) > level:
        raise BenchError("the testbench raised its fault output")
    ended = measure.crossings(time, raw["v(ended)"], level, "rise")
    if ended.size != 1 or not 0 < ended[0] - end < 2e-9:
        raise BenchError(f"the end of the check reached the deck at {ended * 1e9} ns, against {end * 1e9:.2f} ns")

    # the outcome as the transistors see it
    cal_error = measure.crossings(time, raw["v(cal_error)"], level, "rise")
    por_low = measure.crossings(time, raw["v(por)"], level, "fall")
    if passed and (cal_error.size or not por_low.size or por_low[-1] < end):
        raise BenchError(f"after a passed check cal_error rose {cal_error.size} times and por fell at {por_low * 1e9} ns")
    if not passed and (cal_error.size != 1 or raw["v(por)"][-1] < level):
        raise BenchError("after a failed check cal_error must rise once and por stay high")

    window = (end - COUNT_START, end - COUNT_STOP)
    ring_hz = measure.frequency(time, raw["v(xtop.ring)"], level, *window)
    pout_hz = measure.frequency(time, raw["v(pout)"], level, *window)
    return {
        "ring_check_ok": int(passed and not cal_error.size),
        "check_end_ns": end * 1e9,
        "pout_edges": edges,
        "ring_mhz": ring_hz / 1e6,
        "pout_mhz": pout_hz / 1e6,
        "held_divide": ring_hz / pout_hz,
        "ratio": ratio,
    }


def main():
    workdir, vdd = loop.environment()
    ratio = start_ratio()
    params = {"ratio": str(ratio), "band_code": str(BAND), "pump_code": str(PUMP_CODE),
              "after": f"{AFTER:.6g}", "tstop": f"{T_STOP:.6g}"}
    text = loop.run_deck(workdir / "start", "start.sp", "start", params, {"shell": loop.logic_compile_line("start_top", "start_ctrl.vvp")})
    for line in text.splitlines():
        if line.startswith("start_top:"):
            print(line)
    figures = outcome_figures(text, measure.read_raw(workdir / "start" / "start.raw"), vdd, ratio)
    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop.BenchError, measure.RawError, ValueError, OSError, ImportError) as error:
        print(f"start bench failed: {error}", file=sys.stderr)
        sys.exit(1)
