import json
import re
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SDC = Path(__file__).resolve().parent / "ctrl.sdc"

# OpenSTA only warns when a constraint names an object that is not there, and the paths of a
# clock on a missing port then vanish from the reports
LOST_OBJECT_WARNINGS = {"0138", "0349", "0351", "0361", "0363", "0366", "0450", "0471", "0472",
                        "0473"}
CROSSING_GROUP = "path delay"


class ReportError(Exception):
    pass


def sections(text):
    """The lines under each '== title' line of figures.rpt, by title."""
    found = {}
    lines = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise ReportError(f"section {title} appears twice")
            lines = found[title] = []
        elif line.strip():
            if lines is None:
                raise ReportError(f"text before the first section: {line!r}")
            lines.append(line.strip())
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"no {title} section")
    if not found[title]:
        raise ReportError(f"the {title} section is empty")
    return found[title]


def time_unit(found):
    units = [line for line in section(found, "units") if line.startswith("time ")]
    if units != ["time 1ns"]:
        raise ReportError(f"the time unit is not 1ns: {units}")


def clocks(sdc_file):
    """The clocks that the constraints create, by name."""
    try:
        text = Path(sdc_file).read_text()
    except OSError as error:
        raise ReportError(f"no constraints: {error}") from None
    names = re.findall(r"^\s*create_clock\s.*-name\s+(\S+)", text, re.MULTILINE)
    if not names:
        raise ReportError(f"no clock in {sdc_file}")
    return names


def group_slacks(found, check, corner):
    """The worst slack of each path group that a check (setup or hold) reports at a corner."""
    lines = section(found, f"{check} {corner}")
    starts = sum(line.startswith("Startpoint:") for line in lines)
    groups = [line.partition(":")[2].strip() for line in lines if line.startswith("Path Group:")]
    paths = [re.fullmatch(rf"({NUMBER})\s+slack \((?:MET|VIOLATED)\)", line) for line in lines
             if "slack (" in line]
    if not paths or None in paths or not len(paths) == len(groups) == starts:
        raise ReportError(f"unreadable {check} paths at {corner}")
    slacks = {}
    for group, path in zip(groups, paths):
        if group in slacks:
            raise ReportError(f"group {group} appears twice in the {check} paths at {corner}")
        slacks[group] = float(path[1])
    return slacks


def path_groups(found, corners, clock_names):
    """Every path group's worst slack, by check and corner. Each clock must have a setup and a
    hold group at every corner, and the crossing bounds a setup group."""
    if not corners:
        raise ReportError("no corner given")
    groups = {}
    for check in ("setup", "hold"):
        for corner in corners:
            slacks = groups[check, corner] = group_slacks(found, check, corner)
            wanted = list(clock_names) + ([CROSSING_GROUP] if check == "setup" else [])
            missing = [name for name in wanted if name not in slacks]
            if missing:
                raise ReportError(f"no {check} group for {', '.join(missing)} at {corner}")
    return groups


def worst_slack(groups, check, corners):
    """The lowest slack of a check over every group and corner, with its corner."""
    slacks = {corner: min(groups[check, corner].values()) for corner in corners}
    corner = min(corners, key=slacks.get)
    return slacks[corner], corner


def unconstrained(found):
    """The endpoints that OpenSTA finds without a timing constraint."""
    counts = []
    endpoints = []
    for line in section(found, "unconstrained"):
        name, _, value = line.partition(" ")
        if name == "count" and value.isdigit():
            counts.append(int(value))
        elif name == "endpoint" and value:
            endpoints.append(value)
        else:
            raise ReportError(f"unexpected unconstrained line {line!r}")
    if len(counts) != 1 or counts[0] != len(endpoints):
        raise ReportError(f"the unconstrained count {counts} does not match the {len(endpoints)} "
                          "endpoints listed")
    return endpoints


