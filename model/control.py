import collections
import heapq
import itertools
import math

import numpy as np

from model import calibration, sequence
from model.loop import Loop, Ring

CTRL, RATIO, BAND, ICP, STATUS = range(5)
START, BYPASS, MANUAL, ENABLE = 1, 2, 4, 8
LOCK, LOR, CAL_DONE, CAL_ERROR, ON_BYPASS, RING_OK, BAD_RATIO, REF_PRESENT = (1 << bit for bit in range(8))

RATIO_RANGE = range(16, 26)
RATIO_RESET, BAND_RESET, ICP_RESET = 20, 8, 8
TAPS = (0.35, 0.50, 0.65)
RING_MINIMUM = 10

# crossings, in cycles of the clock that takes them
START_SYNC = 3
REQUEST_SYNC = 2
ACK_BUS_CYCLES = 3
MUX_CYCLES = 2
STATUS_SYNC = 2
LOR_CLEAR_CYCLES = 3
LOR_DIVIDER_CYCLES = 6
ABSENT_CYCLES = 16
PRESENT_CYCLES = 3
REFERENCE_MARKER = 4
WINDOW = sequence.LOCK_WINDOW + sequence.LOCK_DRAIN
READ_DELAY_PS = 1000

# counts watched for a reference gap, each read in the step after it
COUNTED = {"band_count": "band_decide", "low_count": "low_read", "high_count": "high_read"}
SETTLES = {"band_settle", "low_settle", "high_settle"}
GAP_REPEATS = 3


def plan(manual):
    """The calibration's steps from bias on, as (name, reference cycles) from model/sequence.py."""
    names = [name for name, _ in sequence.STEPS]
    steps = list(sequence.STEPS[names.index("bias"):])
    if manual:
        checked = [name for name, _ in steps].index("ring_check") + 1
        steps = steps[:checked] + [step for step in steps if step[0] == "final_settle"]
    return steps


class HeldRing(Ring):
    """The ring moved in frequency by one factor over every band, as a temperature drift moves it.

    Beyond the measured points (0.3 to 0.7 of vdd) the frequency holds, which stands in for the
    end of the pump's output range, so a loop that needs more than that loses lock.
    """

    def __init__(self, ring, scale):
        super().__init__({band: (volts, freq * scale) for band, (volts, freq) in ring.curves.items()})

    def frequency(self, band, vctrl):
        volts, _ = self.curves[band]
        return super().frequency(band, np.clip(vctrl, volts[0], volts[-1]))


