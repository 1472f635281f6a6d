import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))
from flow import reports  # noqa: E402

PLATFORM = "sky130hd"
FLOW_THREADS = 2
DESIGN = "ctrl"


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print(f"flow failed: no ORFS Makefile under FLOW_HOME ({flow_home})")
        return 1
    libraries = Path(pdk_root or "") / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for corner in ("ss_100C_1v60", "ff_n40C_1v95"):
        if not pdk_root or not (libraries / f"sky130_fd_sc_hd__{corner}.lib").is_file():
            print(f"flow failed: no {corner} Liberty under PDK_ROOT ({pdk_root})")
            return 1

    # a fresh work folder, since make would keep the results of an earlier run
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) / "flow" if signoff_dir else root / "build" / "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # abc hangs under a dumb or missing TERM with a long TMPDIR
    environment = dict(os.environ, WORK_HOME=str(work), TMPDIR="/tmp",
                       NUM_CORES=str(min(FLOW_THREADS, len(os.sched_getaffinity(0)))))
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"

    log_dir = work / "logs" / PLATFORM / DESIGN / "base"
    report_dir = work / "reports" / PLATFORM / DESIGN / "base"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
               str(log_dir / "6_report.log")]
    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    wall = time.monotonic() - started
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(each.ru_utime + each.ru_stime for each in usage)
    if done.returncode != 0:
        print("\n".join((work / "flow.log").read_text(errors="replace").splitlines()[-30:]))
        print(f"flow failed: make exited with {done.returncode}, log in {work / 'flow.log'}")
        return 1

    try:
        figures = reports.read(report_dir, log_dir)
    except reports.ReportError as error:
        print(f"flow failed: {error}")
        return 1

    for (check, corner), slacks in figures["groups"].items():
        listed = ", ".join(f"{group} {slack:.4f}" for group, slack in slacks.items())
        print(f"{check} slack by path group at the {corner} corner: {listed}")
    for endpoint in figures["unconstrained"]:
        print(f"unconstrained endpoint {endpoint}")
    print(f"worst setup slack at the {figures['setup_corner']} corner, worst hold slack at the "
          f"{figures['hold_corner']} corner")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    for name in ("drc_violations", "unrouted_nets", "antenna_nets", "violations",
                 "unconstrained_endpoints", "cells"):
        print(f"{name} = {figures[name]}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.1f}")
    print(f"wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
