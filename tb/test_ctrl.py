import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import (FallingEdge, First, ReadOnly, RisingEdge,
                             Timer)

from analog import field, level, start
from model import calibration, sequence
from model.loop import Ring, parameters_from

root = Path(__file__).resolve().parent.parent
corners = os.environ.get("LOGIC_CORNERS", "tt slow fast").split()

CTRL, RATIO, BAND, ICP, STATUS = range(5)
START, BYPASS, MANUAL, ENABLE = 1, 2, 4, 8
LOCK, LOR, CAL_DONE, CAL_ERROR, ON_BYPASS, RING_OK, BAD_RATIO, REF_PRESENT = (1 << bit for bit in range(8))

STEP_NAMES = ["idle", "bypass", "bias", "ring_count", "ring_check", "band_settle", "band_count",
              "band_decide", "low_settle", "low_count", "low_read", "high_settle", "high_count",
              "high_read", "trim", "divide", "final_settle", "lock_count", "lock_decide", "stop"]

REF_PERIOD_NS = 25
BYPASS_PERIOD_NS = 30
BUS_PERIOD_NS = 20
LOCK_WAIT_CYCLES = 1200


# the detector threshold may still be unmeasured, and only the cases that release the detector need it
def parameters_of(corner):
    path = root / "model" / "corners" / f"{corner}.json"
    return parameters_from(json.loads(path.read_text()), str(path), unmeasured=("pwd_threshold_s",))


def scaled_ring(parameters, scale):
    curves = field(parameters, "curves")
    return Ring({band: (np.asarray(vctrl), np.asarray(freq) * scale)
                 for band, (vctrl, freq) in curves.items()})


def tap_frequencies(ring, parameters, tap):
    vdd = field(parameters, "vdd")
    return np.array([ring.frequency(band, tap * vdd) for band in range(calibration.BANDS)])


# bus

async def write(dut, address, data):
    await FallingEdge(dut.bus_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.bus_clk)
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.bus_clk)
    dut.reg_addr.value = address
    await Timer(1, unit="ns")
    return int(dut.reg_rdata.value)


async def status(dut):
    return await read(dut, STATUS)


# monitors

class Monitor:
    """Rules that hold at every moment of every case."""

    def __init__(self, dut):
        self.dut = dut
        self.errors = []
        self.steps = []
        for watcher in (self.ring_stop, self.por_rise, self.lock_rise, self.frozen_on_ring,
                        self.tap_with_pump, self.step_trace):
            cocotb.start_soon(watcher())

    def fail(self, text):
        self.errors.append(f"{get_sim_time(unit='ns'):.1f} ns: {text}")

    async def ring_stop(self):
        while True:
            await FallingEdge(self.dut.en)
            await ReadOnly()
            if not int(self.dut.on_byp.value):
                self.fail("ring stopped while the output was on it")
            if not int(self.dut.por.value):
                self.fail("por low with the ring stopped")

    async def por_rise(self):
        while True:
            await RisingEdge(self.dut.por)
            await ReadOnly()
            if not int(self.dut.on_byp.value):
                self.fail("por asserted while the output was on the ring")

    async def lock_rise(self):
        while True:
            await RisingEdge(self.dut.lock)
            await ReadOnly()
            if int(self.dut.cal_error.value):
                self.fail("lock asserted with cal_error set")
            if not int(self.dut.cal_done.value):
                self.fail("lock asserted before cal_done")

    async def frozen_on_ring(self):
        names = ["band", "icp", "p", "s", "sel_lo", "sel_mid", "sel_hi", "en", "bias_en"]
        edges = [getattr(self.dut, name).value_change for name in names]
        while True:
            await First(*edges)
            await ReadOnly()
            if not int(self.dut.on_byp.value):
                changed = ", ".join(names)
                self.fail(f"ring controls ({changed}) changed while the output was on the ring")

    async def tap_with_pump(self):
        names = ["pfd_en", "sel_lo", "sel_mid", "sel_hi"]
        edges = [getattr(self.dut, name).value_change for name in names]
        while True:
            await First(*edges)
            await ReadOnly()
            taps = [name for name in names[1:] if level(getattr(self.dut, name), True)]
            if level(self.dut.pfd_en, False) and taps:
                self.fail(f"{', '.join(taps)} held with the detector released")
            if len(taps) > 1:
                self.fail(f"{', '.join(taps)} selected together")

    async def step_trace(self):
        previous = None
        while True:
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            step = int(self.dut.step.value)
            if step == previous:
                self.steps[-1][1] += 1
            else:
                self.steps.append([STEP_NAMES[step], 1])
            previous = step

    def trace(self):
        recent = ", ".join(f"{name} {cycles}" for name, cycles in self.steps[-8:])
        return f"last steps {recent}, cal_error {self.dut.cal_error.value}, lor {self.dut.lor.value}"

    def check(self, analog=None):
        errors = list(self.errors)
        if analog is not None:
            errors += analog.errors
        assert not errors, "; ".join(errors[:5])


