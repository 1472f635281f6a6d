import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.simtime import get_sim_time
from cocotb.triggers import (FallingEdge, First, ReadOnly, RisingEdge,
                             Timer)

from analog import field, level, start
from bus import write
from model import calibration, sequence
from model.loop import Ring, corner_file, parameters_from

root = Path(__file__).resolve().parent.parent
corners = os.environ.get("LOGIC_CORNERS", "tt slow fast").split()

CTRL, RATIO, BAND, ICP, STATUS = range(5)
START, BYPASS, MANUAL, ENABLE = 1, 2, 4, 8
LOCK, LOR, CAL_DONE, CAL_ERROR, ON_BYPASS, RING_OK, BAD_RATIO, REF_PRESENT = (1 << bit for bit in range(8))

STEP_NAMES = ["idle", "bypass", "bias", "ring_settle", "ring_count", "ring_check", "band_settle",
              "band_count", "band_decide", "low_settle", "low_count", "low_read", "high_settle",
              "high_count", "high_read", "trim", "divide", "final_settle", "lock_count",
              "lock_decide", "stop"]

OUTPUTS = ["reg_rdata", "lock", "lor", "bias_en", "en", "pfd_en", "sel_lo", "sel_mid", "sel_hi",
           "band", "icp", "p", "s", "div_rst", "sel_byp", "por", "pw_clr"]
RING_SIDE = ["band", "icp", "p", "s", "sel_lo", "sel_mid", "sel_hi", "en", "bias_en", "pfd_en",
             "div_rst", "por"]

REF_PERIOD_NS = 25
BYPASS_PERIOD_NS = 30
SLOWEST_BYPASS_NS = 1e9 / sequence.SLOWEST_BYPASS_HZ
BUS_PERIOD_NS = 20
LOCK_WAIT_CYCLES = 1200
HELD_BYPASS_CYCLES = sequence.HELD_BYPASS_CYCLES
BIAS_CYCLES = dict(sequence.STEPS)["bias"]
LOCK_WINDOW_CYCLES = sequence.LOCK_WINDOW + sequence.LOCK_DRAIN

# Two windows of 16 divider edges with every detector pulse under the threshold (3 ns at most)
# bound the loop's mean frequency error to 2 × 3 ns over 32 reference periods, 0.75%.
LOCK_TOLERANCE = 0.0075


# the detector threshold may still be unmeasured, and only the cases that release the detector need it
def parameters_of(corner):
    path = corner_file(root, corner)
    return parameters_from(json.loads(path.read_text()), str(path), unmeasured=("pwd_threshold_s",))


def scaled_ring(parameters, scale):
    curves = field(parameters, "curves")
    return Ring({band: (np.asarray(vctrl), np.asarray(freq) * scale)
                 for band, (vctrl, freq) in curves.items()})


def tap_frequencies(ring, parameters, tap):
    vdd = field(parameters, "vdd")
    return np.array([ring.frequency(band, tap * vdd) for band in range(calibration.BANDS)])


def now_ns():
    return get_sim_time(unit="ns")


