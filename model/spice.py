"""ngspice runs of the benches' own decks, one single-threaded run in its own folder."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

FATAL = re.compile(r"error|aborted|singular|timestep too small", re.I)

# a deck's own kit, cell netlists and supply, which a corner's header and netlist replace
OWN_LINE = re.compile(r"^\.(lib\s|include\s+build/|param\s+vdd\s*=\s*\S+\s*$)", re.I)


class SpiceError(Exception):
    pass


def own_line(line):
    """True for the deck's own .lib, build/ cell includes and lone vdd parameter."""
    return bool(OWN_LINE.match(line.strip()))


def run(workdir, name, text):
    """Writes the deck as NAME.sp in workdir, runs it and returns the log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(text)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    fatal = [line for line in text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or fatal:
        raise SpiceError(f"ngspice {name} failed (exit {result.returncode}): "
                         f"{'; '.join(fatal[:3]) or 'see ' + str(log)}")
    return text