class Control:
    """ctrl at the register level, with time in picoseconds.

    The registers and STATUS follow the bus, and the sequence runs the steps of model/sequence.py
    one by one on reference edges, so it stands still while the reference is stopped. The band
    search and trim come from model/calibration.py with every count rounded down, and lock comes
    from the sampled loop of model/loop.py, whose comparisons go through the lock windows of
    model/sequence.py edge by edge. The three bus calls advance time as the logic bench's bus does.

    A reference gap inside an open count gate spoils that count, and the step is run again from
    its settle once the count has been read. The RTL finds such a gap by its missing-edge detector
    or by comparing the two halves of the count, and the model takes every gap that loses at
    least one reference edge as found. The fourth found gap of a calibration ends it in cal_error.
    A gap anywhere else only pauses the sequence, and a gap long enough for ref_present to fall
    raises lor.

    outcome, where given, maps a ratio to the band and pump code that a calibration takes in place
    of the rounded-down one. Each count can read one edge either way with the phase of its window,
    which the model does not follow, so a comparison with the RTL gives it the RTL's outcome. A
    ratio takes either one (band, code) pair for every calibration or a list of pairs, one for each
    calibration that reaches cal_done in turn, with the last pair kept for any later one. A pair
    that the counts cannot reach is refused when its calibration starts.
    """

    def __init__(self, parameters, ring, bus_hz=50e6, bypass_hz=1e9 / 30, reference=True, outcome=None):
        self.parameters = parameters
        self.outcome = {ratio: given_outcomes(pairs) for ratio, pairs in (outcome or {}).items()}
        self.calibrated = collections.Counter()
        self.ring = ring
        self.t_ref = round(1e12 / parameters.f_ref)
        self.t_bus = round(1e12 / bus_hz)
        self.t_bypass = round(1e12 / bypass_hz)
        self.bypass_hz = bypass_hz
        self.now = 0
        self._queue = []
        self._order = itertools.count()

        # bus registers
        self.bypass = self.manual = self.enable = False
        self.ctrl_writes = 0
        self.ratio = RATIO_RESET
        self.band = BAND_RESET
        self.icp = ICP_RESET
        self.bad_ratio = False
        self.write_edge = None

        # reference domain, which counts its own edges
        self.reference = False
        self.reference_epoch = 0
        self.origin = None
        self.edges_before = 0
        self.stopped_at = None
        self._edge_actions = {}
        self.generation = 0
        self.step = "idle"
        self.stage = None
        self.stage_entered = 0
        self.stages = []
        self.steps_left = []
        self.group = []
        self.gaps = 0
        self.spoiled = False
        self.gap_open = False
        self.armed_gaps = []
        self.ring_running = False
        self.word = None
        self.lock_state = False
        self.pll_selected = False
        self.bypass_ref = False
        self.enable_ref = False
        self.cal_done = self.cal_error = self.ring_ok = False
        self.loop = None

        # bypass domain and mux
        self.falls = 0
        self.ref_present = False
        self.lor = False
        self.stop_select = False
        self.selected_bypass = True
        self.on_bypass = True
        self.lor_in_calibration = False
        self._history = [(0, self.flags())]

        # the logic bench's reference rises first one period after the start
        if reference:
            self.start_reference(self.t_ref)

    # events

    def at(self, time, action):
        heapq.heappush(self._queue, (max(time, self.now), next(self._order), action))

    def advance(self, time):
        while self._queue and self._queue[0][0] <= time:
            self.now, _, action = heapq.heappop(self._queue)
            action()
            self._note()
        self.now = max(self.now, time)

    def edges(self):
        """Reference rising edges seen so far."""
        if not self.reference or self.now < self.origin:
            return self.edges_before
        return self.edges_before + (self.now - self.origin) // self.t_ref + 1

    def edge_time(self, count):
        return self.origin + (count - self.edges_before - 1) * self.t_ref

    def after_edges(self, cycles, action, sequenced=False):
        """Run action on the given reference edge from the last one. The count waits while the
        reference is stopped. A sequenced action is dropped when a start or a stop has moved the
        sequence on before it is due."""
        token = next(self._order)
        self._edge_actions[token] = (self.edges() + cycles, self.generation if sequenced else None, action)
        if self.reference:
            self._queue_edge(token)

    def _queue_edge(self, token):
        epoch = self.reference_epoch

        def run():
            if epoch != self.reference_epoch or token not in self._edge_actions:
                return
            _, generation, action = self._edge_actions.pop(token)
            if generation is None or generation == self.generation:
                action()
        self.at(self.edge_time(self._edge_actions[token][0]), run)

    def bypass_edge(self, time, cycles):
        """The given bypass_clk rising edge after time."""
        return (time // self.t_bypass + cycles) * self.t_bypass

    def bypass_fall(self, time, cycles):
        """The given bypass_clk falling edge after time, on which the output mux moves."""
        half = self.t_bypass // 2
        return ((time - half) // self.t_bypass + cycles) * self.t_bypass + half

    def flags(self):
        return ((LOCK if self.lock_state and not self.lor else 0) | (LOR if self.lor else 0)
                | (CAL_DONE if self.cal_done else 0) | (CAL_ERROR if self.cal_error else 0)
                | (ON_BYPASS if self.on_bypass else 0) | (RING_OK if self.ring_ok else 0)
                | (REF_PRESENT if self.ref_present else 0))

    def _note(self):
        flags = self.flags()
        if flags != self._history[-1][1]:
            self._history.append((self.now, flags))

    def status(self):
        """STATUS as the bus reads it now, through two bus_clk flip-flops, so as it stood
        before the rising edge ahead of the last one."""
        seen = (self.now // self.t_bus - (STATUS_SYNC - 1)) * self.t_bus
        flags = 0
        for time, value in self._history:
            if time >= seen:
                break
            flags = value
        return flags | (BAD_RATIO if self.bad_ratio else 0)

    # bus, timed as the logic bench drives it: reads 1 ns after a falling edge of bus_clk,
    # writes from one falling edge to the next, and waits that end on a rising edge

    def rising_edge(self, cycles=1):
        return (self.now // self.t_bus + cycles) * self.t_bus

    def falling_edge(self):
        half = self.t_bus // 2
        return ((self.now - half) // self.t_bus + 1) * self.t_bus + half

    def read(self, address):
        self.advance(self.falling_edge() + READ_DELAY_PS)
        if address == CTRL:
            return (BYPASS if self.bypass else 0) | (MANUAL if self.manual else 0) | (ENABLE if self.enable else 0)
        if address == RATIO:
            return self.ratio
        if address == BAND:
            return self.band
        if address == ICP:
            return self.icp
        if address == STATUS:
            return self.status()
        return 0

    def write(self, address, value):
        self.advance(self.falling_edge())
        self.write_edge = self.rising_edge()
        self.advance(self.write_edge)
        if address == CTRL:
            held = self.bypass and bool(value & START)
            self.bypass, self.manual, self.enable = bool(value & BYPASS), bool(value & MANUAL), bool(value & ENABLE)
            bypass, enable = self.bypass, self.enable
            self.ctrl_writes += 1
            writes = self.ctrl_writes
            self.in_reference(REQUEST_SYNC, lambda: self.take_requests(bypass or held, enable))
            if value & START:
                self.word = (bool(value & MANUAL), self.ratio, self.band, self.icp)
                self.in_reference(START_SYNC, lambda: self.start_taken(enable))
            if held and not bypass:
                self.in_reference(START_SYNC, lambda: self.release_bypass(writes, enable))
            if not enable:
                self.at(self.bypass_edge(self.now, REQUEST_SYNC + 1), lambda: self.select_stop(writes))
        elif address == RATIO:
            if value in RATIO_RANGE:
                self.ratio, self.bad_ratio = value, False
            else:
                self.bad_ratio = True
        elif address == BAND:
            self.band = value & 0xF
        elif address == ICP:
            self.icp = value & 0xF
        self._note()
        self.advance(self.falling_edge())

    def wait(self, cycles):
        if cycles:
            self.advance(self.rising_edge(cycles))

    # reference

    def in_reference(self, cycles, action):
        """Run action when the reference domain has taken a request through its flip-flops."""
        self.after_edges(cycles, action)

    def falls_since_origin(self):
        half = self.t_ref // 2
        if self.now < self.origin + half:
            return 0
        return (self.now - self.origin - half) // self.t_ref + 1

    def start_reference(self, delay_ps=0):
        """The reference runs again, with its first rising edge delay_ps from now."""
        def start():
            self.reference = True
            self.reference_epoch += 1
            self.origin = self.now
            epoch = self.reference_epoch

            # ref_present rises when bit 2 of the count of falling edges toggles, which the
            # bypass domain sees through its flip-flops
            needed = REFERENCE_MARKER - self.falls % REFERENCE_MARKER
            toggle = self.origin + (needed - 1) * self.t_ref + self.t_ref // 2
            self.at(toggle + PRESENT_CYCLES * self.t_bypass, lambda: self.reference_seen(epoch))

            # a count gate left open over a lost edge counts too many edges
            if self.gap_open and self.now > self.stopped_at + self.t_ref // 2:
                self.spoiled = True
            self.gap_open = False
            for token in list(self._edge_actions):
                self._queue_edge(token)
            self.resume()
        self.at(self.now + delay_ps, start)

    def stop_reference(self):
        """The reference stops low, just after its next falling edge, which the bus waits for."""
        if not self.reference:
            return
        self.advance(self.origin + self.falls_since_origin() * self.t_ref + self.t_ref // 2)
        self.halt_reference()

    def halt_reference(self):
        """The reference stops now, just after a falling edge."""
        edges = self.edges()
        run = self.falls_since_origin()
        self.falls += run
        self.edges_before = edges
        self.reference = False
        self.reference_epoch += 1
        self.stopped_at = self.now
        epoch = self.reference_epoch

        # the gate of a count stays open from the falling edge after its first edge to the one
        # after the first edge of the read
        into = edges - self.stage_entered
        if self.step == "calibrating":
            self.gap_open = ((self.stage in COUNTED and into >= 1)
                             or (self.stage in COUNTED.values() and into == 0))

        # ref_present falls 16 bypass cycles after the bypass domain saw bit 2 of the count toggle
        since_toggle = self.falls % REFERENCE_MARKER
        toggle = self.origin + max(run - since_toggle - 1, 0) * self.t_ref + self.t_ref // 2
        self.at(max(toggle + (ABSENT_CYCLES + 2) * self.t_bypass, self.now), lambda: self.reference_absent(epoch))
        if self.step == "released":
            self.generation += 1
            self.catch_up(self.now)
            self.at(self.now + LOR_DIVIDER_CYCLES * self.t_ref, lambda: self.raise_lor(epoch))
        self._note()

    def gap(self, step, cycles, length_ps, count=1):
        """Stop the reference in each of the next count runs of a sequence step, on the falling
        edge after the given number of rising edges into it, with its next rising edge
        length_ps after the stop."""
        self.armed_gaps.append([step, cycles, length_ps, count])

    def reference_seen(self, epoch):
        if epoch == self.reference_epoch:
            self.ref_present = True

    def reference_absent(self, epoch):
        if epoch != self.reference_epoch:
            return
        self.ref_present = False
        if self.step == "calibrating":
            self.lor_in_calibration = True
            self.raise_lor(epoch)

    def raise_lor(self, epoch):
        if epoch != self.reference_epoch:
            return
        self.lor = True
        self.pll_selected = False
        self.select()

    def resume(self):
        """The reference is back. A pause leaves the sequence where it stood."""
        if self.step == "released":
            # the detector stays off under lor, so every window fails
            self.lock_state = False
        elif self.step == "calibrating" and self.lor_in_calibration:
            self.generation += 1
            self.after_edges(REQUEST_SYNC + 1, self.stop_ring, sequenced=True)

    def drift(self, scale):
        """From now on the ring runs at the given factor of its frequency."""
        if self.step == "released":
            self.catch_up(self.now)
        self.ring = HeldRing(self.ring, scale)
        if self.loop is not None:
            self.loop.ring = self.ring

    # requests

    def take_requests(self, bypass, enable):
        was_enabled, self.enable_ref = self.enable_ref, enable
        self.bypass_ref = bypass
        if was_enabled and not enable and self.step not in ("idle", "stop"):
            # the bus holds the bypass request until the bypass domain has stopped the ring
            self.generation += 1
            self.step = "stop"
            self.bypass_ref = True
            self.lock_state = False
            self.pll_selected = False
        self.select()

    def select_stop(self, writes):
        """The bypass domain raises sel_byp on its own copy of the disable, and counts its held
        cycles only once it has seen that select and on_byp high together."""
        if self.enable:
            return
        self.stop_select = True
        moved = not self.selected_bypass
        self.select()
        settled = self.now if self.on_bypass and not moved else self.bypass_fall(self.now, MUX_CYCLES)
        counting = max(self.bypass_edge(self.now, 1), self.bypass_edge(settled, REQUEST_SYNC))
        done = counting + (sequence.HELD_BYPASS_CYCLES + 1) * self.t_bypass
        self.at(done, lambda: self.in_reference(REQUEST_SYNC + 1, lambda: self.stopped(writes)))

    def stopped(self, writes):
        if writes != self.ctrl_writes or self.step == "idle":
            return
        self.stop_ring()
        self.bypass_ref = self.bypass
        self.select()

    def release_bypass(self, writes, enable):
        """A bypass request held through a start falls once the start's acknowledgment has come
        back to the bus, unless a later CTRL write has sent a request of its own."""
        def release():
            if writes == self.ctrl_writes:
                self.take_requests(False, enable)
        self.at(self.now + ACK_BUS_CYCLES * self.t_bus, lambda: self.in_reference(REQUEST_SYNC, release))

    def start_taken(self, enable):
        """The start is taken on the enable written with it, and a disable that has reached the
        reference domain first sends it on to the stop step."""
        if not enable:
            return
        self.generation += 1
        self.cal_done = self.cal_error = self.lock_state = False
        self.pll_selected = False
        self.loop = None
        self.select()
        if not self.enable_ref:
            self.step = "bypass"
            cycles = sequence.stop_cycles(self.bypass_hz) if self.ring_running else 2
            self.after_edges(cycles, self.stop_ring, sequenced=True)
            return

        # a running ring goes through the held stop, and then ring_stop is raised and cleared
        # through two bypass and two pairs of reference flip-flops before the bias comes back
        cycles = 1
        if self.ring_running or self.lor:
            cycles = (sequence.stop_cycles(self.bypass_hz) + math.ceil(REQUEST_SYNC * self.t_bypass / self.t_ref)
                      + 2 * REQUEST_SYNC)
        if self.lor:
            self.at(self.now + self.t_ref + LOR_CLEAR_CYCLES * self.t_bypass, self.clear_lor)
        self.step = "bypass"
        self.after_edges(cycles, self.bias, sequenced=True)

    def clear_lor(self):
        self.lor = False
        self.lor_in_calibration = False

    def select(self):
        wanted = not self.pll_selected or self.bypass_ref or self.stop_select
        if wanted != self.selected_bypass:
            self.selected_bypass = wanted
            self.at(self.bypass_fall(self.now, MUX_CYCLES), lambda: self.mux(wanted))

    def mux(self, wanted):
        if wanted == self.selected_bypass:
            self.on_bypass = wanted

    def tap_frequencies(self, tap):
        vdd = self.parameters.vdd
        return np.array([self.ring.frequency(band, tap * vdd) for band in range(calibration.BANDS)])

    # calibration

    def bias(self):
        self.step = "calibrating"
        self.stop_select = False
        self.ring_ok = False
        self.ring_running = True
        self.gaps = 0
        self.spoiled = False
        manual, ratio, band, icp = self.word
        self.found = (band, icp)
        if not manual:
            low, mid, high = (self.tap_frequencies(tap) for tap in TAPS)
            self.found = calibration.floor_outcome(low, mid, high, ratio)[::2]
            if ratio in self.outcome:
                given = self.outcome[ratio]
                pair = given[min(self.calibrated[ratio], len(given) - 1)]
                reachable = calibration.calibration_outcomes(low, mid, high, ratio)
                if pair not in reachable:
                    raise ValueError(f"band and pump code {pair} for N = {ratio} are not among the "
                                     f"outcomes that the counts can reach, {sorted(reachable, key=str)}")
                self.found = pair
        self.steps_left = plan(manual)
        self.enter_step()

    def enter_step(self):
        name, cycles = self.steps_left[0]
        self.stage = name
        self.stage_entered = self.edges()
        self.stages.append((self.now, name))
        if name in SETTLES:
            self.group = self.steps_left[:3]
        for armed in self.armed_gaps:
            if armed[0] == name and armed[3] > 0:
                armed[3] -= 1
                self.arm_gap(armed[1], armed[2])
        self.after_edges(cycles, self.end_step, sequenced=True)

    def arm_gap(self, cycles, length_ps):
        epoch = self.reference_epoch

        def stop():
            if epoch == self.reference_epoch:
                self.halt_reference()
                self.start_reference(length_ps)
        self.at(self.edge_time(self.edges() + cycles) + self.t_ref // 2, stop)

    def end_step(self):
        name, _ = self.steps_left.pop(0)
        if name == "ring_check" and not self.ring_checked():
            return
        if name in COUNTED.values() and self.spoiled:
            self.spoiled = False
            self.gaps += 1
            if self.gaps > GAP_REPEATS:
                self.calibration_error()
                return
            self.steps_left[:0] = self.group
        if name == "trim" and self.found[1] is None:
            self.calibration_error()
            return
        if name == "final_settle":
            self.release(*self.found)
            return
        self.enter_step()

    def ring_checked(self):
        """Ring check at band 8 and the middle tap, prescaler edges at /4 over 4 reference cycles."""
        edges = math.floor(self.ring.frequency(calibration.BAND_START, TAPS[1] * self.parameters.vdd)
                           / self.parameters.f_ref)
        if edges < RING_MINIMUM:
            self.calibration_error()
            return False
        self.ring_ok = True
        return True

    def calibration_error(self):
        self.cal_error = True
        self.ring_ok = False
        self.step = "idle"
        self.ring_running = False

    def stop_ring(self):
        self.step = "idle"
        self.ring_ok = False
        self.ring_running = False

    # lock

    def release(self, band, code):
        """cal_done, and the detector and pump released at the middle tap. The found codes go
        into BAND and ICP on the first bus cycle without a write once cal_done has crossed."""
        manual, ratio, _, _ = self.word
        if not manual:
            self.calibrated[ratio] += 1
        self.cal_done = True
        self.step = "released"
        self.at(self.rising_edge(STATUS_SYNC + 1), lambda: self.copy_codes(band, code))
        parameters = self.parameters
        if parameters.pwd_threshold_s is None:
            raise ValueError("pwd_threshold_s is not measured at this corner, so lock cannot be judged")
        self.loop = Loop(self.ring, band, code, parameters, ratio)
        vctrl = TAPS[1] * parameters.vdd
        self.loop.vctrl = self.loop.vzero = vctrl

        # the first divider edge after release, against the next reference edge
        self.loop.phase = parameters.divider_latency_s + ratio / self.ring.frequency(band, vctrl) - parameters.t_ref
        self.released_at = self.now
        self.released_edge = self.edges()
        self.cycles = 0
        self.windows = sequence.LockWindows()
        self.compare(self.loop.phase)
        self.after_edges(WINDOW, self.window_end, sequenced=True)

    def copy_codes(self, band, code):
        if self.write_edge == self.now:
            self.at(self.now + self.t_bus, lambda: self.copy_codes(band, code))
            return
        self.band, self.icp = band, code

    def compare(self, phase):
        parameters = self.parameters
        pulse, = sequence.detector_pulses([phase], parameters.t_ref, parameters.pwd_threshold_s,
                                          parameters.reset_pulse_s)
        self.windows.compare(pulse, phase / parameters.t_ref)

    def catch_up(self, time):
        """Step the loop up to the comparison that the last reference edge before the given time
        computes. The first comparison comes FIRST_COMPARISON edges after the release, and each
        later one is computed on the reference edge before it, so a drift reaches the loop
        where it reaches the logic bench's."""
        due = (time - self.released_at) // self.t_ref - 1
        while self.cycles < due:
            self.compare(self.loop.step())
            self.cycles += 1

    def window_end(self):
        self.catch_up(self.now)
        while self.windows.edge < self.edges() - self.released_edge:
            self.windows.step(lor=self.lor)
        self.lock_state = self.windows.lock
        if self.windows.found:
            self.pll_selected = True
            self.select()
        self.after_edges(WINDOW, self.window_end, sequenced=True)


def given_outcomes(pairs):
    """A ratio's given outcome as a list of (band, code) pairs, from one pair or a list of them."""
    if np.ndim(pairs) == 1:
        pairs = [pairs]
    return [tuple(pair) for pair in pairs]


def no_band_scale(ring, vdd, ratio, f_ref=calibration.F_REF):
    """Factor that brings the fastest band's 0.65 tap to 0.9 of the target, so that no band reaches it."""
    top = max(ring.frequency(band, TAPS[2] * vdd) for band in range(calibration.BANDS))
    return 0.9 * ratio * f_ref / top


def cooling_scale(window_ends, band, temp, cooled_to):
    """Factor by which the band's 0.65-tap frequency moves from temp to cooled_to, from the
    corner's measured window ends."""
    try:
        return window_ends[str(int(cooled_to))][str(band)][1] / window_ends[str(int(temp))][str(band)][1]
    except KeyError:
        raise ValueError(f"band {band} has no measured window end at {temp:g} and {cooled_to:g} C") from None
