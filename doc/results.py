#!/usr/bin/env python3
"""usage: doc/results.py COMMIT DATE [RUN_FOLDER]

RUN_FOLDER holds a whole signoff run of both configurations made on COMMIT (default build/signoff).
"""

import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
CONFIGURATIONS = ("clkgen", "presc45")
README_START = "<!-- results table: written by doc/results.py -->"
README_END = "<!-- end of results table -->"

KINDS = {
    "vco": "schematic, extracted prescaler",
    "vco_entry": "schematic, extracted prescaler",
    "div_100mhz": "extracted prescaler, schematic counters",
    "div_1150mhz": "extracted prescaler, schematic counters",
    "div_1300mhz": "extracted prescaler, schematic counters",
    "div_held": "extracted prescaler, schematic counters",
    "presc45": "extracted",
    "pfdcp": "schematic",
    "model": "model, from schematic block benches with the extracted prescaler",
    "lor": "schematic, extracted prescaler, co-simulated RTL",
    "loop": "schematic, extracted prescaler",
    "logic": "RTL",
    "flow": "routed logic, slow and fast Liberty",
    "outbuf": "schematic",
    "pwd": "schematic",
}


class ResultsError(Exception):
    pass


def rows_of(configuration):
    """Every [[spec]] row of a configuration and the files it includes, in their order."""
    rows, path = [], ROOT / "signoff" / f"{configuration}.toml"
    data = tomllib.loads(path.read_text())
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def read_values(folder):
    """Figures by row and corner, every value printed under the row at that corner or its samples."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    values = defaultdict(lambda: defaultdict(list))
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            try:
                values[record["row"]][corner].append(float(record["value"]))
            except ValueError as error:
                raise ResultsError(f"{path}: {record}") from error
    return values


def read_statuses(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    report = json.loads(path.read_text())
    try:
        return {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    except KeyError as error:
        raise ResultsError(f"{path} has no spec items") from error


def worst(row, found):
    """The value that lies nearest its limit, or past it, of those found."""
    if "max" in row and "min" not in row:
        return max(found)
    if "min" in row and "max" not in row:
        return min(found)
    middle = (row["min"] + row["max"]) / 2
    return max(found, key=lambda value: abs(value - middle))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if row["min"] in (1, 2, 10) and not row.get("unit"):
        return f"{row['min']:g}"
    return f"at least {row['min']:g}"


def number(value):
    if value == int(value) and abs(value) < 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.1f}"


def table(pending):
    lines = []
    for configuration in CONFIGURATIONS:
        folder = RUN / configuration
        values, statuses = read_values(folder), read_statuses(folder)
        for row in rows_of(configuration):
            name, bench = row["name"], row["figure"].split(".")[0]
            if name not in statuses and not row.get("stretch"):
                raise ResultsError(f"{configuration}: row {name} is not in the run's report")
            by_corner = values.get(name, {})
            cells = [number(worst(row, by_corner[corner])) if by_corner.get(corner) else ""
                     for corner in CORNERS]
            if name in statuses:
                status = {"pass": "met", "fail": "missed", "error": "not measured"}.get(statuses[name], statuses[name])
            else:
                status = "printed, gates nothing"
            if status != "met" and f"{configuration}:spec:{name}" in pending:
                status += ", pending"
            label = f"{name} ({row['unit']})" if row.get("unit") else name
            if row.get("at"):
                label += ", " + ", ".join(f"{key} {value:g}" for key, value in row["at"].items())
            if row.get("stretch"):
                label += ", stretch"
            if bench not in KINDS:
                raise ResultsError(f"no kind is given for bench {bench}")
            lines.append([label, limit_text(row), *cells, bench, KINDS[bench], status])
    return lines


def rst(lines, commit, date):
    out = [f".. written by doc/results.py from the signoff run at commit {commit} ({date})", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for cells in [["Row", "Limit", *CORNERS, "Bench", "Kind", "Status"], *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def markdown(lines):
    out = ["| Row | Limit | tt | slow | fast | Bench | Kind | Status |", "|---|---|---|---|---|---|---|---|"]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(out)


def main(commit, date):
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    lines = table(pending)
    (ROOT / "doc" / "results.rst").write_text(rst(lines, commit, date))

    readme = ROOT / "README.md"
    text = readme.read_text()
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise ResultsError("README.md has no results table markers")
    text = text[:start] + README_START + "\n" + markdown(lines) + "\n" + text[end:]
    readme.write_text(text)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        sys.exit(2)
    RUN = Path(sys.argv[3] if len(sys.argv) == 4 else ROOT / "build" / "signoff")
    try:
        main(sys.argv[1], sys.argv[2])
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