# case set-up

async def bring_up(dut, corner="tt", ring=None, reference=True, **options):
    parameters = parameters_of(corner)
    if ring is None:
        ring = Ring(field(parameters, "curves"))
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    cocotb.start_soon(Clock(dut.bypass_clk, BYPASS_PERIOD_NS, unit="ns").start())
    cocotb.start_soon(Clock(dut.bus_clk, BUS_PERIOD_NS, unit="ns").start())
    analog = start(dut, parameters, ring, **options)
    if not reference:
        analog.stop_reference()
    await Timer(1, unit="us")
    dut.rst_n.value = 1
    await Timer(200, unit="ns")
    monitor = Monitor(dut)
    return parameters, ring, analog, monitor


async def run_sequence(dut, ratio, control=ENABLE):
    await write(dut, RATIO, ratio)
    await write(dut, CTRL, control | START)
    return get_sim_time(unit="ns")


async def wait_for(dut, signal, cycles=LOCK_WAIT_CYCLES):
    """True when the signal is high within the given reference cycles."""
    for _ in range(cycles):
        if int(signal.value):
            return True
        await Timer(REF_PERIOD_NS, unit="ns")
    return bool(int(signal.value))


def expected_codes(ring, parameters, ratio):
    target = ratio * calibration.F_REF
    low = tap_frequencies(ring, parameters, 0.35)
    high = tap_frequencies(ring, parameters, 0.65)
    reachable = [band for band in range(calibration.BANDS) if low[band] <= target <= high[band]]
    return low, high, reachable


def check_calibration(dut, ring, parameters, ratio):
    low, high, reachable = expected_codes(ring, parameters, ratio)
    band = int(dut.band.value)
    icp = int(dut.icp.value)
    assert reachable, f"no band reaches {ratio * 40} MHz in this ring"
    assert band in reachable, f"band {band} chosen, {reachable} reach N = {ratio}"
    nearest = calibration.nearest_band(tap_frequencies(ring, parameters, 0.50), ratio * calibration.F_REF)
    assert abs(band - nearest) <= 1, f"band {band} chosen, nearest is {nearest}"

    # counts as the logic makes them, one edge either way
    low_count = int(dut.low_count.value)
    high_count = int(dut.high_count.value)
    for count, frequency in ((low_count, low[band]), (high_count, high[band])):
        assert abs(count - calibration.trim_count(frequency)) <= 1, \
            f"trim count {count} against {calibration.trim_count(frequency)}"
    delta = high_count - low_count
    # the logic rounds halves up, calibration.pump_code to even
    exact = calibration.TRIM_K * ratio / delta
    allowed = {min(max(int(np.floor(exact + 0.5)) - 1, 0), 15), calibration.pump_code(delta, ratio)}
    assert icp in allowed, f"pump code {icp} from delta C = {delta}, expected {sorted(allowed)}"
    return band, icp, delta


def step_runs(monitor):
    """Steps from bypass to the release of detector and pump, as (name, cycles)."""
    runs = [tuple(run) for run in monitor.steps]
    names = [name for name, _ in runs]
    first = names.index("bypass")
    last = names.index("lock_count", first)
    return runs[first:last]


# cases

@cocotb.test()
@cocotb.parametrize(corner=corners, ratio=[16, 20, 25])
async def lock_at_corner(dut, corner, ratio):
    parameters, ring, analog, monitor = await bring_up(dut, corner)
    started = await run_sequence(dut, ratio)
    assert await wait_for(dut, dut.lock), "no lock"
    lock_time = get_sim_time(unit="ns") - started
    band, icp, delta = check_calibration(dut, ring, parameters, ratio)

    # hand-over to the ring and lock held
    for _ in range(100):
        await RisingEdge(dut.ref_clk)
    state = await status(dut)
    assert state & LOCK and state & CAL_DONE and not state & CAL_ERROR, f"STATUS {state:#04x}"
    assert not int(dut.on_byp.value), "output not on the ring"
    assert not int(dut.sel_lo.value) and not int(dut.sel_mid.value) and not int(dut.sel_hi.value)
    assert await read(dut, BAND) == band and await read(dut, ICP) == icp, "found codes not in BAND and ICP"
    dut._log.info("%s N = %d band %d icp %d delta C %d lock after %.2f us", corner, ratio, band, icp,
                  delta, lock_time / 1000)

    # steps as model/sequence.py gives them
    runs = step_runs(monitor)
    expected = list(sequence.STEPS[1:])
    assert runs == expected, f"steps {runs} differ from {expected}"
    monitor.check(analog)


