import json
from pathlib import Path

import pytest

from model import calibration, sequence
from model.control import (BAND, BYPASS, CTRL, ENABLE, LOCK, ON_BYPASS, RATIO, REF_PRESENT, START, STATUS,
                           BAD_RATIO, CAL_DONE, Control, HeldRing, cooling_scale, no_band_scale)
from model.loop import Loop, Ring, parameters_from

ROOT = Path(__file__).resolve().parent.parent


def tt():
    data = json.loads((ROOT / "model" / "corners" / "tt.json").read_text())
    return data, parameters_from(data, "tt.json")


def started(ratio, outcome=None):
    """The tt corner's register model 1 us after power-up, with ratio written and a start taken."""
    _, parameters = tt()
    control = Control(parameters, Ring(parameters.curves), outcome=outcome)
    control.advance(1_000_000)
    control.write(RATIO, ratio)
    control.write(CTRL, ENABLE | START)
    return control


def test_status_reaches_the_bus_two_cycles_late():
    _, parameters = tt()
    control = Control(parameters, Ring(parameters.curves))

    # the fourth falling reference edge at 112.5 ns toggles the count's bit 2, ref_present rises
    # three bypass cycles later at 202.5 ns, is taken at the bus edges of 220 and 240 ns and is
    # read 1 ns after the next fall
    reads = []
    while control.now < 300_000:
        present = control.read(STATUS) & REF_PRESENT
        reads.append((control.now, present))
    first = next(time for time, present in reads if present)
    assert first == 251_000
    assert all(not present for time, present in reads if time < first)

def test_refused_ratio_keeps_the_register():
    _, parameters = tt()
    control = Control(parameters, Ring(parameters.curves))
    control.write(RATIO, 26)
    assert control.read(RATIO) == 20 and control.read(STATUS) & BAD_RATIO
    control.write(RATIO, 16)
    assert control.read(RATIO) == 16 and not control.read(STATUS) & BAD_RATIO


def test_lock_rises_at_the_end_of_the_second_good_window():
    _, parameters = tt()
    ring = Ring(parameters.curves)
    control = Control(parameters, ring)
    control.advance(1_000_000)
    control.write(RATIO, 20)
    control.write(CTRL, ENABLE | START)
    while not control.cal_done:
        control.advance(control.now + 25_000)
    released = control.released_at

    # the same loop from the same start, stepped on its own
    band, code = control.band, control.icp
    loop = Loop(ring, band, code, parameters, 20)
    vctrl = 0.5 * parameters.vdd
    loop.vctrl = loop.vzero = vctrl
    loop.phase = parameters.divider_latency_s + 20 / ring.frequency(band, vctrl) - parameters.t_ref
    acquired = loop.acquire(parameters.pwd_threshold_s - parameters.reset_pulse_s, 400, 72)
    assert acquired is not None
    expected = released + sequence.lock_cycles(acquired) * 25_000

    while not control.lock_state:
        control.advance(control.now + 1_000)
    assert expected - 1_000 < control.now <= expected
    control.wait(2)
    assert control.read(STATUS) & (LOCK | CAL_DONE) == LOCK | CAL_DONE


def test_output_leaves_bypass_only_after_lock():
    control = started(16)
    seen = []
    for _ in range(1000):
        control.wait(10)
        seen.append(control.read(STATUS))
    first_ring = next(index for index, status in enumerate(seen) if not status & ON_BYPASS)
    assert seen[first_ring] & LOCK and all(status & ON_BYPASS for status in seen[:first_ring])
    assert control.read(BAND) in {band for band, _ in calibration.calibration_outcomes(
        *(control.tap_frequencies(tap) for tap in (0.35, 0.50, 0.65)), 16)}


