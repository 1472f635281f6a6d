import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import edges, jitter  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_ratio_bits_give_four_p_plus_s():
    for ratio in range(16, 26):
        bits = edges.ratio_bits(ratio)
        prescale = 4 * bits["p2"] + 2 * bits["p1"] + bits["p0"]
        assert 4 * prescale + 2 * bits["s1"] + bits["s0"] == ratio
    assert edges.ratio_bits(25) == {"p2": 1, "p1": 1, "p0": 0, "s1": 0, "s0": 1}


def test_only_nodes_that_drive_a_gate_are_timed():
    cells = edges.circuits((CASES / "edges_chain.spice").read_text())
    names = ["a", "b", "xdut.mid", "xdut.stack", "xdut.xfirst.y", "xload.y", "c"]
    assert edges.timing_nodes(cells, names) == ["a", "b", "xdut.mid"]


def test_quoted_parameters_do_not_hide_the_cell():
    cells = edges.circuits((CASES / "edges_chain.spice").read_text())
    assert cells["inv"][1][0] == ("xmp", ["y", "a", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8")


def test_noise_totals_split_flicker_from_the_rest():
    flicker, thermal = edges.noise_totals(CASES / "edge_noise_totals.txt")
    assert flicker == pytest.approx(9e-16)
    assert thermal == pytest.approx(25e-16 - 9e-16)


def test_noise_totals_without_a_total_cannot_be_read(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("inoise_total = 1e-3\n")
    with pytest.raises(jitter.JitterError):
        edges.noise_totals(path)
