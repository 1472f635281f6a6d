import math

REF_HZ = 40e6
SLOWEST_BYPASS_HZ = 10e6
HELD_BYPASS_CYCLES = 4
BAND_TRIALS = 4
LOCK_WINDOW = 32
LOCK_DRAIN = 4
LOCK_WINDOWS = 2
RESET_SYNC = 2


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
    ("low_count", 48),
    ("low_read", 4),
    ("high_settle", 12),
    ("high_count", 48),
    ("high_read", 4),
    ("trim", 1),
    ("divide", 17),
    ("final_settle", 12),
)

# the detector and pump are released when final_settle ends, and lock rises this many
# cycles after the start of the first of two good windows
LOCK_CYCLES = LOCK_WINDOWS * (LOCK_WINDOW + LOCK_DRAIN)


def release_cycles(steps=STEPS):
    """Reference cycles from the release of rst_n to the release of detector and pump."""
    return sum(cycles for _, cycles in steps)


def lock_cycles(acquired):
    """Reference cycles from the release to the lock flag, for a loop whose detector pulses stay
    under the pulse-width threshold from `acquired` cycles after the release on.

    The windows follow one another from the release, and a window counts only when it starts
    after the acquisition, so lock rises at the end of the second good window.
    """
    if acquired < 0:
        raise ValueError(f"acquisition of {acquired} cycles")
    window = LOCK_WINDOW + LOCK_DRAIN
    first_good = -(-acquired // window)
    return (first_good + LOCK_WINDOWS) * window
