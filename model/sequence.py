import math

REF_HZ = 40e6
SLOWEST_BYPASS_HZ = 10e6
HELD_BYPASS_CYCLES = 4
BAND_TRIALS = 4
# a slip or a long pulse spoils a window of any length, so two windows of 16 edges suffice
LOCK_WINDOW = 16
LOCK_DRAIN = 4
LOCK_WINDOWS = 2
RESET_SYNC = 2

# pfd_en is registered from the step, and the divider's first edge after its release at that
# edge is compared at the next reference edge
FIRST_COMPARISON = 2

# the count gate opens on the falling edge after the registered request
GATE_OPEN = 1.5


def stop_cycles(bypass_hz=SLOWEST_BYPASS_HZ, from_reset=False):
    """Reference cycles of the stop step when on_byp is already high, as after a power-on reset
    released together with rst_n (from_reset), where por forces the mux.

    The step ends before the eight-cycle timeout. The logic takes two bypass cycles to
    synchronize on_byp, four with it and sel_byp high, and one to register the end, then two
    reference flip-flops and the step change. After a reset the bypass domain's own reset is
    released first, on its second edge.
    """
    bypass_cycles = 2 + HELD_BYPASS_CYCLES + 1 + (RESET_SYNC if from_reset else 0)
    return math.ceil(bypass_cycles * REF_HZ / bypass_hz) + 3


# start counts from the bus write to the first sequencer step and overlaps the stop step
# when the write comes early, so the sum is a bound; bypass is one cycle when the ring is
# already stopped and lor is low
STEPS = (
    ("stop", stop_cycles(from_reset=True)),
    ("start", 3),
    ("bypass", 1),
    ("bias", 32),
    ("ring_settle", 16),
    ("ring_count", 4),
    ("ring_check", 4),
    *((("band_settle", 4), ("band_count", 32), ("band_decide", 6)) * BAND_TRIALS),
    ("low_settle", 12),
    ("low_count", 32),  # delta C stays 22 or more at slow
    ("low_read", 4),
    ("high_settle", 12),
    ("high_count", 32),
    ("high_read", 4),
    ("trim", 1),
    ("divide", 17),
    ("final_settle", 12),
)


def release_cycles(steps=STEPS):
    """Reference cycles from the release of rst_n to the release of detector and pump."""
    return sum(cycles for _, cycles in steps)


def detector_pulses(phases, t_ref, threshold, reset):
    """The part of each comparison's detector pulse past the pwd threshold, as (start, end) in
    reference periods from its reference edge, or None for a pulse under the threshold.

    phases are the divider edge less the reference edge of each comparison, in seconds. The late
    input's pulse lasts the phase error plus the detector's reset pulse. An early divider's pulse
    is taken from the reference edge on, as the logic bench's loop makes it.
    """
    pulses = []
    for phase in phases:
        if abs(phase) + reset <= threshold:
            pulses.append(None)
            continue
        start = max(min(phase, 0.0) + threshold, 0.0)
        end = max(phase, 0.0) + reset
        pulses.append((start / t_ref, max(end, start) / t_ref))
    return pulses


