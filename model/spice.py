"""ngspice runs of the benches' own decks, one single-threaded run in its own folder."""

import os
import re
import resource
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# ngspice runs at one time in one bench, whatever the number of threads that wait on them. signoff
# starts the benches side by side up to the cores, so a bench also starts a run only while fewer
# ngspice runs than cores are running on the machine, or when it has none of its own running. With
# up to six a bench and no such count, the load reached 16 on 8 cores in the sign-off run at commit
# 3ae777e; with two a bench, the long model bench at slow ran on two cores while others were idle
# at the end. Each run is one thread and the runs are independent, so neither number changes a
# figure.
WORKERS = int(os.environ.get("SPICE_WORKERS", str(min(6, os.cpu_count() or 1))))
CORES = len(os.sched_getaffinity(0))
WAIT_S = 2
_slots = threading.BoundedSemaphore(WORKERS)
_own = [0]
_own_lock = threading.Lock()


def machine_runs():
    """ngspice processes running on this machine, from /proc."""
    count = 0
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                count += (entry / "comm").read_text().strip() == "ngspice"
            except OSError:
                pass
    return count


_spent = [0.0]
_spent_lock = threading.Lock()

FATAL = re.compile(r"error|aborted|singular|timestep too small", re.I)

# a deck's own kit, cell netlists and supply, which a corner's header and netlist replace
OWN_LINE = re.compile(r"^\.(lib\s|include\s+build/|param\s+vdd\s*=\s*\S+\s*$)", re.I)


class SpiceError(Exception):
    pass


def own_line(line):
    """True for the deck's own .lib, build/ cell includes and lone vdd parameter."""
    return bool(OWN_LINE.match(line.strip()))


def ngspice(deck, workdir, out):
    """One batch run into the open log, started when a core is free: its exit code and its own
    CPU seconds."""
    while True:
        with _own_lock:
            if _own[0] == 0 or machine_runs() < CORES:
                process = subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, stdout=out,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
                _own[0] += 1
                break
        time.sleep(WAIT_S)
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        with _own_lock:
            _own[0] -= 1
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run(workdir, name, text):
    """Writes the deck as NAME.sp in workdir, runs it and returns the log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(text)

    # written whole and then renamed, because another run may be starting in the same folder
    init = workdir / f".spiceinit.{threading.get_ident()}"
    init.write_text(SPICEINIT.format(root=ROOT))
    os.replace(init, workdir / ".spiceinit")

    log = workdir / f"{name}.log"
    with _slots, open(log, "w") as out:
        code, seconds = ngspice(f"{name}.sp", workdir, out)
        out.write(f"ngspice cpu_s = {seconds:.2f}\n")
    with _spent_lock:
        _spent[0] += seconds
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines() if FATAL.search(line)]
    if code != 0 or fatal:
        raise SpiceError(f"ngspice {name} failed (exit {code}): "
                         f"{'; '.join(fatal[:3]) or 'see ' + str(log)}")
    return text


def cpu_seconds():
    """CPU seconds of this script and of every ngspice run that it has made through run()."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    with _spent_lock:
        return own.ru_utime + own.ru_stime + _spent[0]


def side_by_side(calls):
    """Each (function, *args) in a thread of its own, results in the order given.

    The ngspice runs inside share the WORKERS slots. Every call finishes before the first
    failure, in the order given, is raised."""
    calls = list(calls)
    if not calls:
        return []
    with ThreadPoolExecutor(max_workers=len(calls)) as threads:
        futures = [threads.submit(call[0], *call[1:]) for call in calls]
    return [future.result() for future in futures]