def lost_objects(log_dir):
    """Warnings of constraints that name a missing port, clock, pin, cell or net, from every stage
    log. The project's constraints are read only in the synthesis log, and later stages read
    OpenSTA's own copy, which leaves out what was not found."""
    logs = sorted(Path(log_dir).glob("*.log"))
    synthesis = Path(log_dir) / "1_synth.log"
    if synthesis not in logs:
        raise ReportError(f"no synthesis log in {log_dir}")
    if not re.search(r"^read_sdc \S+", synthesis.read_text(errors="replace"), re.MULTILINE):
        raise ReportError("the synthesis log does not read the constraints")
    warnings = []
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            warning = re.search(r"\[WARNING STA-(\d+)\]\s*(.*)", line)
            if warning and (warning[1] in LOST_OBJECT_WARNINGS or "not found" in warning[2]):
                warnings.append(f"{log.name}: {warning[0]}")
    return warnings


def total_power_mw(found, corner):
    lines = section(found, f"power {corner}")
    if not any("(Watts)" in line for line in lines):
        raise ReportError(f"the power report at {corner} gives no unit")
    totals = [re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", line)
              for line in lines if line.startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise ReportError(f"unreadable total power at {corner}")
    return float(totals[0][4]) * 1e3


def layout(found):
    """cells, cell_area_um2, die_area_um2, unrouted_nets and antenna_nets."""
    names = {"cells": int, "cell_area_um2": float, "die_area_um2": float,
             "unrouted_nets": int, "antenna_nets": int}
    values = {}
    for line in section(found, "layout"):
        name, _, value = line.partition(" ")
        if name not in names or name in values:
            raise ReportError(f"unexpected layout line {line!r}")
        try:
            values[name] = names[name](value)
        except ValueError:
            raise ReportError(f"unreadable layout line {line!r}") from None
    missing = sorted(set(names) - set(values))
    if missing:
        raise ReportError(f"no {', '.join(missing)} in the layout section")
    return values


def route_drc(metrics_file, drc_file):
    """The detailed router's violation count, which its metrics and its DRC report must agree on."""
    try:
        metrics = json.loads(Path(metrics_file).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"unreadable route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"no DRC count in {metrics_file}")
    try:
        listed = Path(drc_file).read_text().count("violation type:")
    except OSError as error:
        raise ReportError(f"no DRC report: {error}") from None
    if listed != count:
        raise ReportError(f"the DRC report lists {listed} violations and the metrics {count}")
    return count


def read(report_dir, log_dir, corners=("slow", "fast"), sdc_file=SDC):
    """Every figure that the flow bench prints, from one routed run."""
    figures_file = Path(report_dir) / "figures.rpt"
    try:
        found = sections(figures_file.read_text())
    except OSError as error:
        raise ReportError(f"no figures report: {error}") from None
    warnings = lost_objects(log_dir)
    if warnings:
        raise ReportError("constraints name missing objects: " + "; ".join(warnings))
    time_unit(found)
    groups = path_groups(found, corners, clocks(sdc_file))
    setup, setup_corner = worst_slack(groups, "setup", corners)
    hold, hold_corner = worst_slack(groups, "hold", corners)
    shapes = layout(found)
    drc = route_drc(Path(log_dir) / "5_2_route.json", Path(report_dir) / "5_route_drc.rpt")
    endpoints = unconstrained(found)
    return {
        "setup_slack_ns": setup,
        "setup_corner": setup_corner,
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "groups": groups,
        "drc_violations": drc,
        "unrouted_nets": shapes["unrouted_nets"],
        "antenna_nets": shapes["antenna_nets"],
        "violations": drc + shapes["unrouted_nets"] + shapes["antenna_nets"],
        "unconstrained_endpoints": len(endpoints),
        "unconstrained": endpoints,
        "power_mw": total_power_mw(found, "slow"),
        "cells": shapes["cells"],
        "cell_area_um2": shapes["cell_area_um2"],
        "die_area_um2": shapes["die_area_um2"],
    }