@cocotb.test()
@cocotb.parametrize(direction=["slow", "fast"])
async def no_band_reaches(dut, direction):
    parameters = parameters_of("tt")
    base = Ring(field(parameters, "curves"))
    if direction == "slow":
        ratio = 25
        top = tap_frequencies(base, parameters, 0.65).max()
        ring = scaled_ring(parameters, 0.9 * ratio * calibration.F_REF / top)
    else:
        ratio = 16
        bottom = tap_frequencies(base, parameters, 0.35).min()
        ring = scaled_ring(parameters, 1.1 * ratio * calibration.F_REF / bottom)
    parameters, ring, analog, monitor = await bring_up(dut, "tt", ring)
    assert not expected_codes(ring, parameters, ratio)[2]
    await run_sequence(dut, ratio)
    assert await wait_for(dut, dut.cal_error, 700), "no cal_error"
    for _ in range(400):
        await RisingEdge(dut.bypass_clk)
        assert not int(dut.lock.value), "lock with no band reaching the ratio"
    state = await status(dut)
    assert state & CAL_ERROR and not state & LOCK and not state & CAL_DONE, f"STATUS {state:#04x}"
    assert int(dut.sel_byp.value) and int(dut.on_byp.value), "output left the bypass clock"
    assert not int(dut.pfd_en.value) and not int(dut.en.value), "ring or detector left running"
    monitor.check(analog)


@cocotb.test()
async def bad_ratio(dut):
    parameters, ring, analog, monitor = await bring_up(dut)
    await write(dut, RATIO, 22)
    assert await read(dut, RATIO) == 22
    for value in (15, 26, 0, 31, 255):
        await write(dut, RATIO, value)
        assert await read(dut, RATIO) == 22, f"RATIO took {value}"
        assert await status(dut) & BAD_RATIO, f"bad_ratio not set by {value}"
    await write(dut, RATIO, 16)
    assert await read(dut, RATIO) == 16 and not await status(dut) & BAD_RATIO
    await write(dut, RATIO, 40)
    await write(dut, CTRL, ENABLE | START)
    for _ in range(40):
        await RisingEdge(dut.ref_clk)
    assert 4 * int(dut.p.value) + int(dut.s.value) == 16, "the divider took a refused ratio"
    monitor.check(analog)


@cocotb.test()
@cocotb.parametrize(corner=corners[:1])
async def manual_mode(dut, corner):
    parameters, ring, analog, monitor = await bring_up(dut, corner)
    ratio = 21
    low, high, reachable = expected_codes(ring, parameters, ratio)
    band = reachable[len(reachable) // 2]
    delta = calibration.trim_difference(low[band], high[band])
    icp = calibration.pump_code(delta, ratio)
    await write(dut, BAND, band)
    await write(dut, ICP, icp)
    await run_sequence(dut, ratio, ENABLE | MANUAL)
    assert await wait_for(dut, dut.lock), "no lock in manual mode"
    assert int(dut.band.value) == band and int(dut.icp.value) == icp, "manual codes not used"
    names = {name for name, _ in monitor.steps}
    assert not names & {"band_count", "low_count", "high_count", "divide"}, f"calibration ran: {names}"
    assert await read(dut, BAND) == band and await read(dut, ICP) == icp
    monitor.check(analog)


@cocotb.test()
async def ratio_change_while_locked(dut):
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 18)
    assert await wait_for(dut, dut.lock), "no first lock"
    for _ in range(60):
        await RisingEdge(dut.ref_clk)
    assert not int(dut.on_byp.value)
    await run_sequence(dut, 24)
    assert await wait_for(dut, dut.sel_byp, 4), "start did not raise sel_byp"
    assert not int(dut.lock.value), "start did not clear lock"
    assert await wait_for(dut, dut.lock), f"no lock at the new ratio, {monitor.trace()}"
    assert 4 * int(dut.p.value) + int(dut.s.value) == 24
    check_calibration(dut, ring, parameters, 24)
    assert int(dut.div_count.value) == 32
    monitor.check(analog)