# bus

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

    def __init__(self, dut, analog=None):
        self.dut = dut
        self.analog = analog
        self.errors = []
        self.steps = []
        self.entered = {}
        self.held_edges = 0
        self.released = None
        for watcher in (self.unknown_outputs, self.ring_stop, self.por_rise, self.lock_rise,
                        self.held_controls, self.clock_source, self.select_fall, self.bypass_edges,
                        self.start_up, self.tap_with_pump, self.step_trace):
            cocotb.start_soon(watcher())

    def fail(self, text):
        self.errors.append(f"{now_ns():.1f} ns: {text}")

    def powered(self):
        return level(self.dut.power_on_n, False)

    def high(self, name):
        return level(getattr(self.dut, name), False)

    def values(self, names):
        return {name: str(getattr(self.dut, name).value) for name in names}

    async def changes(self, names):
        edges = [getattr(self.dut, name).value_change for name in names]
        while True:
            await First(*edges)
            await ReadOnly()
            yield

    async def unknown_outputs(self):
        async for _ in self.changes(OUTPUTS):
            unknown = [name for name, text in self.values(OUTPUTS).items()
                       if "x" in text.lower() or "z" in text.lower()]
            if unknown:
                self.fail(f"{', '.join(unknown)} unknown")

    async def ring_stop(self):
        while True:
            await FallingEdge(self.dut.en)
            await ReadOnly()
            if not self.powered():
                continue
            if not self.high("on_byp"):
                self.fail("ring stopped while the output was on it")
            if not self.high("por"):
                self.fail("por low with the ring stopped")

    async def por_rise(self):
        while True:
            await RisingEdge(self.dut.por)
            await ReadOnly()
            if self.powered() and not self.high("on_byp"):
                self.fail("por asserted while the output was on the ring")

    async def lock_rise(self):
        while True:
            await RisingEdge(self.dut.lock)
            await ReadOnly()
            if int(self.dut.cal_error.value):
                self.fail("lock asserted with cal_error set")
            if not int(self.dut.cal_done.value):
                self.fail("lock asserted before cal_done")
            if self.analog is None:
                continue
            error = self.analog.lock_error()
            if error is None:
                self.fail("lock asserted with the loop open")
            elif abs(error) > LOCK_TOLERANCE:
                self.fail(f"lock asserted with the loop {100 * error:+.2f}% from N·f_ref")
            else:
                self.dut._log.info("lock with the loop %+.4f%% from N·f_ref", 100 * error)

    async def bypass_edges(self):
        while True:
            await RisingEdge(self.dut.bypass_clk)
            self.held_edges = self.held_edges + 1 if self.high("sel_byp") else 0

    async def select_fall(self):
        while True:
            await FallingEdge(self.dut.sel_byp)
            await ReadOnly()
            self.held_edges = 0
            if self.powered() and not self.high("lock"):
                self.fail("sel_byp fell without lock")

    # only lor may touch the ring's controls while clk_out can be on the ring, and only to
    # drop the detector
    async def held_controls(self):
        last = self.values(RING_SIDE)
        async for _ in self.changes(RING_SIDE):
            present = self.values(RING_SIDE)
            changed = [name for name in RING_SIDE if present[name] != last[name]]
            last = present
            if not changed or not self.powered():
                continue
            if changed == ["pfd_en"] and present["pfd_en"] == "0" and self.high("lor"):
                continue
            if not self.high("on_byp") or self.held_edges < HELD_BYPASS_CYCLES:
                self.fail(f"{', '.join(changed)} changed with on_byp {self.dut.on_byp.value} after "
                          f"{self.held_edges} bypass cycles of sel_byp high")

    async def clock_source(self):
        async for _ in self.changes(["en", "pfd_en", "sel_byp", "on_byp"]):
            if not self.powered() or level(self.dut.on_byp, True):
                continue
            if not self.high("en"):
                self.fail("clk_out on a stopped ring")
            elif not self.high("pfd_en") and not self.high("lor"):
                self.fail("clk_out on a ring with the detector off and no lor")

    # the floor filter needs the bias alone for the whole bias step, and the ring needs por
    # until the ring check has passed
    async def start_up(self):
        bias_rose = None
        last = self.values(["bias_en", "en", "por"])
        async for _ in self.changes(["bias_en", "en", "por"]):
            present = self.values(["bias_en", "en", "por"])
            rose = [name for name in present if last[name] == "0" and present[name] == "1"]
            fell = [name for name in present if last[name] == "1" and present[name] == "0"]
            last = present
            if not self.powered():
                continue
            if "bias_en" in rose:
                bias_rose = now_ns()
            if "en" in rose:
                alone = 0 if bias_rose is None or "bias_en" in rose else (now_ns() - bias_rose) / REF_PERIOD_NS
                # half a cycle of slack for a jittered reference
                if alone < BIAS_CYCLES - 0.5:
                    self.fail(f"en rose {alone:.1f} reference cycles after bias_en")
            if "por" in fell and not int(self.dut.ring_ok.value):
                self.fail("por fell before the ring check passed")

    async def tap_with_pump(self):
        names = ["pfd_en", "sel_lo", "sel_mid", "sel_hi"]
        async for _ in self.changes(names):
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
                self.entered.setdefault(STEP_NAMES[step], now_ns())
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

async def delayed_clock(signal, period_ns, delay_ns):
    await Timer(delay_ns, unit="ns")
    Clock(signal, period_ns, unit="ns").start()


async def bring_up(dut, corner="tt", ring=None, reference=True, bypass_ns=BYPASS_PERIOD_NS,
                   together=False, bus_shift_ns=0, **options):
    """Power-on reset and rst_n from the case's start; power_on_n is released first unless together."""
    parameters = parameters_of(corner)
    if ring is None:
        ring = Ring(field(parameters, "curves"))
    dut.power_on_n.value = 0
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    cocotb.start_soon(Clock(dut.bypass_clk, bypass_ns, unit="ns").start())
    if bus_shift_ns:
        cocotb.start_soon(delayed_clock(dut.bus_clk, BUS_PERIOD_NS, bus_shift_ns))
    else:
        Clock(dut.bus_clk, BUS_PERIOD_NS, unit="ns").start()
    analog = start(dut, parameters, ring, **options)
    if not reference:
        analog.stop_reference()
    monitor = Monitor(dut, analog)
    if not together:
        await Timer(500, unit="ns")
        dut.power_on_n.value = 1
        await Timer(500, unit="ns")
        dut.rst_n.value = 1
        monitor.released = now_ns()
        await Timer(200, unit="ns")
    else:
        # just after a bypass edge, so the bypass domain waits nearly a period for its first edge
        await Timer(1, unit="us")
        await RisingEdge(dut.bypass_clk)
        await Timer(1, unit="ns")
        dut.power_on_n.value = 1
        dut.rst_n.value = 1
        monitor.released = now_ns()
    return parameters, ring, analog, monitor


async def run_sequence(dut, ratio, control=ENABLE):
    await write(dut, RATIO, ratio)
    await write(dut, CTRL, control | START)
    return now_ns()


async def wait_for(dut, signal, cycles=LOCK_WAIT_CYCLES, value=1):
    """True when the signal has the value within the given reference cycles."""
    for _ in range(cycles):
        if signal.value.is_resolvable and int(signal.value) == value:
            return True
        await Timer(REF_PERIOD_NS, unit="ns")
    return signal.value.is_resolvable and int(signal.value) == value


async def wait_for_step(dut, names, cycles=LOCK_WAIT_CYCLES):
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
        if STEP_NAMES[int(dut.step.value)] in names:
            return True
    return False


async def handed_over(dut, cycles=40):
    """True once clk_out is on the ring after lock."""
    for _ in range(cycles):
        await RisingEdge(dut.bypass_clk)
        if not int(dut.on_byp.value):
            return True
    return False


