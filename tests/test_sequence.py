import re
from pathlib import Path

import numpy as np
import pytest

from model import calibration, sequence
from model.loop import Ring, load_parameters

ROOT = Path(__file__).resolve().parent.parent
WINDOW = sequence.LOCK_WINDOW + sequence.LOCK_DRAIN
LONG = (0.0, 0.1)


def localparams():
    text = (ROOT / "rtl" / "ctrl.sv").read_text()
    return {name: int(value) for name, value in re.findall(r"^\s*localparam\s+(\w+)\s*=\s*(\d+)\s*;", text, re.M)}


def pulses_at(*comparisons, length=200):
    return [LONG if index in comparisons else None for index in range(length)]


# counts shared with ctrl.sv

def test_steps_follow_the_logic():
    rtl = localparams()
    steps = dict(sequence.STEPS)
    pairs = [("bias_cycles", steps["bias"]), ("ring_settle_cycles", steps["ring_settle"]),
             ("ring_cycles", steps["ring_count"]), ("drain_cycles", steps["ring_check"]),
             ("band_settle_cycles", steps["band_settle"]), ("band_count_cycles", steps["band_count"]),
             ("trim_settle_cycles", steps["low_settle"]), ("trim_settle_cycles", steps["high_settle"]),
             ("trim_count_cycles", steps["low_count"]), ("trim_count_cycles", steps["high_count"]),
             ("drain_cycles", steps["low_read"]), ("drain_cycles", steps["high_read"]),
             ("divide_cycles", steps["divide"]), ("final_settle_cycles", steps["final_settle"]),
             ("band_trials", sequence.BAND_TRIALS), ("lock_count_cycles", sequence.LOCK_WINDOW),
             ("drain_cycles", sequence.LOCK_DRAIN), ("lock_windows", sequence.LOCK_WINDOWS),
             ("held_cycles", sequence.HELD_BYPASS_CYCLES)]
    for name, cycles in pairs:
        assert rtl[name] == cycles, f"{name} is {rtl[name]} in ctrl.sv and {cycles} in the model"
    assert steps["band_decide"] == rtl["drain_cycles"] + rtl["decide_cycles"]
    names = [name for name, _ in sequence.STEPS]
    assert names.count("band_count") == rtl["band_trials"]


def test_calibration_follows_the_logic():
    rtl = localparams()
    assert calibration.BAND_WINDOW == rtl["band_count_cycles"]
    assert calibration.BAND_TRIALS == rtl["band_trials"]
    assert calibration.TRIM_CYCLES == rtl["trim_count_cycles"]
    assert calibration.TRIM_K == rtl["gain_numerator"]


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_band_count_resolves_the_closest_bands(corner):
    parameters = load_parameters(ROOT / "model" / "corners" / f"{corner}.json")
    ring = Ring(parameters.curves)
    middle = np.array([ring.frequency(band, 0.5 * parameters.vdd) for band in range(calibration.BANDS)])
    assert 1 / calibration.BAND_WINDOW < np.min(middle[1:] / middle[:-1] - 1)


def test_release_is_the_sum_of_the_steps():
    assert sequence.release_cycles() == sum(cycles for _, cycles in sequence.STEPS) == 393


# lock windows

def test_clean_loop_locks_after_two_windows():
    assert sequence.lock_rise([None] * 100) == sequence.LOCK_WINDOWS * WINDOW
    assert sequence.lock_cycles(0) == sequence.LOCK_WINDOWS * WINDOW


def test_long_pulse_spoils_the_windows_that_see_its_flag():
    # a pulse at comparison k is compared at edge k + 2 and holds pw_long_event at edges k + 5
    # and k + 6, so a flag across the window's end spoils the next window too
    last_alone = WINDOW - 6
    assert sequence.lock_rise(pulses_at(last_alone)) == 3 * WINDOW
    assert sequence.lock_rise(pulses_at(last_alone + 1)) == 4 * WINDOW
    assert sequence.lock_rise(pulses_at(last_alone + 2)) == 4 * WINDOW
    assert sequence.lock_rise(pulses_at(2 * WINDOW - 6)) == 4 * WINDOW
    assert sequence.lock_rise(pulses_at(2 * WINDOW - 5)) == 5 * WINDOW