class LockWindows:
    """ctrl.sv's lock windows taken one reference edge at a time from the release (the edge that
    ends final_settle), for a loop whose comparisons are given as they come.

    compare() adds the next comparison, with its part past the pwd threshold from
    detector_pulses and its divider edge in reference periods from its reference edge. step()
    takes the next reference edge. An edge needs the comparisons up to three edges before it, and
    the decision at the end of a drain counts the divider edges of the comparisons given by then.
    lock and good follow lock_state and good_windows, and found is lock_found on the last edge.
    """

    def __init__(self, window=LOCK_WINDOW, drain=LOCK_DRAIN, windows=LOCK_WINDOWS):
        self.window, self.drain, self.windows = window, drain, windows
        self.comparisons = 0
        self.times = []
        self.covered = set()
        self.edge = 0

        # pw_long's latch and its two reference flip-flops, whose second drives pw_clr
        self.latch = self.first = self.second = False

        self.counting, self.timer, self.seen = True, 0, False
        self.window_start = 0
        self.good = 0
        self.lock = self.found = False

    def compare(self, pulse, edge=0.0):
        reference = FIRST_COMPARISON + self.comparisons
        self.comparisons += 1
        self.times.append(reference + edge)

        # intervals between reference edges that a long pulse covers
        if pulse is not None:
            begin = reference + math.floor(pulse[0])
            self.covered.update(range(begin, max(reference + math.ceil(pulse[1]), begin + 1)))

    def gate(self):
        """The divider count's gate as (open, close) in reference periods from the release."""
        opened = self.window_start + GATE_OPEN
        return opened, opened + self.window

    def deciding(self):
        """Whether the next edge ends a drain and judges its window."""
        return not self.counting and self.timer == self.drain - 1

    def step(self, lor=False):
        """Take the next reference edge. Returns None, or whether the window judged on it is good."""
        self.edge += 1
        self.found = False

        # pw_clr high over the cycle before this edge clears the latch and hides a pulse in it
        self.latch = not self.second and (self.latch or self.edge - 1 in self.covered)
        self.covered.discard(self.edge - 1)
        event = self.second
        self.first, self.second = self.latch, self.first

        if self.counting:
            self.seen |= event
            if self.timer == self.window - 1:
                self.counting, self.timer = False, 0
            else:
                self.timer += 1
            return None

        if self.timer != self.drain - 1:
            self.seen |= event
            self.timer += 1
            return None

        opened, closed = self.gate()
        count = sum(1 for time in self.times if opened < time < closed)
        good = count == self.window and not self.seen and not event and not lor
        if good:
            self.found = self.good == self.windows - 1
            self.lock |= self.found
            self.good = min(self.good + 1, self.windows)
        else:
            self.good = 0
            self.lock = False
        self.counting, self.timer, self.seen = True, 0, False
        self.window_start = self.edge

        # no later gate opens before this one's end
        self.times = [time for time in self.times if time > closed]
        return good


def lock_rise(pulses, edges=None, hold=False, window=LOCK_WINDOW, drain=LOCK_DRAIN, windows=LOCK_WINDOWS):
    """Reference cycles from the release (the edge that ends final_settle) to the rise of lock, as
    ctrl.sv counts them. None when lock does not rise within the comparisons given, or, with hold,
    when a later window that they cover fails.

    pulses[k] is comparison k's part past the pwd threshold from detector_pulses, and edges[k] its
    divider edge in reference periods from its reference edge (every edge on time without edges).
    The comparisons start FIRST_COMPARISON edges after the release.
    """
    if edges is None:
        edges = [0.0] * len(pulses)
    if len(edges) != len(pulses):
        raise ValueError(f"{len(pulses)} pulses and {len(edges)} divider edges")
    detector = LockWindows(window, drain, windows)
    for pulse, edge in zip(pulses, edges):
        detector.compare(pulse, edge)

    last = len(pulses) + FIRST_COMPARISON
    rise = None
    while detector.edge < last:
        # a window whose count runs past the comparisons given is not judged
        if detector.deciding() and detector.gate()[1] > last - 1:
            break
        good = detector.step()
        if good is None:
            continue
        if detector.found and rise is None:
            rise = detector.edge
            if not hold:
                return rise
        elif not good and rise is not None:
            return None
    return rise


def lock_cycles(acquired):
    """Reference cycles from the release to the lock flag, for a loop whose comparisons before
    `acquired` fire pw_long and whose later ones do not, with every divider edge on time."""
    if acquired < 0:
        raise ValueError(f"acquisition of {acquired} cycles")
    tail = (LOCK_WINDOWS + 3) * (LOCK_WINDOW + LOCK_DRAIN)
    return lock_rise([(0.0, 0.5)] * acquired + [None] * tail)