async def stopped(dut, cycles=60):
    """True once the ring and bias are off, with por high and the output on bypass."""
    for _ in range(cycles):
        await RisingEdge(dut.bypass_clk)
        if not int(dut.en.value) and not int(dut.bias_en.value):
            return bool(int(dut.por.value)) and bool(int(dut.on_byp.value))
    return False


async def lock_and_hand_over(dut, monitor):
    assert await wait_for(dut, dut.lock), f"no lock, {monitor.trace()}"
    assert await handed_over(dut), "output not handed to the ring"


def expected_codes(ring, parameters, ratio):
    target = ratio * calibration.F_REF
    low = tap_frequencies(ring, parameters, 0.35)
    high = tap_frequencies(ring, parameters, 0.65)
    reachable = [band for band in range(calibration.BANDS) if low[band] <= target <= high[band]]
    return low, high, reachable


def outcomes(ring, parameters, ratio):
    low, mid, high = (tap_frequencies(ring, parameters, tap) for tap in (0.35, 0.50, 0.65))
    return calibration.calibration_outcomes(low, mid, high, ratio)


def check_calibration(dut, ring, parameters, ratio):
    low, high, _ = expected_codes(ring, parameters, ratio)
    band = int(dut.band.value)
    icp = int(dut.icp.value)
    allowed = outcomes(ring, parameters, ratio)
    assert (band, icp) in allowed, f"band {band} and pump code {icp} chosen, the model allows {sorted(allowed, key=str)}"

    # counts as the logic makes them, one edge either way
    low_count = int(dut.low_count.value)
    high_count = int(dut.high_count.value)
    for count, frequency in ((low_count, low[band]), (high_count, high[band])):
        assert abs(count - calibration.trim_count(frequency)) <= 1, \
            f"trim count {count} against {calibration.trim_count(frequency)}"
    return band, icp, high_count - low_count


def step_runs(monitor):
    """Steps from bypass to the release of detector and pump, as (name, cycles)."""
    runs = [tuple(run) for run in monitor.steps]
    names = [name for name, _ in runs]
    first = names.index("bypass")
    last = names.index("lock_count", first)
    return runs[first:last]


def steps_after(name):
    names = [step for step, _ in sequence.STEPS]
    return list(sequence.STEPS[names.index(name):])


def ring_side(dut):
    return {name: str(getattr(dut, name).value) for name in RING_SIDE}


# cases

@cocotb.test()
@cocotb.parametrize(start_write=["early", "late"])
async def power_up(dut, start_write):
    parameters, ring, analog, monitor = await bring_up(dut, bypass_ns=SLOWEST_BYPASS_NS, together=True)
    steps = dict(sequence.STEPS)
    if start_write == "late":
        assert await wait_for_step(dut, ["idle"], 100), f"stop step not left, {monitor.trace()}"
        stop = (monitor.entered["idle"] - monitor.released) / REF_PERIOD_NS
        dut._log.info("stop step left %.2f reference cycles after the release", stop)
        assert stop <= steps["stop"], f"stop took {stop:.2f} reference cycles against {steps['stop']}"
        assert not int(dut.en.value) and int(dut.por.value) and int(dut.sel_byp.value)
    await run_sequence(dut, 20)
    await lock_and_hand_over(dut, monitor)

    # with the start written at once the model's steps bound the sequence from the release
    if start_write == "early":
        bias = (monitor.entered["bias"] - monitor.released) / REF_PERIOD_NS
        bound = steps["stop"] + steps["start"] + steps["bypass"]
        dut._log.info("bias step %.2f reference cycles after the release", bias)
        assert bias <= bound, f"bias step {bias:.2f} reference cycles after the release, bound {bound}"
        release = (monitor.entered["lock_count"] - monitor.released) / REF_PERIOD_NS
        assert release <= sequence.release_cycles(), \
            f"detector released {release:.2f} cycles after rst_n, model {sequence.release_cycles()}"
        runs = step_runs(monitor)[1:]
        assert runs == steps_after("bias"), f"steps {runs} differ from {steps_after('bias')}"
    else:
        runs = step_runs(monitor)
        assert runs == steps_after("bypass"), f"steps {runs} differ from {steps_after('bypass')}"
    monitor.check(analog)


# cocotb names a string option of more than 10 characters by its index, so each corner is named
@cocotb.test()
@cocotb.parametrize(corner=[cocotb.Param(corner, name=corner) for corner in corners],
                    ratio=list(range(16, 26)))
async def lock_at_corner(dut, corner, ratio):
    parameters, ring, analog, monitor = await bring_up(dut, corner)
    started = await run_sequence(dut, ratio)
    assert await wait_for(dut, dut.lock), f"no lock, {monitor.trace()}"
    lock_time = now_ns() - started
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

    # steps as model/sequence.py gives them, the start counted from the write's last bus edge
    start_cycles = (monitor.entered["bypass"] - started + BUS_PERIOD_NS / 2) / REF_PERIOD_NS
    assert start_cycles <= dict(sequence.STEPS)["start"], f"start took {start_cycles:.2f} reference cycles"
    runs = step_runs(monitor)
    expected = steps_after("bypass")
    assert runs == expected, f"steps {runs} differ from {expected}"
    monitor.check(analog)


