import json
from pathlib import Path

import numpy as np
import pytest

from model import calibration, sequence
from model.control import (BAND, BYPASS, CAL_ERROR, CTRL, ENABLE, ICP, LOCK, LOR, ON_BYPASS, RATIO, REF_PRESENT,
                           RING_OK, START, STATUS, BAD_RATIO, CAL_DONE, Control, HeldRing, cooling_scale,
                           no_band_scale, plan)
from model.loop import Loop, Ring, parameters_from

REQUEST_SYNC_CYCLES = 2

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
    band, code = control.loop.band, control.loop.code
    loop = Loop(ring, band, code, parameters, 20)
    vctrl = 0.5 * parameters.vdd
    loop.vctrl = loop.vzero = vctrl
    loop.phase = parameters.divider_latency_s + 20 / ring.frequency(band, vctrl) - parameters.t_ref
    phases = np.concatenate([[loop.phase], loop.run(400)])
    pulses = sequence.detector_pulses(phases, parameters.t_ref, parameters.pwd_threshold_s, parameters.reset_pulse_s)
    rise = sequence.lock_rise(pulses, list(phases / parameters.t_ref))
    assert rise is not None
    expected = released + rise * 25_000

    while not control.lock_state:
        control.advance(control.now + 1_000)
    assert expected - 1_000 < control.now <= expected
    control.wait(2)
    assert control.read(STATUS) & (LOCK | CAL_DONE) == LOCK | CAL_DONE


class ScriptedLoop:
    """Stands in for the loop after lock, with the phase of every later comparison given."""

    def __init__(self, phases):
        self.phases = iter(phases)
        self.phase = 0.0

    def step(self):
        self.phase = next(self.phases)
        return self.phase


