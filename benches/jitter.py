#!/usr/bin/env python3
import importlib.util
import json
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import loop as bench  # noqa: E402
from model import calibration, jitter, measure, spice  # noqa: E402
from model.loop import Loop, Ring, parameters_from  # noqa: E402

RATIOS = (16, 25)
TAPS = (0.35, 0.50, 0.65)
TAP_STEP = 0.15
SOURCES = ("ring", "bias", "filter", "pump", "detector", "divider", "total")


def model_bench():
    # benches/model.py shares its name with the model package, so it is loaded under another one
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measure_blocks(workdir, vdd, temp):
    """Ring taps of every band and the loop's parameters at this corner."""
    blocks = model_bench()

    # Each band's run starts and ends one step beyond the taps, because the off bank capacitors'
    # plates keep the previous band's charge, and a tap read first after a band change ran up to
    # 12% slow at the slow corner.
    points, low, high = len(TAPS) + 2, TAPS[0] - TAP_STEP, TAPS[-1] + TAP_STEP
    runs, (pump, leak), (r, c1, c2), (reset, _), latency = spice.side_by_side([
        (blocks.ring_curves, workdir, vdd, "jitter_ring", points, low, high),
        (blocks.pump_currents, workdir), (blocks.filter_values, workdir),
        (blocks.detector_pump, workdir), (blocks.divider_latency, workdir)])
    curves = {band: (volts[1:-1], freq[1:-1]) for band, (volts, freq) in runs.items()}
    data = {
        "vdd": vdd, "temp": temp, "f_ref": calibration.F_REF,
        "curves": {str(band): {"vctrl_v": list(map(float, volts)), "freq_hz": list(map(float, freq))}
                   for band, (volts, freq) in curves.items()},
        "pump": {str(code): {"up_a": up, "down_a": down} for code, (up, down) in pump.items()},
        "pump_leak": leak, "r": r, "c1": c1, "c2": c2,
        "reset_pulse_s": reset, "divider_latency_s": latency, "pwd_threshold_s": None,
    }
    parameters = parameters_from(data, "jitter bench parameters", unmeasured=("pwd_threshold_s",))
    (workdir / "parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    taps = [[curves[band][1][index] for band in range(calibration.BANDS)] for index in range(len(TAPS))]
    return Ring(curves), parameters, taps


def calibration_picks(taps, ratio):
    """(band, code) pairs that the search and trim can pick, and the number of cal_error outcomes."""
    outcomes = calibration.calibration_outcomes(*taps, ratio)
    picks = sorted((band, code) for band, code in outcomes if code is not None)
    return picks, len(outcomes) - len(picks)


def checked(figures):
    """The figures, once every one that the jitter row and its shares need is there and finite."""
    needed = ["jitter_ps"]
    for ratio in RATIOS:
        name = jitter.mhz(ratio * calibration.F_REF)
        needed += [f"jitter_{source}_ps_{name}" for source in SOURCES]
        needed += [f"band_{name}", f"code_{name}"]
    missing = [name for name in needed
               if not isinstance(figures.get(name), (int, float)) or not math.isfinite(figures[name])]
    if missing:
        raise bench.BenchError(f"no finite value for {', '.join(missing)}")
    return figures


def main():
    workdir, vdd = bench.environment()
    temp = float(os.environ["SIGNOFF_TEMP"])
    ring, parameters, taps = measure_blocks(workdir, vdd, temp)

    # every band and code that the logic can reach, one ring measurement per band
    cases, figures = [], {}
    for ratio in RATIOS:
        picks, errors = calibration_picks(taps, ratio)
        name = jitter.mhz(ratio * calibration.F_REF)
        figures[f"cal_errors_{name}"] = errors
        if not picks:
            raise bench.BenchError(f"N = {ratio}: every calibration outcome is a cal_error")
        for band, code in picks:
            loop = Loop(ring, band, code, parameters, ratio)
            cases.append((band, loop.v_lock, loop))
            figures[f"vlock_v_{name}_band{band}"] = loop.v_lock
            figures[f"bw_mhz_{name}_band{band}_code{code}"] = loop.bandwidth() / 1e6
            figures[f"pm_deg_{name}_band{band}_code{code}"] = loop.phase_margin()

    figures.update(jitter.run(workdir / "jitter", vdd, cases))
    checked(figures)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(each.ru_utime + each.ru_stime for each in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print((workdir / "jitter" / "noise_devices.txt").read_text(), end="", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, jitter.JitterError, spice.SpiceError, measure.RawError, ValueError, KeyError,
            OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