@cocotb.test()
@cocotb.parametrize(band=list(range(calibration.BANDS)))
async def band_at_centre(dut, band):
    parameters = parameters_of("tt")
    middle = tap_frequencies(Ring(field(parameters, "curves")), parameters, 0.50)
    ratio = int(np.clip(round(middle[band] / calibration.F_REF), 16, 25))
    ring = scaled_ring(parameters, ratio * calibration.F_REF / middle[band])
    parameters, ring, analog, monitor = await bring_up(dut, "tt", ring)
    allowed = outcomes(ring, parameters, ratio)
    assert band in {found for found, _ in allowed}, f"the model cannot return band {band}"
    await run_sequence(dut, ratio)
    for _ in range(LOCK_WAIT_CYCLES):
        await RisingEdge(dut.ref_clk)
        if int(dut.cal_done.value) or int(dut.cal_error.value):
            break
    assert int(dut.cal_done.value), f"no cal_done, {monitor.trace()}"
    found, icp = int(dut.band.value), int(dut.icp.value)
    assert found == band, f"band {found} returned for a target at the centre of band {band}"
    assert (found, icp) in allowed, f"pump code {icp}, the model allows {sorted(allowed, key=str)}"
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
    assert {code for _, code in outcomes(ring, parameters, ratio)} == {None}
    await run_sequence(dut, ratio)
    assert await wait_for(dut, dut.cal_error, 700), "no cal_error"
    for _ in range(400):
        await RisingEdge(dut.bypass_clk)
        assert not int(dut.lock.value), "lock with no band reaching the ratio"
    state = await status(dut)
    assert state & CAL_ERROR and not state & LOCK and not state & CAL_DONE, f"STATUS {state:#04x}"
    assert not state & RING_OK, f"ring_ok set with the ring stopped, STATUS {state:#04x}"
    assert int(dut.sel_byp.value) and int(dut.on_byp.value), "output left the bypass clock"
    assert not int(dut.pfd_en.value) and not int(dut.en.value), "ring or detector left running"
    monitor.check(analog)


@cocotb.test()
async def only_band_zero_reaches(dut):
    parameters = parameters_of("tt")
    ratio = 16
    lowest = tap_frequencies(Ring(field(parameters, "curves")), parameters, 0.35)[0]
    ring = scaled_ring(parameters, ratio * calibration.F_REF / (1.02 * lowest))
    parameters, ring, analog, monitor = await bring_up(dut, "tt", ring)
    assert expected_codes(ring, parameters, ratio)[2] == [0]
    await run_sequence(dut, ratio)
    assert await wait_for(dut, dut.lock), f"no lock, {monitor.trace()}"
    assert int(dut.band.value) == 0
    check_calibration(dut, ring, parameters, ratio)
    monitor.check(analog)


@cocotb.test()
@cocotb.parametrize(bypass_ns=[10, 100])
async def reference_present_bit(dut, bypass_ns):
    parameters, ring, analog, monitor = await bring_up(dut, bypass_ns=bypass_ns)
    for _ in range(20):
        await RisingEdge(dut.bypass_clk)
    dropped = 0
    for _ in range(300):
        await RisingEdge(dut.bypass_clk)
        dropped += not int(dut.ref_present.value)
    assert dropped == 0, f"reference-present bit low in {dropped} of 300 bypass cycles"
    assert await status(dut) & REF_PRESENT

    analog.stop_reference()
    for _ in range(40):
        await RisingEdge(dut.bypass_clk)
    assert not await status(dut) & REF_PRESENT, "bit still set with the reference stopped"
    analog.start_reference()
    for _ in range(40):
        await RisingEdge(dut.bypass_clk)
    assert await status(dut) & REF_PRESENT, "bit not set again with the reference back"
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


# RATIO, BAND and ICP are taken as one word at the start, so writes after it wait for the next start
@cocotb.test()
@cocotb.parametrize(delay_cycles=[0, 1, 2, 3, 4])
async def word_taken_at_start(dut, delay_cycles):
    parameters, ring, analog, monitor = await bring_up(dut)
    ratio, band, icp = 21, 11, 6
    await write(dut, BAND, band)
    await write(dut, ICP, icp)
    await write(dut, RATIO, ratio)
    await write(dut, CTRL, ENABLE | MANUAL | START)
    for _ in range(delay_cycles):
        await FallingEdge(dut.bus_clk)
    await write(dut, RATIO, 24)
    await write(dut, BAND, 4)
    await write(dut, ICP, 13)
    assert await wait_for_step(dut, ["lock_count"], 200), f"no release, {monitor.trace()}"
    used = (4 * int(dut.p.value) + int(dut.s.value), int(dut.band.value), int(dut.icp.value))
    assert used == (ratio, band, icp), f"N, band and pump code {used}, written at the start {(ratio, band, icp)}"
    assert await read(dut, RATIO) == 24
    monitor.check(analog)


async def enable_resolved_late(dut, premise, disable):
    """Holds the enable's first synchronizer flip-flop low for one more reference cycle after it
    takes the enable, or until the enable has been written low again."""
    await RisingEdge(dut.ctrl_enable)
    await ReadOnly()
    toggle = int(dut.start_toggle.value)
    await dut.enable_ref.value_change
    await ReadOnly()
    premise.append(int(dut.enable_ref.value) == 1 and int(dut.start_ref.value) & 1 == toggle)
    await Timer(1, unit="ns")
    dut.enable_ref.value = Force(0)
    if disable:
        await FallingEdge(dut.ctrl_enable)
    await FallingEdge(dut.ref_clk)
    dut.enable_ref.value = Release()