def test_long_pulse_late_in_a_window_spoils_the_next():
    control = started(20)
    while not control.lock_state:
        control.advance(control.now + 25_000)
    control.catch_up(control.now)

    # the flag of the comparison at edge end - 2 reaches the window logic at edges end + 1 and
    # end + 2, so the window after the one that holds the pulse fails
    window = sequence.LOCK_WINDOW + sequence.LOCK_DRAIN
    edge = (control.now - control.released_at) // control.t_ref
    end = (edge // window + 2) * window
    late = end - 2 - sequence.FIRST_COMPARISON
    first = control.cycles + 1
    control.loop = ScriptedLoop(5e-9 if index == late else 0.0 for index in range(first, first + 1000))

    locks = []
    for count in range(4):
        control.advance(control.released_at + (end + count * window) * control.t_ref + 1_000)
        locks.append(control.lock_state)
    assert locks == [True, False, False, True]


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


def calibrated(outcome, starts=1, ratio=16):
    """Band and pump code that each of the given number of starts at the ratio on the tt corner
    file leaves in the registers."""
    control = started(ratio, outcome)
    found = []
    for start in range(starts):
        if start:
            control.write(CTRL, ENABLE | START)
            while control.cal_done:
                control.advance(control.now + 25_000)
        while not control.cal_done:
            control.advance(control.now + 25_000)
        control.wait(4)
        found.append((control.read(BAND), control.read(ICP)))
    return found


def reachable_at(ratio):
    control = started(ratio)
    return calibration.calibration_outcomes(*(control.tap_frequencies(tap) for tap in (0.35, 0.50, 0.65)), ratio)


# the lowest ratio at which the tt corner file's counts can reach more than one outcome
SEVERAL = next(ratio for ratio in range(16, 26) if len(reachable_at(ratio)) > 1)


def test_calibration_takes_a_given_outcome_that_the_counts_reach():
    reachable = reachable_at(SEVERAL)
    floor, = calibrated(None, ratio=SEVERAL)
    assert floor in reachable
    other = sorted(pair for pair in reachable if pair != floor and pair[1] is not None)[0]
    assert calibrated({SEVERAL: other}, starts=2, ratio=SEVERAL) == [other, other]


def test_calibrations_take_a_list_of_outcomes_in_order():
    reachable = reachable_at(SEVERAL)
    floor, = calibrated(None, ratio=SEVERAL)
    other = sorted(pair for pair in reachable if pair != floor and pair[1] is not None)[0]
    assert calibrated({SEVERAL: [other, floor]}, starts=2, ratio=SEVERAL) == [other, floor]
    assert calibrated({SEVERAL: [floor, other]}, starts=3, ratio=SEVERAL) == [floor, other, other]


def test_calibration_refuses_an_outcome_that_the_counts_cannot_reach():
    with pytest.raises(ValueError, match="not among the outcomes"):
        calibrated({16: (15, 0)})
    floor, = calibrated(None)
    with pytest.raises(ValueError, match=r"\(15, 0\) for N = 16 are not among the outcomes"):
        calibrated({16: [floor, (15, 0)]}, starts=2)


# reference gaps during calibration

GAP_PS = 200_000


def group_cycles(*names):
    steps = dict(sequence.STEPS)
    return sum(steps[name] for name in names)


def released(ratio=16, gaps=(), bypass_hz=1e9 / 30):
    """The tt model started at the given ratio with gaps armed, run to cal_done or cal_error, with
    the STATUS read every bus poll on the way."""
    _, parameters = tt()
    control = Control(parameters, Ring(parameters.curves), bypass_hz=bypass_hz)
    for step, cycles, count in gaps:
        control.gap(step, cycles, GAP_PS, count)
    control.advance(1_000_000)
    control.write(RATIO, ratio)
    control.write(CTRL, ENABLE | START)
    reads = []
    for _ in range(2000):
        control.wait(16)
        reads.append(control.read(STATUS))
        if control.cal_done or control.cal_error:
            break
    control.wait(4)
    return control, reads


def bias_runs(control):
    return [name for _, name in control.stages].count("bias")


@pytest.mark.parametrize("step, cycles", [("band_count", 1), ("band_decide", 0)])
def test_gap_at_either_end_of_the_gate_repeats(step, cycles):
    plain, _ = released()
    gapped, _ = released(gaps=[(step, cycles, 1)])
    assert gapped.released_edge - plain.released_edge == group_cycles("band_settle", "band_count", "band_decide")


def test_gap_in_the_band_count_repeats_the_trial():
    plain, _ = released()
    gapped, reads = released(gaps=[("band_count", 10, 1)])
    assert gapped.released_edge - plain.released_edge == group_cycles("band_settle", "band_count", "band_decide")
    assert (gapped.read(BAND), gapped.read(ICP)) == (plain.read(BAND), plain.read(ICP))
    assert bias_runs(gapped) == 1 and gapped.gaps == 1
    names = [name for _, name in gapped.stages]
    assert names[names.index("band_count") + 2:names.index("band_count") + 4] == ["band_settle", "band_count"]
    assert all(status & REF_PRESENT and not status & LOR for status in reads)


@pytest.mark.parametrize("step, read", [("low_count", "low_read"), ("high_count", "high_read")])
def test_gap_in_a_trim_count_repeats_that_trim(step, read):
    plain, _ = released()
    gapped, reads = released(gaps=[(step, 10, 1)])
    settle = step.replace("count", "settle")
    assert gapped.released_edge - plain.released_edge == group_cycles(settle, step, read)
    assert (gapped.read(BAND), gapped.read(ICP)) == (plain.read(BAND), plain.read(ICP))
    assert bias_runs(gapped) == 1
    assert all(status & REF_PRESENT and not status & LOR for status in reads)


# the gate opens on the falling edge after the count's first edge and closes on the one after
# the read's first edge
@pytest.mark.parametrize("step, cycles", [("ring_count", 2), ("band_settle", 2), ("band_count", 0),
                                          ("band_decide", 1), ("low_read", 1), ("divide", 2)])
def test_gap_outside_a_count_gate_only_pauses(step, cycles):
    plain, _ = released()
    gapped, _ = released(gaps=[(step, cycles, 1)])
    assert gapped.released_edge == plain.released_edge
    assert [name for _, name in gapped.stages] == [name for _, name in plain.stages]
    assert gapped.released_at > plain.released_at


@pytest.mark.parametrize("step", sorted({name for name, _ in plan(manual=False)}))
def test_gap_with_ref_present_high_never_restarts_from_bias(step):
    gapped, reads = released(gaps=[(step, 1, 1)])
    assert gapped.cal_done and bias_runs(gapped) == 1
    assert all(status & REF_PRESENT and not status & LOR for status in reads)


def test_fourth_gap_ends_in_cal_error():
    plain, _ = released()
    three, _ = released(gaps=[("low_count", 10, 3)])
    assert three.cal_done and three.released_edge - plain.released_edge == 3 * group_cycles(
        "low_settle", "low_count", "low_read")
    four, reads = released(gaps=[("low_count", 10, 4)])
    assert four.cal_error and not four.cal_done and four.step == "idle" and not four.ring_running
    assert four.read(STATUS) & (CAL_ERROR | RING_OK | REF_PRESENT | LOR) == CAL_ERROR | REF_PRESENT
    assert bias_runs(four) == 1


def test_gaps_in_different_counts_add_up_to_the_fourth():
    four, _ = released(gaps=[("band_count", 10, 2), ("low_count", 10, 1), ("high_count", 10, 1)])
    assert four.cal_error and four.gaps == 4


def test_long_loss_during_calibration_raises_lor():
    _, parameters = tt()
    control = Control(parameters, Ring(parameters.curves))
    control.gap("band_count", 10, 3_000_000)
    control.advance(1_000_000)
    control.write(RATIO, 16)
    control.write(CTRL, ENABLE | START)
    control.wait(175)
    assert control.reference is False
    assert control.read(STATUS) & (LOR | REF_PRESENT | CAL_DONE | CAL_ERROR) == LOR
    control.wait(400)
    state = control.read(STATUS)
    assert state & (LOR | REF_PRESENT | CAL_DONE | RING_OK) == LOR | REF_PRESENT
    assert control.step == "idle" and not control.ring_running and bias_runs(control) == 1


# disable

def locked(bypass_hz, control_word=ENABLE):
    _, parameters = tt()
    control = Control(parameters, Ring(parameters.curves), bypass_hz=bypass_hz)
    control.advance(1_000_000)
    control.write(RATIO, 20)
    control.write(CTRL, control_word | START)
    while not control.lock_state:
        control.advance(control.now + 25_000)
    return control


def trace_disable(control):
    """Times of each change of the select, on_byp and the step after CTRL = 0, to the stop."""
    control.write(CTRL, 0)
    written = control.write_edge
    seen = [(written, control.selected_bypass, control.on_bypass, control.step)]
    while control.step != "idle" and control.now < written + 5_000_000:
        control.advance(control.now + 1_000)
        state = (control.selected_bypass, control.on_bypass, control.step)
        if state != seen[-1][1:]:
            seen.append((control.now, *state))
    return written, seen


@pytest.mark.parametrize("bypass_ns", [10, 11, 12, 30])
def test_disable_on_the_ring_stops_it_after_the_held_count(bypass_ns):
    control = locked(1e9 / bypass_ns)
    control.wait(40)
    assert not control.on_bypass
    written, seen = trace_disable(control)
    selected = next(time for time, select, _, _ in seen if select)
    on_bypass = next(time for time, _, on, _ in seen if on)
    idle = seen[-1][0]
    control.wait(4)
    assert seen[-1][3] == "idle" and control.read(STATUS) & (LOCK | ON_BYPASS | RING_OK) == ON_BYPASS

    # the bypass domain's own select comes within its synchroniser and one more edge
    assert selected - written <= (REQUEST_SYNC_CYCLES + 2) * bypass_ns * 1000
    assert idle - on_bypass >= (2 + sequence.HELD_BYPASS_CYCLES + 1) * bypass_ns * 1000


@pytest.mark.parametrize("bypass_ns", [10, 11, 12])
def test_disable_with_bypass_forced_keeps_the_select(bypass_ns):
    control = locked(1e9 / bypass_ns, ENABLE | BYPASS)
    control.wait(40)
    assert control.on_bypass and control.pll_selected
    _, seen = trace_disable(control)
    assert all(select and on for _, select, on, _ in seen)
    assert seen[-1][3] == "idle" and not control.ring_running


# found codes against bus writes

def test_found_codes_survive_a_write_in_every_bus_cycle_around_cal_done():
    first, _ = released()
    found = (first.loop.band, first.loop.code)
    assert found != (8, 8)
    due = (first.released_at // first.t_bus + 3) * first.t_bus

    # a write to BAND or ICP in the copy's own cycle loses to the copy, and one after it stands
    for offset in range(-4, 6):
        for address, value in ((RATIO, 20), (BAND, 3), (ICP, 3)):
            control = started(16)
            control.advance(due + (offset - 1) * control.t_bus)
            control.write(address, value)
            control.wait(8)
            expected = list(found)
            if address != RATIO and offset > 0:
                expected[address - BAND] = value
            assert [control.read(BAND), control.read(ICP)] == expected, f"write of {value} to {address} at {offset}"