@cocotb.test()
async def reference_lost_and_back(dut):
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 20)
    assert await wait_for(dut, dut.lock), "no lock"
    for _ in range(100):
        await RisingEdge(dut.ref_clk)
    assert await status(dut) & REF_PRESENT

    # reference stops low
    await FallingEdge(dut.ref_clk)
    analog.stop_reference()
    for _ in range(200):
        await RisingEdge(dut.div_clk)
        await ReadOnly()
        if int(dut.lor.value):
            break
    cycles = analog.div_count_after_loss
    dut._log.info("lor after %d divider cycles", cycles)
    assert int(dut.lor.value), "no lor"
    assert cycles <= 8, f"lor after {cycles} divider cycles"
    assert int(dut.sel_byp.value) and not int(dut.pfd_en.value) and not int(dut.lock.value)
    for _ in range(20):
        await RisingEdge(dut.bypass_clk)
    assert int(dut.on_byp.value), "output not handed to bypass"
    state = await status(dut)
    assert state & LOR and not state & REF_PRESENT, f"STATUS {state:#04x} with the reference lost"

    # reference back, lor latched until start
    analog.start_reference()
    for _ in range(200):
        await RisingEdge(dut.ref_clk)
    state = await status(dut)
    assert state & LOR and state & REF_PRESENT and not state & LOCK, f"STATUS {state:#04x} with the reference back"
    await write(dut, CTRL, ENABLE | START)
    assert await wait_for(dut, dut.lock), "no lock after the restart"
    assert not await status(dut) & LOR
    monitor.check(analog)


@cocotb.test()
async def reference_absent_at_reset(dut):
    parameters, ring, analog, monitor = await bring_up(dut, reference=False)
    await write(dut, RATIO, 20)
    await write(dut, CTRL, ENABLE | START)
    for _ in range(100):
        await RisingEdge(dut.bypass_clk)
    state = await status(dut)
    assert not state & (REF_PRESENT | LOCK | LOR | CAL_DONE), f"STATUS {state:#04x}"
    assert state & ON_BYPASS
    for name in ("en", "bias_en", "pfd_en", "lock", "lor", "por", "sel_byp"):
        text = str(getattr(dut, name).value).lower()
        assert "x" not in text and "z" not in text, f"{name} = {text}"
    assert not int(dut.en.value) and int(dut.sel_byp.value) and int(dut.por.value)

    # the start request waits for the reference
    analog.start_reference()
    assert await wait_for(dut, dut.lock), "no lock once the reference arrived"
    assert await status(dut) & REF_PRESENT
    monitor.check(analog)


@cocotb.test()
@cocotb.parametrize(action=["reset", "disable"])
async def stop_while_on_ring(dut, action):
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 23)
    assert await wait_for(dut, dut.lock), "no lock"
    for _ in range(60):
        await RisingEdge(dut.ref_clk)
    assert not int(dut.on_byp.value) and int(dut.en.value)
    if action == "reset":
        dut.rst_n.value = 0
    else:
        await write(dut, CTRL, 0)
    assert await wait_for(dut, dut.sel_byp, 6), "sel_byp not raised"
    assert int(dut.en.value), "ring stopped at once"
    for _ in range(40):
        await RisingEdge(dut.bypass_clk)
    assert not int(dut.en.value) and not int(dut.bias_en.value), "ring not stopped"
    assert int(dut.on_byp.value) and int(dut.por.value)
    dut.rst_n.value = 1
    monitor.check(analog)


@cocotb.test()
async def long_lock_with_jitter(dut):
    parameters, ring, analog, monitor = await bring_up(dut, jitter_s=20e-12, seed=7)
    await run_sequence(dut, 25)
    assert await wait_for(dut, dut.lock), "no lock"
    lost = 0
    for _ in range(10000):
        await RisingEdge(dut.ref_clk)
        if not int(dut.lock.value) or int(dut.lor.value):
            lost += 1
    assert lost == 0, f"lock or lor wrong in {lost} of 10000 cycles"
    assert not await status(dut) & LOR
    tail = np.abs(np.array(analog.phases[-10000:]))
    dut._log.info("largest phase error over the last 10000 cycles %.1f ps", tail.max() * 1e12)
    monitor.check(analog)