# Icarus has no metastability, so the case forces the late resolution of the enable that the
# bring-up code writes together with start from a disabled state
@cocotb.test()
@cocotb.parametrize(then=["run", "disable"], delay_ns=[0, 5, 10, 15, 20])
async def start_with_late_enable(dut, then, delay_ns):
    parameters, ring, analog, monitor = await bring_up(dut)
    assert await wait_for_step(dut, ["idle"], 100), f"stop step not left, {monitor.trace()}"
    await write(dut, RATIO, 20)
    await RisingEdge(dut.ref_clk)
    if delay_ns:
        await Timer(delay_ns, unit="ns")
    premise = []
    late = cocotb.start_soon(enable_resolved_late(dut, premise, then == "disable"))
    await write(dut, CTRL, ENABLE | START)
    if then == "disable":
        await write(dut, CTRL, 0)
    await late
    assert premise == [True], "enable and start toggle not taken at the same reference edge"

    if then == "run":
        assert await wait_for_step(dut, ["bypass"], 8), f"start dropped, {monitor.trace()}"
        await lock_and_hand_over(dut, monitor)
    else:
        for _ in range(100):
            await RisingEdge(dut.ref_clk)
        names = {name for name, _ in monitor.steps}
        assert STEP_NAMES[int(dut.step.value)] == "idle" and "bias" not in names, \
            f"sequence ran with enable low, {monitor.trace()}"
        assert not int(dut.en.value) and not int(dut.bias_en.value) and int(dut.sel_byp.value)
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

    # detector and divider wait for on_byp
    while int(dut.pfd_en.value) and not int(dut.div_rst.value):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
    assert int(dut.on_byp.value), "pfd_en or div_rst changed before on_byp"
    assert await wait_for(dut, dut.lock), f"no lock at the new ratio, {monitor.trace()}"
    assert 4 * int(dut.p.value) + int(dut.s.value) == 24
    check_calibration(dut, ring, parameters, 24)
    assert int(dut.div_count.value) == sequence.LOCK_WINDOW
    assert await handed_over(dut), "output not handed to the ring"
    monitor.check(analog)


async def select_falls(dut, falls):
    while True:
        await FallingEdge(dut.sel_byp)
        falls.append(now_ns())


# a lock reached with bypass forced leaves the ring selected behind it, so the start that
# clears bypass must keep sel_byp high until it has dropped that selection
@cocotb.test()
@cocotb.parametrize(delay_ns=[0, 5, 10, 15, 20])
async def bypass_cleared_with_start(dut, delay_ns):
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 20, ENABLE | BYPASS)
    assert await wait_for(dut, dut.lock), f"no lock with bypass forced, {monitor.trace()}"
    for _ in range(60):
        await RisingEdge(dut.ref_clk)
    assert int(dut.sel_byp.value) and int(dut.on_byp.value), "output left the bypass clock while forced"

    await RisingEdge(dut.ref_clk)
    if delay_ns:
        await Timer(delay_ns, unit="ns")
    falls = []
    watch = cocotb.start_soon(select_falls(dut, falls))
    await write(dut, CTRL, ENABLE | START)
    assert await wait_for(dut, dut.lock, 8, value=0), "start did not clear lock"
    await First(RisingEdge(dut.lock), Timer(LOCK_WAIT_CYCLES * REF_PERIOD_NS, unit="ns"))
    assert int(dut.lock.value), f"no lock after the start, {monitor.trace()}"
    locked = now_ns()
    await ReadOnly()
    watch.cancel()
    early = [time for time in falls if time < locked]
    assert not early, f"sel_byp fell at {', '.join(f'{time:.1f}' for time in early)} ns, before the new lock"
    await RisingEdge(dut.ref_clk)
    assert await handed_over(dut), "output not handed to the ring"
    monitor.check(analog)


@cocotb.test()
@cocotb.parametrize(phase=list(range(6)))
async def reference_lost_and_back(dut, phase):
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 20)
    await lock_and_hand_over(dut, monitor)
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

    # reference back at its own phase, lor latched until start
    analog.start_reference(delay_ps=1000 + phase * REF_PERIOD_NS * 1000 // 6)
    for _ in range(200):
        await RisingEdge(dut.ref_clk)
    state = await status(dut)
    assert state & LOR and state & REF_PRESENT and not state & LOCK, f"STATUS {state:#04x} with the reference back"
    await write(dut, CTRL, ENABLE | START)
    await lock_and_hand_over(dut, monitor)
    assert not await status(dut) & LOR
    monitor.check(analog)


async def locked_then_reference_lost(dut):
    """Locked at N = 20 and handed over, then the reference stops low until lor."""
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 20)
    await lock_and_hand_over(dut, monitor)
    await FallingEdge(dut.ref_clk)
    analog.stop_reference()
    assert await wait_for(dut, dut.lor, 40), "no lor"
    return analog, monitor


@cocotb.test()
async def start_with_reference_absent(dut):
    analog, monitor = await locked_then_reference_lost(dut)

    # the start waits for the reference, with the output held on bypass
    await write(dut, CTRL, ENABLE | START)
    for _ in range(100):
        await RisingEdge(dut.bypass_clk)
        assert int(dut.sel_byp.value), "sel_byp fell with the reference absent"
    assert int(dut.lor.value) and int(dut.on_byp.value)
    analog.start_reference(delay_ps=7000)
    await lock_and_hand_over(dut, monitor)
    assert not await status(dut) & LOR
    monitor.check(analog)


