import math

import numpy as np

F_REF = 40e6
BANDS = 16
PUMP_CODES = 16
# the trim's 32 cycles leave delta C at 22 or more at slow, fine enough for the
# bandwidth rows, and K is 33 scaled from the 48-cycle trim
TRIM_CYCLES = 32
TRIM_K = 22
PRESCALE = 4


BAND_WINDOW = 32
BAND_START = 8
BAND_TRIALS = 4


def tap_frequencies(tap_hz, name="middle-tap"):
    tap_hz = np.asarray(tap_hz, dtype=float)
    if tap_hz.shape != (BANDS,) or not np.all(np.isfinite(tap_hz)) or not np.all(tap_hz > 0):
        raise ValueError(f"need {BANDS} positive finite {name} frequencies, got {tap_hz!r}")
    return tap_hz


def band_count(ring_hz, ratio, cycles=BAND_WINDOW, f_ref=F_REF):
    """Divider edges expected in the band search's window, as a fraction."""
    return ring_hz / ratio * cycles / f_ref


def trim_count(ring_hz, cycles=TRIM_CYCLES, f_ref=F_REF):
    """Prescaler edges at /4 counted over the given reference cycles."""
    return math.floor(ring_hz / PRESCALE * cycles / f_ref)


def trim_difference(low_tap_hz, high_tap_hz):
    """Delta C: count at the 0.65 tap less the count at the 0.35 tap."""
    return trim_count(high_tap_hz) - trim_count(low_tap_hz)


def band_search(count_of_band, window=BAND_WINDOW):
    """The control logic's search: the band whose count came nearest the window, over every trial.

    count_of_band(band, trial) gives the whole count that the logic reads at that trial.
    """
    band, step = BAND_START, BAND_START // 2
    best, best_error = band, None
    for trial in range(BAND_TRIALS):
        count = count_of_band(band, trial)
        error = abs(count - window)
        if best_error is None or error < best_error:
            best, best_error = band, error
        fast = count > window
        if trial == BAND_TRIALS - 1:
            # band 0 is never tried, so a band 1 still too fast steps down to it
            return 0 if band == 1 and fast else best
        band = band - step if fast else band + step
        step //= 2


def either_way(expected):
    """The whole counts that a window expecting this many edges can read, by its phase."""
    return sorted({math.floor(expected), math.ceil(expected)})


def search_outcomes(mid_tap_hz, ratio):
    """Every band that the search can return when each count is its expected value rounded either way."""
    mid_tap_hz = tap_frequencies(mid_tap_hz)
    counts = [either_way(band_count(each, ratio)) for each in mid_tap_hz]
    outcomes = set()
    for choice in range(2 ** BAND_TRIALS):
        def count(band, trial, choice=choice):
            return counts[band][((choice >> trial) & 1) % len(counts[band])]
        outcomes.add(band_search(count))
    return outcomes


def pump_code(delta_count, ratio, k=TRIM_K):
    """Pump code from (code + 1) * delta C = K * N, halves rounded up as the logic's divider does."""
    if delta_count <= 0:
        raise ValueError(f"trim count difference {delta_count} is not positive")
    quotient = min((2 * k * ratio + delta_count) // (2 * delta_count), PUMP_CODES)
    return max(quotient - 1, 0)


def trim_code(low_count, high_count, ratio):
    """Pump code from the two trim counts, or None for the logic's cal_error."""
    target = ratio * TRIM_CYCLES // PRESCALE
    if high_count <= low_count or not low_count <= target <= high_count:
        return None
    return pump_code(high_count - low_count, ratio)


def trim_outcomes(low_tap_hz, high_tap_hz, ratio):
    """Every pump code that the trim can give with each count rounded either way, or None for cal_error."""
    lows, highs = (either_way(ring_hz / PRESCALE * TRIM_CYCLES / F_REF) for ring_hz in (low_tap_hz, high_tap_hz))
    return {trim_code(low, high, ratio) for low in lows for high in highs}


def calibration_outcomes(low_tap_hz, mid_tap_hz, high_tap_hz, ratio):
    """Every (band, pump code) that band search and trim can reach, code None for cal_error."""
    low_tap_hz = tap_frequencies(low_tap_hz, "low-tap")
    high_tap_hz = tap_frequencies(high_tap_hz, "high-tap")
    return {(band, code)
            for band in search_outcomes(mid_tap_hz, ratio)
            for code in trim_outcomes(low_tap_hz[band], high_tap_hz[band], ratio)}


def floor_outcome(low_tap_hz, mid_tap_hz, high_tap_hz, ratio):
    """Band, count difference and pump code with every count rounded down, code None for cal_error."""
    low_tap_hz = tap_frequencies(low_tap_hz, "low-tap")
    mid_tap_hz = tap_frequencies(mid_tap_hz)
    high_tap_hz = tap_frequencies(high_tap_hz, "high-tap")
    band = band_search(lambda band, trial: math.floor(band_count(mid_tap_hz[band], ratio)))
    low, high = trim_count(low_tap_hz[band]), trim_count(high_tap_hz[band])
    return band, high - low, trim_code(low, high, ratio)


def preset_voltage(vctrl, freq_hz, target_hz):
    """Control voltage for the target frequency, from a quadratic through the measured points."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq_hz = np.asarray(freq_hz, dtype=float)
    if not np.all(np.diff(freq_hz) > 0):
        raise ValueError(f"tuning curve is not rising: {freq_hz}")
    if not freq_hz[0] <= target_hz <= freq_hz[-1]:
        raise ValueError(f"{target_hz / 1e6:.1f} MHz lies outside the measured band "
                         f"({freq_hz[0] / 1e6:.1f} to {freq_hz[-1] / 1e6:.1f} MHz)")
    a, b, c = np.polyfit(vctrl, freq_hz, 2)
    roots = np.roots([a, b, c - target_hz])
    real = [r.real for r in roots if abs(r.imag) < 1e-12 and vctrl[0] <= r.real <= vctrl[-1]]
    if not real:
        return float(np.interp(target_hz, freq_hz, vctrl))
    return float(real[0])


def band_bits(code, width=4):
    """Binary bits, most significant first."""
    return [(code >> bit) & 1 for bit in reversed(range(width))]
