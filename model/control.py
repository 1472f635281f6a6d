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


def steps_between(first, last):
    names = [name for name, _ in sequence.STEPS]
    return sum(cycles for _, cycles in sequence.STEPS[names.index(first):names.index(last) + 1])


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

    The registers and STATUS follow the bus, the sequence runs the steps of model/sequence.py
    on the reference, the band search and trim come from model/calibration.py with every count
    rounded down, and lock comes from the sampled loop of model/loop.py judged in the logic's
    36-cycle windows. The three bus calls advance time as the logic bench's bus does.

    outcome, where given, maps a ratio to the band and pump code that the calibration takes in
    place of the rounded-down one. Each count can read one edge either way with the phase of its
    window, which the model does not follow, so a comparison with the RTL gives it the RTL's
    outcome; one that the counts cannot reach is refused.
    """

    def __init__(self, parameters, ring, bus_hz=50e6, bypass_hz=1e9 / 30, reference=True, outcome=None):
        self.parameters = parameters
        self.outcome = dict(outcome or {})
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

        # reference domain
        self.generation = 0
        self.step = "idle"
        self.ring_running = False
        self.waiting = []
        self.word = None
        self.lock_state = False
        self.pll_selected = False
        self.bypass_ref = False
        self.enable_ref = False
        self.cal_done = self.cal_error = self.ring_ok = False
        self.loop = None

        # bypass domain and mux
        self.reference = False
        self.reference_epoch = 0
        self.origin = None
        self.falls = 0
        self.ref_present = False
        self.lor = False
        self.selected_bypass = True
        self.on_bypass = True
        self.lor_in_calibration = False
        self._history = [(0, self.flags())]

        # the logic bench's reference rises first one period after the start
        if reference:
            self.start_reference(self.t_ref)

    # events

    def at(self, time, action, sequenced=False):
        """Run action at the given time. A sequenced action is dropped when the sequence has
        moved on (a new start, or a frozen reference) before it is due."""
        generation = self.generation
        if sequenced:
            def guarded():
                if generation == self.generation:
                    action()
        else:
            guarded = action
        heapq.heappush(self._queue, (max(time, self.now), next(self._order), guarded))

    def advance(self, time):
        while self._queue and self._queue[0][0] <= time:
            self.now, _, action = heapq.heappop(self._queue)
            action()
            self._note()
        self.now = max(self.now, time)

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
        self.advance(self.rising_edge())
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

    def reference_edge(self, cycles):
        """Time of the given reference rising edge after now."""
        passed = (self.now - self.origin) // self.t_ref
        return self.origin + (passed + cycles) * self.t_ref

    def in_reference(self, cycles, action):
        """Run action when the reference domain has taken a request through its flip-flops,
        which needs reference edges."""
        if self.reference:
            self.at(self.reference_edge(cycles), action)
        else:
            self.waiting.append((cycles, action))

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
            waiting, self.waiting = self.waiting, []
            for cycles, action in waiting:
                self.at(self.reference_edge(cycles), action)
            self.resume()
        self.at(self.now + delay_ps, start)

    def stop_reference(self):
        """The reference stops low, just after its next falling edge, which the bus waits for."""
        if not self.reference:
            return
        self.advance(self.origin + self.falls_since_origin() * self.t_ref + self.t_ref // 2)
        run = self.falls_since_origin()
        self.falls += run
        self.reference = False
        self.reference_epoch += 1
        self.generation += 1
        epoch = self.reference_epoch

        # ref_present falls 16 bypass cycles after the bypass domain saw bit 2 of the count toggle
        since_toggle = self.falls % REFERENCE_MARKER
        toggle = self.origin + max(run - since_toggle - 1, 0) * self.t_ref + self.t_ref // 2
        self.at(max(toggle + (ABSENT_CYCLES + 2) * self.t_bypass, self.now), lambda: self.reference_absent(epoch))
        if self.step == "released":
            self.catch_up(self.now)
            self.at(self.now + LOR_DIVIDER_CYCLES * self.t_ref, lambda: self.raise_lor(epoch))
        self._note()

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
        """The reference is back, and the reference domain goes on from where it stopped."""
        if self.step == "released":
            # the detector stays off under lor, so every window fails
            self.lock_state = False
        elif self.step == "calibrating" and self.lor_in_calibration:
            self.at(self.reference_edge(REQUEST_SYNC + 1), self.stop_ring, sequenced=True)
        elif self.step in ("bypass", "calibrating"):
            # a gap too short for ref_present to fall spoils the counts, so the model starts over
            self.at(self.reference_edge(1), self.bias, sequenced=True)

    def drift(self, scale):
        """From now on the ring runs at the given factor of its frequency."""
        if self.step == "released":
            self.catch_up(self.now)
        self.ring = HeldRing(self.ring, scale)
        if self.loop is not None:
            self.loop.ring = self.ring

    # sequence

    def take_requests(self, bypass, enable):
        self.bypass_ref = bypass
        was_enabled, self.enable_ref = self.enable_ref, enable
        if was_enabled and not enable and self.step != "idle":
            self.generation += 1
            self.lock_state = False
            self.pll_selected = False
            self.at(self.now + sequence.stop_cycles(self.bypass_hz) * self.t_ref, self.stop_ring, sequenced=True)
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
            self.at(self.now + cycles * self.t_ref, self.stop_ring, sequenced=True)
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
        self.at(self.now + cycles * self.t_ref, self.bias, sequenced=True)

    def clear_lor(self):
        self.lor = False
        self.lor_in_calibration = False

    def select(self):
        wanted = not self.pll_selected or self.bypass_ref
        if wanted != self.selected_bypass:
            self.selected_bypass = wanted
            self.at(self.now + MUX_CYCLES * self.t_bypass, lambda: self.mux(wanted))

    def mux(self, wanted):
        if wanted == self.selected_bypass:
            self.on_bypass = wanted

    def tap_frequencies(self, tap):
        vdd = self.parameters.vdd
        return np.array([self.ring.frequency(band, tap * vdd) for band in range(calibration.BANDS)])

    def bias(self):
        self.step = "calibrating"
        self.ring_ok = False
        self.ring_running = True
        start = self.now
        manual, ratio, band, icp = self.word
        checked = start + steps_between("bias", "ring_check") * self.t_ref

        # ring check at band 8 and the middle tap, prescaler edges at /4 over 4 reference cycles
        edges = math.floor(self.ring.frequency(calibration.BAND_START, TAPS[1] * self.parameters.vdd)
                           / self.parameters.f_ref)
        if edges < RING_MINIMUM:
            self.at(checked, self.calibration_error, sequenced=True)
            return
        self.at(checked, self.ring_checked, sequenced=True)
        if manual:
            self.at(checked + steps_between("final_settle", "final_settle") * self.t_ref,
                    lambda: self.release(band, icp), sequenced=True)
            return

        low, mid, high = (self.tap_frequencies(tap) for tap in TAPS)
        band, _, code = calibration.floor_outcome(low, mid, high, ratio)
        if ratio in self.outcome:
            reachable = calibration.calibration_outcomes(low, mid, high, ratio)
            if tuple(self.outcome[ratio]) not in reachable:
                raise ValueError(f"band and pump code {self.outcome[ratio]} for N = {ratio} are not among the "
                                 f"outcomes that the counts can reach, {sorted(reachable, key=str)}")
            band, code = self.outcome[ratio]
        if code is None:
            self.at(start + steps_between("bias", "trim") * self.t_ref, self.calibration_error, sequenced=True)
            return
        self.at(start + steps_between("bias", "final_settle") * self.t_ref,
                lambda: self.release(band, code), sequenced=True)

    def ring_checked(self):
        self.ring_ok = True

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
        """cal_done, the found codes in BAND and ICP, and the detector and pump released at the middle tap."""
        _, ratio, _, _ = self.word
        self.cal_done = True
        self.band, self.icp = band, code
        self.step = "released"
        parameters = self.parameters
        if parameters.pwd_threshold_s is None:
            raise ValueError("pwd_threshold_s is not measured at this corner, so lock cannot be judged")
        self.loop = Loop(self.ring, band, code, parameters, ratio)
        vctrl = TAPS[1] * parameters.vdd
        self.loop.vctrl = self.loop.vzero = vctrl

        # the first divider edge after release, against the next reference edge
        self.loop.phase = parameters.divider_latency_s + ratio / self.ring.frequency(band, vctrl) - parameters.t_ref
        self.released_at = self.now
        self.cycles = 0
        self.good_windows = 0
        self.window_bad = self.pulse_long(self.loop.phase)
        self.window_phase = self.loop.phase
        self.at(self.now + WINDOW * self.t_ref, self.window_end, sequenced=True)

    def pulse_long(self, phase):
        return abs(phase) + self.parameters.reset_pulse_s > self.parameters.pwd_threshold_s

    def catch_up(self, time):
        """Step the loop to the last reference edge before the given time."""
        due = (time - self.released_at) // self.t_ref
        while self.cycles < due:
            self.window_bad |= self.pulse_long(self.loop.step())
            self.cycles += 1

    def window_end(self):
        self.catch_up(self.now)

        # a window holds 32 divider edges only while the phase moves by less than a period
        slipped = abs(self.loop.phase - self.window_phase) >= self.parameters.t_ref
        if self.window_bad or slipped or self.lor:
            self.good_windows = 0
            self.lock_state = False
        else:
            found = self.good_windows == sequence.LOCK_WINDOWS - 1
            self.good_windows = min(self.good_windows + 1, sequence.LOCK_WINDOWS)
            if found:
                self.lock_state = True
                self.pll_selected = True
                self.select()
        self.window_bad = False
        self.window_phase = self.loop.phase
        self.at(self.now + WINDOW * self.t_ref, self.window_end, sequenced=True)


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