# the disable reaches the reference domain with the start, which still clears the flags
@cocotb.test()
async def start_cancelled_with_reference_absent(dut):
    analog, monitor = await locked_then_reference_lost(dut)
    await write(dut, CTRL, ENABLE | START)
    await write(dut, CTRL, 0)
    analog.start_reference(delay_ps=7000)
    assert await wait_for_step(dut, ["bypass"], 8), f"start dropped, {monitor.trace()}"
    assert await stopped(dut), "ring not stopped on bypass"
    assert await wait_for_step(dut, ["idle"], 40), f"sequence not idle, {monitor.trace()}"
    state = await status(dut)
    assert not state & (LOCK | CAL_DONE), f"STATUS {state:#04x}"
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
    assert not int(dut.en.value) and int(dut.sel_byp.value) and int(dut.por.value)

    # the start request waits for the reference
    analog.start_reference()
    await lock_and_hand_over(dut, monitor)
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
    assert await stopped(dut), "ring not stopped on bypass"
    dut.rst_n.value = 1
    assert await wait_for_step(dut, ["idle"], 40), f"sequence not idle, {monitor.trace()}"
    monitor.check(analog)


async def held_until_bypass(dut, held, cycles=60):
    """Whether on_byp and four bypass cycles of sel_byp came before the ring controls first changed."""
    edges = 0
    for _ in range(cycles):
        await RisingEdge(dut.bypass_clk)
        ready = bool(int(dut.on_byp.value)) and edges >= HELD_BYPASS_CYCLES
        await ReadOnly()
        if ring_side(dut) != held:
            return ready, edges
        edges = edges + 1 if int(dut.sel_byp.value) else 0
    return False, edges


@cocotb.test()
async def short_reset_while_locked(dut):
    parameters, ring, analog, monitor = await bring_up(dut, bypass_ns=10)
    await run_sequence(dut, 23)
    await lock_and_hand_over(dut, monitor)
    for _ in range(60):
        await RisingEdge(dut.ref_clk)
    await Timer(3, unit="ns")
    watch = cocotb.start_soon(held_until_bypass(dut, ring_side(dut)))
    dut.rst_n.value = 0
    await Timer(100, unit="ns")
    dut.rst_n.value = 1

    # everything that sets the ring holds until on_byp and four bypass cycles of sel_byp
    ready, edges = await watch
    assert ready, f"ring controls changed after {edges} bypass cycles of sel_byp, or never"
    assert await stopped(dut), "ring not stopped on bypass"
    assert await wait_for_step(dut, ["idle"], 40), f"sequence not idle, {monitor.trace()}"

    # and the next start locks
    await run_sequence(dut, 23)
    await lock_and_hand_over(dut, monitor)
    monitor.check(analog)


# on_byp still reads 1 just after the hand-over, though the mux has not yet settled on the ring
@cocotb.test()
@cocotb.parametrize(action=["reset", "disable"], bypass_ns=[10, 30, 100], delay_ns=[0, 20, 40])
async def stop_just_after_lock(dut, action, bypass_ns, delay_ns):
    parameters, ring, analog, monitor = await bring_up(dut, bypass_ns=bypass_ns)
    await run_sequence(dut, 20)
    await First(RisingEdge(dut.lock), Timer(LOCK_WAIT_CYCLES * REF_PERIOD_NS, unit="ns"))
    assert int(dut.lock.value), f"no lock, {monitor.trace()}"
    if action == "reset":
        await FallingEdge(dut.bypass_clk)
        await Timer(10 + delay_ns, unit="ns")
        dut.rst_n.value = 0
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
    else:
        if delay_ns:
            await Timer(delay_ns, unit="ns")
        await write(dut, CTRL, 0)
    assert await stopped(dut), "ring not stopped on bypass"
    assert await wait_for_step(dut, ["idle"], 40), f"sequence not idle, {monitor.trace()}"
    monitor.check(analog)


@cocotb.test()
async def disable_with_reference_absent(dut):
    analog, monitor = await locked_then_reference_lost(dut)
    await write(dut, CTRL, 0)
    assert await stopped(dut), "disable did not stop the ring with the reference absent"

    # the reference returns, the sequence goes idle, and a start locks
    analog.start_reference(delay_ps=3000)
    assert await wait_for_step(dut, ["idle"], 40), f"sequence not idle, {monitor.trace()}"
    await write(dut, CTRL, ENABLE | START)
    await lock_and_hand_over(dut, monitor)
    assert not await status(dut) & LOR
    monitor.check(analog)


@cocotb.test()
@cocotb.parametrize(during=["band_count", "high_count"])
async def reference_lost_during_calibration(dut, during):
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 20)
    assert await wait_for_step(dut, [during], 400), f"no {during} step, {monitor.trace()}"
    for _ in range(10):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    analog.stop_reference()

    # the sequence ends on bypass with lor, and the ring stops
    assert await wait_for(dut, dut.lor, 60), "no lor for a reference lost during calibration"
    assert await stopped(dut), "ring not stopped"
    state = await status(dut)
    assert state & LOR and not state & (LOCK | CAL_DONE), f"STATUS {state:#04x}"
    assert int(dut.sel_byp.value)

    analog.start_reference(delay_ps=5000)
    assert await wait_for_step(dut, ["idle"], 40), f"sequence not ended, {monitor.trace()}"
    assert not int(dut.cal_done.value) and not int(dut.cal_error.value)
    await write(dut, CTRL, ENABLE | START)
    await lock_and_hand_over(dut, monitor)
    check_calibration(dut, ring, parameters, 20)
    assert not await status(dut) & LOR
    monitor.check(analog)


