import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from flow import reports  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "flow"

# a routed run's figures, synthesis log and route metrics
SETUP = 0.0995
HOLD = 0.0822
CELLS = 1519
POWER_MW = 2.04
UNCONSTRAINED = 3


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    # kept as text in the case folder, since logs are never committed
    (tmp_path / "run" / "1_synth_log.txt").rename(tmp_path / "run" / "1_synth.log")
    return tmp_path / "run"


def read(run, corners=("slow", "fast")):
    return reports.read(run, run, corners)


def add_warning(run, warning):
    log = run / "1_synth.log"
    text = log.read_text()
    at = text.index("\n", text.index("read_sdc ")) + 1
    log.write_text(text[:at] + warning + "\n" + text[at:])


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


def test_every_clock_has_its_groups(run):
    groups = read(run)["groups"]
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            assert set(reports.clocks(reports.SDC)) <= set(groups[check, corner])


def test_lost_clock_fails(run):
    shutil.copy(CASE / "figures_without_pout.rpt", run / "figures.rpt")
    with pytest.raises(reports.ReportError, match="no setup group for pout"):
        read(run)


def test_lost_crossing_bounds_fail(run):
    path = run / "figures.rpt"
    path.write_text(path.read_text().replace("Path Group: path delay", "Path Group: crossings"))
    with pytest.raises(reports.ReportError, match="path delay"):
        read(run)


@pytest.mark.parametrize("warning", ["[WARNING STA-0366] port 'pout' not found.",
                                     "[WARNING STA-0351] clock 'pout' not found.",
                                     "[WARNING STA-0471] no valid objects specified for -from."])
def test_missing_object_warning_fails(run, warning):
    add_warning(run, warning)
    with pytest.raises(reports.ReportError, match="missing objects"):
        read(run)


def test_other_warning_passes(run):
    add_warning(run, "[WARNING EST-0027] no estimated parasitics. Using wire load models.")
    assert read(run)["setup_slack_ns"] == pytest.approx(SETUP)


def test_missing_synthesis_log_fails(run):
    (run / "1_synth.log").unlink()
    with pytest.raises(reports.ReportError):
        read(run)


def test_unconstrained_endpoints_are_listed(run):
    figures = read(run)
    assert figures["unconstrained_endpoints"] == UNCONSTRAINED
    assert len(figures["unconstrained"]) == UNCONSTRAINED


def test_unconstrained_count_that_disagrees_fails(run):
    path = run / "figures.rpt"
    text = path.read_text().replace(f"count {UNCONSTRAINED}", f"count {UNCONSTRAINED + 1}")
    path.write_text(text)
    with pytest.raises(reports.ReportError):
        read(run)
