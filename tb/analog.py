import heapq
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, Timer

from model.loop import Loop

TAPS = {"sel_lo": 0.35, "sel_mid": 0.50, "sel_hi": 0.65}


def field(parameters, name):
    if isinstance(parameters, dict):
        return parameters[name]
    return getattr(parameters, name)


def level(signal, unknown):
    value = signal.value
    return bool(int(value)) if value.is_resolvable else unknown


def seconds_to_ps(seconds):
    return int(round(seconds * 1e12))


class Analog:
    """Reference, ring, divider, detector flag and output mux around ctrl.

    The ring runs at ring.frequency(band, vctrl), with vctrl at the selected tap until the
    detector is released and from Loop.step() after that. pout runs with the ring until the
    detector is released, at the prescaler's held modulus while the divider is held and at its
    mean rate while it divides. pw_long is the pwd cell's latch, set while a detector pulse is past the
    threshold and held until pw_clr, which wins.
    """

    def __init__(self, dut, parameters, ring, seed=1, jitter_s=0.0):
        self.dut = dut
        self.parameters = parameters
        self.ring = ring
        self.vdd = field(parameters, "vdd")
        self.period = seconds_to_ps(1 / field(parameters, "f_ref"))
        self.latency = seconds_to_ps(field(parameters, "divider_latency_s"))
        threshold = field(parameters, "pwd_threshold_s")
        self.threshold = None if threshold is None else seconds_to_ps(threshold)
        self.reset = seconds_to_ps(field(parameters, "reset_pulse_s"))
        self.random = random.Random(seed)
        self.jitter = seconds_to_ps(jitter_s)

        self.now = 0
        self.ref_running = True
        self.ideal_ref = None
        self.next_ref = None
        self.last_ref_rise = None
        self.missing_edge = None
        self.vctrl = 0.5 * self.vdd
        self.loop = None
        self.loop_edge = None
        self.ring_on = False
        self.held = True
        self.released = False
        self.div_rises = []
        self.div_falls = []
        self.div_count_after_loss = 0
        self.pout_clock = None
        self.pout_half = None
        self.last_point = None
        self.last_frequency = None
        self.pw_events = []
        self.pulses_past_threshold = 0
        self.pw_long = False
        self.phases = []
        self.errors = []

    # clocks

    def stop_reference(self):
        self.ref_running = False
        self.missing_edge = self.ideal_ref
        self.div_count_after_loss = 0

    def start_reference(self, delay_ps=None):
        """Restart on the old grid, or with the first edge delay_ps from now."""
        self.open_loop()
        self.ref_running = True
        self.missing_edge = None
        if delay_ps is None:
            while self.ideal_ref <= self.now:
                self.ideal_ref += self.period
        else:
            self.ideal_ref = self.now + delay_ps
        self.next_ref = self.jittered(self.ideal_ref)

    def ratio(self):
        return 4 * int(self.dut.p.value) + int(self.dut.s.value)

    def frequency(self):
        band = int(self.dut.band.value)
        if self.loop is not None:
            return self.tuned(band, self.loop.vctrl)
        for name, tap in TAPS.items():
            if int(getattr(self.dut, name).value):
                self.vctrl = tap * self.vdd
        return self.tuned(band, self.vctrl)

    # the frequency is asked for at every event, so the last point is kept
    def tuned(self, band, vctrl):
        key = (band, float(vctrl))
        if key != self.last_point:
            self.last_point = key
            self.last_frequency = float(self.ring.frequency(band, vctrl))
        return self.last_frequency

    def lock_error(self):
        """Relative error of the closed loop's frequency from N·f_ref, None with the loop open."""
        if self.loop is None:
            return None
        target = self.ratio() * field(self.parameters, "f_ref")
        return self.tuned(int(self.dut.band.value), self.loop.vctrl) / target - 1

    def swallow_word(self):
        """S as scount loads it. The divider's ratio hold gives it 0 while div_rst is high."""
        return 0 if self.held else int(self.dut.s.value)

    def held_modulus(self):
        """The prescaler's modulus with the divider held.

        pcount's reset keeps load high, so scount reloads its word at every pout edge and mc
        stays high for any word above 0.
        """
        return 5 if self.swallow_word() else 4

    def pout_half_period(self):
        """pout at the held modulus with the divider held, and at N/P of the ring on average while it divides."""
        if self.held:
            return seconds_to_ps(self.held_modulus() / (2 * self.frequency()))
        return seconds_to_ps(self.ratio() / (2 * int(self.dut.p.value) * self.frequency()))

    # the simulator's own clock drives pout, restarted whenever its rate changes
    def drive_pout(self, half):
        if half == self.pout_half:
            return
        if self.pout_clock is not None:
            self.pout_clock.stop()
            self.pout_clock = None
        self.pout_half = half
        if half is not None:
            self.pout_clock = Clock(self.dut.pout, 2 * half, unit="ps")
            self.pout_clock.start(start_high=not level(self.dut.pout, False))

    def jittered(self, time):
        if not self.jitter:
            return time
        return time + int(round(self.random.gauss(0.0, self.jitter)))

    # divider and loop

    def schedule_div(self, rise):
        half = seconds_to_ps(self.ratio() / self.frequency() / 2)
        heapq.heappush(self.div_rises, rise)
        heapq.heappush(self.div_falls, rise + half)

    def release(self):
        ratio = self.ratio()
        if self.last_ref_rise is None:
            self.last_ref_rise = self.now
        first = self.last_ref_rise + self.latency + seconds_to_ps(ratio / self.frequency())
        if int(self.dut.pfd_en.value):
            self.loop = Loop(self.ring, int(self.dut.band.value), int(self.dut.icp.value),
                             self.parameters, ratio)
            self.loop.vctrl = self.vctrl
            self.loop.vzero = self.vctrl
            self.loop_edge = self.last_ref_rise + self.period
            self.loop.phase = (first - self.loop_edge) * 1e-12
            self.phases.append(self.loop.phase)
            self.pulse_flag(self.loop_edge, self.loop.phase)
        self.schedule_div(first)

    def open_loop(self):
        if self.loop is not None:
            self.vctrl = self.loop.vctrl
            self.loop = None

    def pulse_flag(self, edge, phase):
        if self.threshold is None:
            raise ValueError("pwd_threshold_s is not measured at this corner, so pw_long cannot be made")
        # the late input's pulse lasts the phase error plus the detector's reset pulse
        width = seconds_to_ps(abs(phase)) + self.reset
        self.detector_pulse(edge + min(0, seconds_to_ps(phase)), width)

    def detector_pulse(self, start, width):
        if width > self.threshold:
            heapq.heappush(self.pw_events, (start + self.threshold, 1))
            heapq.heappush(self.pw_events, (start + width, -1))

    def follow_latch(self):
        if level(self.dut.pw_clr, False):
            flag = False
        else:
            flag = self.pw_long or self.pulses_past_threshold > 0
        if flag != self.pw_long:
            self.pw_long = flag
            self.dut.pw_long.value = int(flag)

    def loop_step(self):
        self.loop_edge += self.period
        for name, tap in TAPS.items():
            if level(getattr(self.dut, name), False):
                self.loop.vctrl = self.loop.vzero = tap * self.vdd
        phase = self.loop.step()
        self.phases.append(phase)
        rise = self.jittered(self.loop_edge + seconds_to_ps(phase))
        if self.div_rises and rise <= max(self.div_rises):
            self.errors.append(f"divider edge out of order at {self.now} ps")
            return
        self.schedule_div(rise)
        self.pulse_flag(self.loop_edge, phase)

    def follow_controls(self):
        ring_on = level(self.dut.en, False)
        held = level(self.dut.div_rst, True)
        pfd_en = level(self.dut.pfd_en, False)

        if self.loop is not None and (not pfd_en or held or not ring_on):
            self.open_loop()

        changed = ring_on != self.ring_on or held != self.held
        self.ring_on = ring_on
        self.held = held
        if changed:
            self.div_rises.clear()
            self.div_falls.clear()
            self.dut.div_clk.value = 0
            if ring_on and not held:
                self.release()

        # pout is left still in the lock windows, where nothing counts it
        pout_runs = ring_on and (held or not pfd_en)
        self.drive_pout(self.pout_half_period() if pout_runs else None)

    # event loop

    async def run(self):
        self.now = get_sim_time(unit="ps")
        self.ideal_ref = self.now + self.period
        self.next_ref = self.ideal_ref
        ref_fall = None
        self.dut.ref_clk.value = 0
        self.dut.div_clk.value = 0
        self.dut.pout.value = 0
        self.dut.pw_long.value = 0

        # a ring left running by the previous case runs free until the reset stops it
        self.ring_on = level(self.dut.en, False)
        self.held = level(self.dut.div_rst, True)
        if self.ring_on and not self.held:
            self.schedule_div(self.now + self.period)
        while True:
            candidates = [self.now + self.period]
            if self.ref_running:
                candidates.append(self.next_ref)
            if ref_fall is not None:
                candidates.append(ref_fall)
            if self.div_rises:
                candidates.append(self.div_rises[0])
            if self.div_falls:
                candidates.append(self.div_falls[0])
            if self.pw_events:
                candidates.append(self.pw_events[0][0])
            time = max(min(candidates), self.now + 1)
            await First(Timer(time - self.now, unit="ps"), self.dut.pw_clr.value_change)
            self.now = get_sim_time(unit="ps")

            self.follow_controls()

            if self.ref_running and self.now >= self.next_ref:
                self.dut.ref_clk.value = 1
                self.last_ref_rise = self.ideal_ref
                ref_fall = self.ideal_ref + self.period // 2
                self.ideal_ref += self.period
                self.next_ref = self.jittered(self.ideal_ref)
                if self.loop is not None:
                    self.loop_step()
            if ref_fall is not None and self.now >= ref_fall:
                self.dut.ref_clk.value = 0
                ref_fall = None
            while self.div_rises and self.now >= self.div_rises[0]:
                heapq.heappop(self.div_rises)
                self.dut.div_clk.value = 1
                if self.missing_edge is not None and self.now >= self.missing_edge:
                    self.div_count_after_loss += 1
                if not self.held and (self.loop is None or not self.ref_running):
                    self.schedule_div(self.now + seconds_to_ps(self.ratio() / self.frequency()))
            while self.div_falls and self.now >= self.div_falls[0]:
                heapq.heappop(self.div_falls)
                self.dut.div_clk.value = 0
            while self.pw_events and self.now >= self.pw_events[0][0]:
                self.pulses_past_threshold += heapq.heappop(self.pw_events)[1]
                self.follow_latch()
            self.follow_latch()


async def output_mux(dut, errors, stages=2):
    """on_byp follows sel_byp after two bypass_clk falling edges, as outbuf's select does."""
    history = [1] * stages
    dut.on_byp.value = 1
    while True:
        await FallingEdge(dut.bypass_clk)
        select = dut.sel_byp.value
        por = dut.por.value
        if not (select.is_resolvable and por.is_resolvable):
            errors.append(f"sel_byp {select} and por {por} at a bypass edge at {get_sim_time(unit='ns'):.1f} ns")
            continue
        history = [int(select) | int(por)] + history[:-1]
        dut.on_byp.value = int(all(history)) if history[0] else int(any(history))


def start(dut, parameters, ring, **options):
    analog = Analog(dut, parameters, ring, **options)
    cocotb.start_soon(analog.run())
    cocotb.start_soon(output_mux(dut, analog.errors))
    return analog
