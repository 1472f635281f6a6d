import json
import re
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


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


def worst_slack(found, check, corners):
    """The lowest slack of a check (setup or hold) over the reported paths of every corner, with
    its corner."""
    if not corners:
        raise ReportError("no corner given")
    slacks = {}
    for corner in corners:
        lines = section(found, f"{check} {corner}")
        paths = [re.fullmatch(rf"({NUMBER})\s+slack \((?:MET|VIOLATED)\)", line) for line in lines
                 if "slack (" in line]
        starts = sum(line.startswith("Startpoint:") for line in lines)
        if not paths or None in paths or len(paths) != starts:
            raise ReportError(f"unreadable {check} paths at {corner}")
        slacks[corner] = min(float(path[1]) for path in paths)
    corner = min(corners, key=slacks.get)
    return slacks[corner], corner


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


def read(report_dir, log_dir, corners=("slow", "fast")):
    """Every figure that the flow bench prints, from one routed run."""
    figures_file = Path(report_dir) / "figures.rpt"
    try:
        found = sections(figures_file.read_text())
    except OSError as error:
        raise ReportError(f"no figures report: {error}") from None
    time_unit(found)
    setup, setup_corner = worst_slack(found, "setup", corners)
    hold, hold_corner = worst_slack(found, "hold", corners)
    shapes = layout(found)
    drc = route_drc(Path(log_dir) / "5_2_route.json", Path(report_dir) / "5_route_drc.rpt")
    return {
        "setup_slack_ns": setup,
        "setup_corner": setup_corner,
        "hold_slack_ns": hold,
        "hold_corner": hold_corner,
        "drc_violations": drc,
        "unrouted_nets": shapes["unrouted_nets"],
        "antenna_nets": shapes["antenna_nets"],
        "violations": drc + shapes["unrouted_nets"] + shapes["antenna_nets"],
        "power_mw": total_power_mw(found, "slow"),
        "cells": shapes["cells"],
        "cell_area_um2": shapes["cell_area_um2"],
        "die_area_um2": shapes["die_area_um2"],
    }