def test_bypass_cleared_with_a_start_holds_the_select():
    _, parameters = tt()
    control = Control(parameters, Ring(parameters.curves))
    control.advance(1_000_000)
    control.write(RATIO, 20)
    control.write(CTRL, ENABLE | BYPASS | START)
    while not control.lock_state:
        control.advance(control.now + 25_000)
    control.wait(20)
    assert control.pll_selected and control.selected_bypass

    control.write(CTRL, ENABLE | START)
    selects = []
    while control.lock_state or not control.cal_done:
        control.advance(control.now + 1_000)
        selects.append(control.selected_bypass)
    while not control.lock_state:
        control.advance(control.now + 1_000)
        selects.append(control.selected_bypass)
    assert all(selects[:-1]), "the select left the bypass clock before the new lock"
    assert not control.bypass_ref and not selects[-1]


def test_start_without_enable_is_not_taken():
    _, parameters = tt()
    control = Control(parameters, Ring(parameters.curves))
    control.advance(1_000_000)
    control.write(CTRL, ENABLE)
    control.wait(10)
    control.write(CTRL, START)
    control.wait(40)
    assert control.step == "idle" and not control.ring_running


# with the reference stopped the disable and the start reach the reference domain together, and
# the start, taken on its own enable, clears the flags before the stop step
def test_start_cancelled_while_the_reference_is_absent():
    control = started(20)
    while not control.lock_state:
        control.advance(control.now + 25_000)
    control.stop_reference()
    control.write(CTRL, ENABLE | START)
    control.write(CTRL, 0)
    control.start_reference(5_000)
    control.advance(control.now + 3_000_000)
    assert control.step == "idle" and not control.ring_running
    assert not control.read(STATUS) & (LOCK | CAL_DONE)


def test_held_ring_stops_at_the_measured_points():
    _, parameters = tt()
    ring = Ring(parameters.curves)
    held = HeldRing(ring, 0.8)
    volts, _ = ring.curves[11]
    assert held.frequency(11, volts[-1] + 0.3) == pytest.approx(0.8 * ring.frequency(11, volts[-1]))
    assert held.frequency(11, volts[0] - 0.3) == pytest.approx(0.8 * ring.frequency(11, volts[0]))
    assert held.frequency(11, 0.9) == pytest.approx(0.8 * ring.frequency(11, 0.9))


def test_no_band_scale_leaves_every_band_short():
    _, parameters = tt()
    ring = Ring(parameters.curves)
    slowed = HeldRing(ring, no_band_scale(ring, parameters.vdd, 25))
    top = max(slowed.frequency(band, 0.65 * parameters.vdd) for band in range(calibration.BANDS))
    assert top == pytest.approx(0.9 * 25 * calibration.F_REF, rel=1e-9)


def test_cooling_scale_of_band_11_at_tt():
    data, _ = tt()
    ends = data["window_ends_hz"]
    assert cooling_scale(ends, 11, 27.0, -40) == pytest.approx(ends["-40"]["11"][1] / ends["27"]["11"][1])
    assert cooling_scale(ends, 11, 27.0, -40) < 1 < cooling_scale(ends, 11, 27.0, 125)
    with pytest.raises(ValueError, match="band 0"):
        cooling_scale(ends, 0, 27.0, -40)


def calibrated(outcome):
    """Band and pump code that a start at N = 16 on the tt corner file leaves in the registers."""
    control = started(16, outcome)
    while not control.cal_done:
        control.advance(control.now + 25_000)
    return control.band, control.icp


def test_calibration_takes_a_given_outcome_that_the_counts_reach():
    control = started(16)
    reachable = calibration.calibration_outcomes(*(control.tap_frequencies(tap) for tap in (0.35, 0.50, 0.65)), 16)
    floor = calibrated(None)
    assert floor in reachable
    other = sorted(pair for pair in reachable if pair != floor and pair[1] is not None)[0]
    assert calibrated({16: other}) == other


def test_calibration_refuses_an_outcome_that_the_counts_cannot_reach():
    with pytest.raises(ValueError, match="not among the outcomes"):
        calibrated({16: (15, 0)})