def test_pulse_inside_the_clear_is_not_seen():
    # the first pulse's clear covers the two cycles after its flag reaches pw_clr
    first = WINDOW - 6
    assert sequence.lock_rise(pulses_at(first + 3)) == 4 * WINDOW
    assert sequence.lock_rise(pulses_at(first, first + 3)) == 3 * WINDOW
    assert sequence.lock_rise(pulses_at(first, first + 4)) == 4 * WINDOW


def test_slipped_divider_spoils_its_window():
    # a divider a whole period late from comparison 10 on, with no long pulse
    edges = [0.0 if index < 10 else 1.0 for index in range(200)]
    assert sequence.lock_rise([None] * 200, edges) == 3 * WINDOW
    early = [0.0 if index < 10 else -1.0 for index in range(200)]
    assert sequence.lock_rise([None] * 200, early) == 3 * WINDOW


def test_first_edge_outside_the_gate():
    # a divider edge more than half a period early before the gate opens is not counted
    edges = [-0.6] + [0.0] * 199
    assert sequence.lock_rise([None] * 200, edges) == 3 * WINDOW


def test_lock_held_to_the_end():
    pulses = pulses_at(150)
    assert sequence.lock_rise(pulses) == sequence.LOCK_WINDOWS * WINDOW
    assert sequence.lock_rise(pulses, hold=True) is None
    assert sequence.lock_rise([None] * 200, hold=True) == sequence.LOCK_WINDOWS * WINDOW


def test_no_lock_within_the_comparisons():
    assert sequence.lock_rise(pulses_at(*range(200))) is None
    assert sequence.lock_rise([None] * (WINDOW + 10)) is None


def test_mismatched_edges_refused():
    with pytest.raises(ValueError):
        sequence.lock_rise([None] * 10, [0.0] * 9)
    with pytest.raises(ValueError):
        sequence.lock_cycles(-1)


def stepped(pulses, edges=None, lor_from=None):
    """Each decision of LockWindows as (edge, good, lock), with every comparison given before
    the edge that needs it."""
    detector = sequence.LockWindows()
    edges = edges or [0.0] * len(pulses)
    decisions = []
    for index, (pulse, edge) in enumerate(zip(pulses, edges)):
        detector.compare(pulse, edge)
        if index + 1 >= len(pulses) - sequence.FIRST_COMPARISON:
            break
        good = detector.step(lor=lor_from is not None and detector.edge + 1 >= lor_from)
        if good is not None:
            decisions.append((detector.edge, good, detector.lock))
    return decisions


def test_stepped_windows_agree_with_lock_rise():
    cases = [pulses_at(WINDOW - 5), pulses_at(2 * WINDOW - 5), pulses_at(3, 30, 31, 47), pulses_at(*range(60))]
    for pulses in cases:
        rise = next(edge for edge, good, lock in stepped(pulses) if lock)
        assert rise == sequence.lock_rise(pulses)
    edges = [0.0 if index < 10 else 1.0 for index in range(200)]
    rise = next(edge for edge, good, lock in stepped([None] * 200, edges) if lock)
    assert rise == sequence.lock_rise([None] * 200, edges) == 3 * WINDOW


def test_lock_falls_on_a_bad_window_and_comes_back_after_two():
    # the flag of comparison 100 is seen at edge 105, in the sixth window
    decisions = stepped(pulses_at(5 * WINDOW))
    assert [edge for edge, _, _ in decisions] == [WINDOW * count for count in range(1, len(decisions) + 1)]
    assert [good for _, good, _ in decisions[:8]] == [True, True, True, True, True, False, True, True]
    assert [lock for _, _, lock in decisions[:8]] == [False, True, True, True, True, False, False, True]


def test_lor_spoils_the_window_it_ends():
    decisions = stepped([None] * 200, lor_from=3 * WINDOW)
    assert [good for _, good, _ in decisions[:5]] == [True, True, False, False, False]
    assert not decisions[-1][2]


# detector pulses

def test_pulse_past_the_threshold():
    t_ref, threshold, reset = 25e-9, 1.5e-9, 0.4e-9
    short, late, early = sequence.detector_pulses([1.0e-9, 5e-9, -3e-9], t_ref, threshold, reset)
    assert short is None
    assert late == pytest.approx((threshold / t_ref, (5e-9 + reset) / t_ref))
    # an early divider's pulse is taken from the reference edge on
    assert early == pytest.approx((0.0, reset / t_ref))
    assert sequence.detector_pulses([1.2e-9], t_ref, threshold, reset) == [pytest.approx((0.06, 0.064))]
