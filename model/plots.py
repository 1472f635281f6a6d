#!/usr/bin/env python3
"""Plots for the datasheet, each drawn from one run folder whose path it prints on the figure."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402


def run_name(run):
    """The run folder from build/ on, as signoff names it."""
    parts = Path(run).resolve().parts
    return "/".join(parts[parts.index("build"):]) if "build" in parts else str(run)


def lock(run, output):
    run = Path(run)
    trace = np.loadtxt(run / "loop_trace.csv", delimiter=",", skiprows=1, ndmin=2)
    raw = measure.read_raw(run / "loop.raw")
    time = raw["time"]
    step = max(1, len(time) // 4000)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    upper.plot(time[::step] * 1e6, raw["v(vctrl)"][::step], lw=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.plot(trace[:, 0] * 1e6, trace[:, 1] * 1e9, ".-", ms=3, lw=0.8)
    lower.axhspan(-0.15, 0.15, color="0.85")
    lower.set_ylabel("phase error (ns)")
    lower.set_xlabel("time (us)")
    figure.suptitle(f"closed loop, N = 25, transistors (schematic)\n{run_name(run)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def tuning(output, *runs):
    """Every band at both ends of the control window, one line pair for each corner's vco run."""
    figure, axis = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    for run in runs:
        run = Path(run)
        values = {}
        for line in (run / "run.log").read_text().splitlines():
            match = re.match(r"^(f_lo|f_hi)_(\d+) = ([-+0-9.eE]+)$", line.strip())
            if match:
                values[(match[1], int(match[2]))] = float(match[3])
        if len(values) != 32:
            raise SystemExit(f"{run}/run.log holds {len(values)} of 32 band frequencies")
        bands = np.arange(16)
        low = [values[("f_lo", band)] for band in bands]
        high = [values[("f_hi", band)] for band in bands]
        line, = axis.plot(bands, low, "o-", ms=3, lw=0.8, label=f"{run.name}, 0.35 vdd")
        axis.plot(bands, high, "s--", ms=3, lw=0.8, color=line.get_color(), label=f"{run.name}, 0.65 vdd")
    axis.axhspan(640, 1000, color="0.9")
    axis.set_xlabel("band")
    axis.set_ylabel("ring frequency (MHz)")
    axis.legend(fontsize=7)
    figure.suptitle("ring tuning range by band, transistors (schematic)\n"
                    + "\n".join(run_name(run) for run in runs), fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def run_origin(run):
    """Bench and corner of a signoff run folder, from its path."""
    parts = Path(run).resolve().parts
    index = parts.index("spec") if "spec" in parts else len(parts)
    if len(parts) < index + 3:
        raise SystemExit(f"{run} is not a signoff run folder (spec/BENCH/CORNER)")
    return parts[index + 1], parts[index + 2]


def commit_name():
    """The checked-out commit, marked when tracked files outside doc/plots differ from it."""
    root = Path(__file__).resolve().parent.parent

    def git(*words):
        result = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/plots")
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if changed else "")


def phase_noise(run, output):
    """Output phase noise by source at the worse output frequency, from the bench's phase_noise.csv."""
    bench, corner = run_origin(run)
    path = Path(run) / "jitter" / "phase_noise.csv"
    lines = path.read_text().splitlines()
    match = re.match(r"^# f_out_hz = (\S+)$", lines[0]) if lines else None
    if match is None:
        raise SystemExit(f"{path} does not begin with its output frequency")
    names = [name.removesuffix("_dbc") for name in lines[1].split(",")[1:]]
    table = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    if table.shape[1] != len(names) + 1 or "total" not in names:
        raise SystemExit(f"{path} has {table.shape[1]} columns for {len(names)} sources and frequency")

    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    for column, name in enumerate(names, start=1):
        style = {"lw": 1.4, "color": "k", "ls": "--"} if name == "total" else {"lw": 1.0}
        axis.semilogx(table[:, 0], table[:, column], label=name, **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"output phase noise by source at {float(match[1]) / 1e6:.0f} MHz, estimate from "
                    f"simulated sensitivities and device noise (model)\nbench {bench}, corner {corner}, "
                    f"commit {commit_name()}\n{run_name(run)}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "lock":
        lock(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] == "tuning":
        tuning(sys.argv[2], *sys.argv[3:])
    elif len(sys.argv) == 4 and sys.argv[1] == "phase_noise":
        phase_noise(sys.argv[2], sys.argv[3])
    else:
        raise SystemExit("usage: plots.py lock RUN OUTPUT | plots.py tuning OUTPUT RUN... | "
                         "plots.py phase_noise RUN OUTPUT")
