import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import reports  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "flow"

# the routed run's worst paths of pout and ref_clk, with its power and layout sections
SETUP = -0.2678
HOLD = 0.1807
CELLS = 1498
POWER_MW = 1.99


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def read(run, corners=("slow", "fast")):
    return reports.read(run, run, corners)


def swap_sections(text, first, second):
    found = reports.sections(text)
    found[first], found[second] = found[second], found[first]
    return "".join(f"== {title}\n" + "".join(f"{line}\n" for line in lines) for title, lines in found.items())


def test_known_run(run):
    figures = read(run)
    assert figures["setup_slack_ns"] == pytest.approx(SETUP)
    assert figures["setup_corner"] == "slow"
    assert figures["hold_slack_ns"] == pytest.approx(HOLD)
    assert figures["hold_corner"] == "fast"
    assert figures["violations"] == 0
    assert figures["cells"] == CELLS
    assert figures["power_mw"] == pytest.approx(POWER_MW)


@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_the_worst_corner_in_either_order(run, corners):
    assert read(run, corners)["setup_corner"] == "slow"
    path = run / "figures.rpt"
    path.write_text(swap_sections(path.read_text(), "setup slow", "setup fast"))
    figures = read(run, corners)
    assert figures["setup_corner"] == "fast"
    assert figures["setup_slack_ns"] == pytest.approx(SETUP)


def test_missing_report_fails(run):
    (run / "figures.rpt").unlink()
    with pytest.raises(reports.ReportError):
        read(run)


def test_missing_corner_fails(run):
    path = run / "figures.rpt"
    path.write_text(path.read_text().replace("== hold fast", "== hold typical"))
    with pytest.raises(reports.ReportError):
        read(run)


def test_garbled_slack_fails(run):
    path = run / "figures.rpt"
    text = path.read_text()
    at = text.index("slack (MET)", text.index("== hold fast"))
    path.write_text(text[:at] + "slack (??)" + text[at + len("slack (MET)"):])
    with pytest.raises(reports.ReportError):
        read(run)


def test_cut_report_fails(run):
    path = run / "figures.rpt"
    text = path.read_text()
    path.write_text(text[:text.index("== power slow")])
    with pytest.raises(reports.ReportError):
        read(run)


def test_missing_drc_report_fails(run):
    (run / "5_route_drc.rpt").unlink()
    with pytest.raises(reports.ReportError):
        read(run)


def test_drc_counts_that_disagree_fail(run):
    (run / "5_route_drc.rpt").write_text("violation type: Short\n")
    with pytest.raises(reports.ReportError):
        read(run)


def test_drc_counts_that_agree_add_up(run):
    (run / "5_route_drc.rpt").write_text("violation type: Short\n")
    metrics = run / "5_2_route.json"
    metrics.write_text(metrics.read_text().replace('"detailedroute__route__drc_errors": 0',
                                                   '"detailedroute__route__drc_errors": 1'))
    assert read(run)["violations"] == 1


def test_unrouted_net_counts_as_a_violation(run):
    path = run / "figures.rpt"
    path.write_text(path.read_text().replace("unrouted_nets 0", "unrouted_nets 2"))
    assert read(run)["violations"] == 2
