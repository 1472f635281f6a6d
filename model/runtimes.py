#!/usr/bin/env python3
"""CPU time of each bench run that signoff left under a build folder, summed by bench."""

import re
import sys
from collections import defaultdict
from pathlib import Path


def printed_cpu(log):
    """The cpu_s figure that a command bench prints for its ngspice runs, or None."""
    found = re.findall(r"^cpu_s = (\S+)$", log.read_text(errors="replace"), re.M)
    return float(found[-1]) if found else None


def bench_seconds(root):
    """CPU seconds of each run, summed by bench, and the benches whose figure is a wall time.

    A command bench prints cpu_s, its own CPU time and that of each ngspice run it made. A deck
    run is one single-threaded ngspice, which prints no CPU time of its own, so the time from the
    first file of its folder to its log's last write stands for it, and is never less."""
    totals = defaultdict(float)
    runs = defaultdict(int)
    walled = set()
    logs = [*Path(root).glob("**/spec/*/**/run.log"), *Path(root).glob("**/spec/*/**/command.log")]
    for log in logs:
        first = min(each.stat().st_mtime for each in log.parent.iterdir() if each.is_file())
        parts = log.relative_to(root).parts
        bench = parts[parts.index("spec") + 1]
        if log.name == "command.log":
            cpu = printed_cpu(log)
            if cpu is None:
                raise ValueError(f"{log} gives no cpu_s")
            totals[bench] += cpu
        else:
            totals[bench] += max(log.stat().st_mtime - first, 0.0)
            walled.add(bench)
        runs[bench] += 1
    return totals, runs, walled


def main(root):
    try:
        totals, runs, walled = bench_seconds(root)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    if not totals:
        print(f"no bench runs found under {root}", file=sys.stderr)
        return 1
    print("bench            runs   CPU minutes")
    for bench in sorted(totals, key=totals.get, reverse=True):
        bound = "   (wall time of each run, at least its CPU time)" if bench in walled else ""
        print(f"{bench:<16} {runs[bench]:>4}   {totals[bench] / 60:8.1f}{bound}")
    print(f"{'all':<16} {sum(runs.values()):>4}   {sum(totals.values()) / 60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
