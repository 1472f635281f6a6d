#!/usr/bin/env python3
"""Time of each bench run that signoff left under a build folder, summed by bench."""

import sys
from collections import defaultdict
from pathlib import Path


def bench_seconds(root):
    """Seconds from the first file of each run folder to its log's last write, summed by bench."""
    totals = defaultdict(float)
    runs = defaultdict(int)
    logs = [*Path(root).glob("**/spec/*/**/run.log"), *Path(root).glob("**/spec/*/**/command.log")]
    for log in logs:
        first = min(each.stat().st_mtime for each in log.parent.iterdir() if each.is_file())
        parts = log.relative_to(root).parts
        bench = parts[parts.index("spec") + 1]
        totals[bench] += max(log.stat().st_mtime - first, 0.0)
        runs[bench] += 1
    return totals, runs


def main(root):
    totals, runs = bench_seconds(root)
    if not totals:
        print(f"no bench runs found under {root}", file=sys.stderr)
        return 1
    # every run is one single-threaded ngspice or script, so its wall time stands for its CPU time
    print("bench            runs   CPU minutes (one thread a run)")
    for bench in sorted(totals, key=totals.get, reverse=True):
        print(f"{bench:<16} {runs[bench]:>4}   {totals[bench] / 60:8.1f}")
    print(f"{'all':<16} {sum(runs.values()):>4}   {sum(totals.values()) / 60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
