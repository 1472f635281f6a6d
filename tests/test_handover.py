import numpy as np
import pytest

from model.handover import BYPASS, RING, detect_cycles, edge_sides, missing_edge, pulse_ratios

NS = 1e-9
T_REF = 25 * NS
T_BYPASS = 15.45 * NS


def stopped_reference(cycles=6, start=150 * NS):
    return start + T_REF * np.arange(cycles)


def divider_after(start, edges, period=T_REF, skew=30e-12):
    return start + skew + period * np.arange(edges)


# loss-of-reference count

def test_missing_edge_is_one_period_after_the_last():
    assert missing_edge(stopped_reference()) == pytest.approx(150 * NS + 6 * T_REF)


def test_detect_counts_the_paired_edge_and_the_flagging_edge():
    ref = stopped_reference()
    div = divider_after(150 * NS, 16)
    flag = div[12] + 0.6 * NS
    assert detect_cycles(ref, div, flag) == 7


def test_detect_sees_a_divider_twice_as_fast():
    ref = stopped_reference()
    div = divider_after(150 * NS, 32, period=T_REF / 2)
    flag = div[12 * 2] + 0.6 * NS
    assert detect_cycles(ref, div, flag) == 14


def test_detect_counts_a_slowing_divider_by_its_edges():
    ref = stopped_reference()
    div = np.concatenate((divider_after(150 * NS, 7), 300 * NS + np.cumsum(np.linspace(26, 32, 8)) * NS))
    flag = div[10] + 0.5 * NS
    assert detect_cycles(ref, div, flag) == 5


def test_detect_with_reference_and_divider_swapped_fails():
    ref = stopped_reference()
    div = divider_after(150 * NS, 16)
    with pytest.raises(ValueError):
        detect_cycles(div, ref, div[12] + 0.6 * NS)


@pytest.mark.parametrize("ref, div, flag", [
    ([], divider_after(150 * NS, 16), 400 * NS),
    (stopped_reference()[:1], divider_after(150 * NS, 16), 400 * NS),
    (stopped_reference()[::-1], divider_after(150 * NS, 16), 400 * NS),
    (stopped_reference(), [], 400 * NS),
    (stopped_reference(), divider_after(150 * NS, 16), 200 * NS),
    (stopped_reference(), divider_after(150 * NS, 16), float("nan")),
    (stopped_reference(), divider_after(150 * NS, 4), 400 * NS),
])
def test_detect_refuses_missing_or_garbled_input(ref, div, flag):
    with pytest.raises(ValueError):
        detect_cycles(ref, div, flag)


# hand-over pulses

def handover_output(gap):
    """A 1 GHz ring at half duty, its last fall, then the bypass clock rising after the gap."""
    ring_rises = 400 * NS + NS * np.arange(12)
    edges = [each for rise in ring_rises[:10] for each in (rise, rise + 0.5 * NS)]
    first_bypass = edges[-1] + gap
    for index in range(4):
        edges += [first_bypass + index * T_BYPASS, first_bypass + (index + 0.5) * T_BYPASS]
    sides = [RING] * 20 + [BYPASS] * 8
    return np.array(edges), sides, ring_rises


def test_a_short_low_pulse_at_the_switch_is_held_against_the_bypass_period():
    edges, sides, ring = handover_output(7.0 * NS)
    ratios = pulse_ratios(edges, sides, ring, T_BYPASS)
    assert ratios.min() == pytest.approx(7.0 / 15.45)
    assert np.argmin(ratios) == 19
    assert ratios[0] == pytest.approx(0.5)
    assert ratios[-1] == pytest.approx(0.5)


def test_a_halved_bypass_period_shows():
    edges, sides, ring = handover_output(7.0 * NS)
    assert pulse_ratios(edges, sides, ring, T_BYPASS / 2).min() == pytest.approx(0.5)


def test_a_swapped_side_at_the_switch_shows():
    edges, sides, ring = handover_output(7.0 * NS)
    sides[19] = BYPASS
    assert pulse_ratios(edges, sides, ring, T_BYPASS).min() == pytest.approx(0.5 / 15.45)


def test_the_shortest_pulse_is_found_in_either_order():
    edges, sides, ring = handover_output(7.0 * NS)
    edges[3] = edges[2] + 0.42 * NS
    assert pulse_ratios(edges, sides, ring, T_BYPASS).min() == pytest.approx(0.42)
    edges, sides, ring = handover_output(7.0 * NS)
    edges[3] = edges[2] + 0.47 * NS
    edges[24] = edges[23] + 6.0 * NS
    assert pulse_ratios(edges, sides, ring, T_BYPASS).min() == pytest.approx(6.0 / 15.45)


def test_a_slowing_ring_is_judged_against_its_own_period():
    ring = 400 * NS + np.cumsum(np.linspace(1.0, 1.2, 12)) * NS
    edges = np.array([each for rise in ring[:10] for each in (rise, rise + 0.55 * NS)])
    ratios = pulse_ratios(edges, [RING] * edges.size, ring, T_BYPASS)
    assert ratios[-1] == pytest.approx(0.55 / 1.175, rel=0.01)
    assert ratios[0] == pytest.approx(0.55 / 1.02, rel=0.01)


@pytest.mark.parametrize("change", ["unsorted", "short_sides", "unknown_side", "nan", "no_period", "outside"])
def test_pulses_refuse_missing_or_garbled_input(change):
    edges, sides, ring = handover_output(7.0 * NS)
    period = T_BYPASS
    if change == "unsorted":
        edges[[4, 5]] = edges[[5, 4]]
    elif change == "short_sides":
        sides = sides[:-1]
    elif change == "unknown_side":
        sides[3] = "vco"
    elif change == "nan":
        edges[6] = np.nan
    elif change == "no_period":
        period = 0.0
    elif change == "outside":
        ring = ring[:3]
    with pytest.raises(ValueError):
        pulse_ratios(edges, sides, ring, period)


# which clock made each edge

def test_sides_follow_the_enables_and_hold_through_a_gap():
    edges = np.array([1, 2, 3, 4]) * NS
    assert edge_sides(edges, [1.8, 0.0, 0.0, 0.0], [0.0, 0.0, 1.8, 1.8], 0.9) == [RING, RING, BYPASS, BYPASS]


@pytest.mark.parametrize("ring_enable, bypass_enable", [
    ([1.8, 1.8, 0.0, 0.0], [0.0, 1.8, 1.8, 1.8]),
    ([0.0, 1.8, 0.0, 0.0], [0.0, 0.0, 1.8, 1.8]),
    ([1.8, 0.0, 0.0], [0.0, 0.0, 1.8]),
])
def test_sides_refuse_both_or_no_enable_or_missing_samples(ring_enable, bypass_enable):
    with pytest.raises(ValueError):
        edge_sides(np.array([1, 2, 3, 4]) * NS, ring_enable, bypass_enable, 0.9)