# The pulse comes once, as from a divider edge 4 ns early, with the loop left as it was. The
# window that sees it must fail, and with pw_long cleared the next two good windows lock again.
@cocotb.test()
@cocotb.parametrize(offset=[0, 9, 18, 27, 33, 35])
async def long_pulse_while_locked(dut, offset):
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 20)
    await lock_and_hand_over(dut, monitor)
    assert await wait_for_step(dut, ["lock_decide"], 40) and await wait_for_step(dut, ["lock_count"], 10)
    for _ in range(offset):
        await RisingEdge(dut.ref_clk)
    assert not int(dut.pw_long.value), "pw_long set before the pulse"

    early = 4000
    analog.detector_pulse(analog.ideal_ref - early, early + analog.reset)
    await First(RisingEdge(dut.pw_long), Timer(2 * REF_PERIOD_NS, unit="ns"))
    assert int(dut.pw_long.value), "the long pulse did not set pw_long"
    assert await wait_for(dut, dut.lock, 2 * LOCK_WINDOW_CYCLES, value=0), \
        "lock held through a window with a long pulse"
    assert await wait_for(dut, dut.lock, 4 * LOCK_WINDOW_CYCLES), \
        f"no lock after one long pulse, pw_long {dut.pw_long.value}"
    assert not int(dut.pw_long.value) and not int(dut.pw_clr.value), "pw_long or pw_clr still set"
    assert not int(dut.on_byp.value), "output left the ring"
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


# reference gaps in the counts

# where each gap starts, as a fraction of its count, in the first or the second half
GAPS = (("band_count", 0.2), ("low_count", 0.6), ("high_count", 0.2))


def into(step, fraction):
    return int(fraction * dict(sequence.STEPS)[step])


async def reference_gap(dut, analog, cycles, phase_ns):
    """Stops the reference low for the given number of rising edges and brings it back
    phase_ns late against its old grid."""
    await FallingEdge(dut.ref_clk)
    analog.stop_reference()
    await Timer(cycles * REF_PERIOD_NS, unit="ns")
    analog.start_reference(delay_ps=round((REF_PERIOD_NS / 2 + phase_ns) * 1000))


async def enter_step(dut, name, cycles=LOCK_WAIT_CYCLES):
    """True at the first reference edge of the next run of the named step, False on lor."""
    inside = STEP_NAMES[int(dut.step.value)] == name
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
        if int(dut.lor.value):
            return False
        here = STEP_NAMES[int(dut.step.value)] == name
        if here and not inside:
            return True
        inside = here
    return False


def runs_of(monitor, name):
    return sum(1 for step, _ in monitor.steps if step == name)


# a gap in the named count and in each count after it
@cocotb.test()
@cocotb.parametrize(first=[step for step, _ in GAPS], cycles=[2, 3, 5, 8, 12], bypass_ns=[10, 30, 100],
                    phase_ns=[0, 10])
async def reference_gap_in_counts(dut, first, cycles, bypass_ns, phase_ns):
    parameters, ring, analog, monitor = await bring_up(dut, bypass_ns=bypass_ns)
    ratio = 20
    await run_sequence(dut, ratio)
    steps = [step for step, _ in GAPS]
    for step, fraction in GAPS[steps.index(first):]:
        if not await enter_step(dut, step):
            break
        for _ in range(into(step, fraction)):
            await RisingEdge(dut.ref_clk)
        await reference_gap(dut, analog, cycles, phase_ns)
    if not int(dut.lor.value):
        await First(RisingEdge(dut.lock), RisingEdge(dut.lor),
                    Timer(LOCK_WAIT_CYCLES * REF_PERIOD_NS, unit="ns"))
    counts = {step: runs_of(monitor, step) for step, _ in GAPS}
    dut._log.info("count steps run %s, lor %s", counts, dut.lor.value)

    # a gap long enough for ref_present to fall ends in lor, any other in a good calibration
    if int(dut.lor.value):
        assert await stopped(dut), "ring not stopped after lor"
        state = await status(dut)
        assert state & LOR and not state & (LOCK | CAL_DONE), f"STATUS {state:#04x}"
    else:
        assert int(dut.lock.value), f"no lock, {monitor.trace()}"
        check_calibration(dut, ring, parameters, ratio)
    monitor.check(analog)


@cocotb.test()
async def fourth_gap_ends_calibration(dut):
    parameters, ring, analog, monitor = await bring_up(dut, bypass_ns=100)
    await run_sequence(dut, 20)
    for step in ("band_count", "band_count", "low_count", "high_count"):
        assert await enter_step(dut, step), f"no {step} step, {monitor.trace()}"
        for _ in range(into(step, 0.2)):
            await RisingEdge(dut.ref_clk)
        await reference_gap(dut, analog, 5, 0)
    assert await wait_for(dut, dut.cal_error, 200), f"no cal_error, {monitor.trace()}"
    assert await stopped(dut), "ring not stopped after cal_error"
    assert await wait_for_step(dut, ["idle"], 40), f"sequence not idle, {monitor.trace()}"
    state = await status(dut)
    assert state & CAL_ERROR and not state & (LOCK | CAL_DONE | RING_OK), f"STATUS {state:#04x}"
    monitor.check(analog)


# At slow and −40 C band 8 puts div_clk near the 20 MHz reference toggle for N = 23 to 25. The
# first band count runs there, gap-free, and must not be repeated.
@cocotb.test()
@cocotb.parametrize(ratio=[23, 25], div_mhz=[18, 19, 20, 21, 22])
async def band_count_near_toggle_rate(dut, ratio, div_mhz):
    parameters = parameters_of("slow")
    middle = tap_frequencies(Ring(field(parameters, "curves")), parameters, 0.50)
    scale = div_mhz * 1e6 * ratio / middle[calibration.BAND_START]
    parameters, ring, analog, monitor = await bring_up(dut, "slow", scaled_ring(parameters, scale))
    await run_sequence(dut, ratio)
    assert await wait_for_step(dut, ["low_settle"], 600), f"band search not ended, {monitor.trace()}"
    band_steps = [tuple(run) for run in monitor.steps
                  if run[0] in ("band_settle", "band_count", "band_decide")]
    expected = [step for step in sequence.STEPS if step[0].startswith("band_")]
    assert band_steps == expected, f"band steps {band_steps} differ from {expected}"
    monitor.check(analog)


