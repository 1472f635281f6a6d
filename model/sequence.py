"""Start-up and calibration sequence of rtl/ctrl.sv, in reference cycles."""

BAND_TRIALS = 4
LOCK_WINDOW = 32
LOCK_DRAIN = 4
LOCK_WINDOWS = 2

# start counts from the bus write to the first sequencer step, one cycle of which is the
# write waiting for a reference edge; bypass is one cycle when the output is already on
# the bypass clock and lasts until on_byp otherwise
STEPS = (
    ("start", 3),
    ("bypass", 1),
    ("bias", 16),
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
    """Reference cycles from the start write to the release of detector and pump."""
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