# disables near the hand-over, from a manual start so that lock comes early

async def manual_lock(dut, bypass_ns, control, bus_shift_ns=0):
    parameters, ring, analog, monitor = await bring_up(dut, bypass_ns=bypass_ns, bus_shift_ns=bus_shift_ns)
    ratio = 20
    low, high, reachable = expected_codes(ring, parameters, ratio)
    band = reachable[len(reachable) // 2]
    icp = calibration.pump_code(calibration.trim_difference(low[band], high[band]), ratio)
    await write(dut, BAND, band)
    await write(dut, ICP, icp)
    await run_sequence(dut, ratio, control | MANUAL)
    return analog, monitor


async def disabled_and_stopped(dut, monitor):
    await write(dut, CTRL, 0)
    assert await stopped(dut), "ring not stopped on bypass"
    assert await wait_for_step(dut, ["idle"], 40), f"sequence not idle, {monitor.trace()}"
    assert int(dut.sel_byp.value) and not int(dut.lock.value)


# bus cycle offsets step the write through every 5 ns phase of the reference
@cocotb.test()
@cocotb.parametrize(bypass_ns=[10, 11, 12], offset=list(range(5)))
async def disable_with_bypass_forced(dut, bypass_ns, offset):
    analog, monitor = await manual_lock(dut, bypass_ns, ENABLE | BYPASS)
    assert await wait_for(dut, dut.lock), f"no lock with bypass forced, {monitor.trace()}"
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
    assert int(dut.sel_byp.value) and int(dut.on_byp.value), "output left the bypass clock while forced"
    for _ in range(offset):
        await FallingEdge(dut.bus_clk)
    await disabled_and_stopped(dut, monitor)
    monitor.check(analog)


# the bus clock shifted by half a phase step puts the write at every 2.5 ns phase
@cocotb.test()
@cocotb.parametrize(bypass_ns=[10, 11, 12], bus_shift_ns=[0, 2.5], offset=list(range(1, 6)))
async def disable_just_before_lock(dut, bypass_ns, bus_shift_ns, offset):
    analog, monitor = await manual_lock(dut, bypass_ns, ENABLE, bus_shift_ns)

    # two cycles before the end of the count of the window that would lock
    for _ in range(LOCK_WAIT_CYCLES):
        await RisingEdge(dut.ref_clk)
        if (STEP_NAMES[int(dut.step.value)] == "lock_count"
                and int(dut.good_windows.value) == sequence.LOCK_WINDOWS - 1
                and int(dut.timer.value) == sequence.LOCK_WINDOW - 2):
            break
    else:
        assert False, f"no second lock window, {monitor.trace()}"
    expected_lock = now_ns() + (2 + sequence.LOCK_DRAIN) * REF_PERIOD_NS
    for _ in range(offset):
        await FallingEdge(dut.bus_clk)
    await FallingEdge(dut.bus_clk)
    dut._log.info("CTRL = 0 written %.1f ns before the expected lock",
                  expected_lock - now_ns() - BUS_PERIOD_NS / 2)
    await disabled_and_stopped(dut, monitor)
    monitor.check(analog)


# found codes copied into BAND and ICP around a register write

async def copy_edge(dut, times):
    """Time of the bus edge at which the copy is first due, the third after cal_done rises."""
    await RisingEdge(dut.cal_done)
    for _ in range(3):
        await RisingEdge(dut.bus_clk)
    times.append(now_ns())


@cocotb.test()
@cocotb.parametrize(register=["ratio", "band"], offset=list(range(1, 10)))
async def write_around_copy(dut, register, offset):
    parameters, ring, analog, monitor = await bring_up(dut)
    await run_sequence(dut, 20)
    final = dict(sequence.STEPS)["final_settle"]
    for _ in range(LOCK_WAIT_CYCLES):
        await RisingEdge(dut.ref_clk)
        if STEP_NAMES[int(dut.step.value)] == "final_settle" and int(dut.timer.value) == final - 2:
            break
    else:
        assert False, f"no final settle, {monitor.trace()}"
    due = []
    cocotb.start_soon(copy_edge(dut, due))
    found = (int(dut.band.value), int(dut.icp.value))
    address, value = (RATIO, 21) if register == "ratio" else (BAND, found[0] ^ 5)
    for _ in range(offset):
        await RisingEdge(dut.bus_clk)
    await write(dut, address, value)
    written = now_ns() - BUS_PERIOD_NS / 2
    assert await wait_for(dut, dut.cal_done, 20), f"no cal_done, {monitor.trace()}"
    for _ in range(8):
        await RisingEdge(dut.bus_clk)
    assert due, "copy edge not seen"
    after = written > due[0]
    dut._log.info("write %.0f ns from the copy's first bus edge", written - due[0])
    band, icp = await read(dut, BAND), await read(dut, ICP)
    expected_band = value if register == "band" and after else found[0]
    assert (band, icp) == (expected_band, found[1]), \
        f"BAND and ICP read {(band, icp)}, expected {(expected_band, found[1])}"
    if register == "ratio":
        assert await read(dut, RATIO) == 21
    monitor.check(analog)
