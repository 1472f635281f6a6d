import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import interpolate, linalg, optimize

PUMP_CODES = 16
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)


class ParameterError(ValueError):
    pass


class Ring:
    """Tuning curves of the ring, one per band, from measured points."""

    def __init__(self, curves):
        if not curves:
            raise ParameterError("no tuning curve given")
        self.curves = {}
        self._splines = {}
        for band, (vctrl, freq) in curves.items():
            vctrl = np.asarray(vctrl, dtype=float)
            freq = np.asarray(freq, dtype=float)
            if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 2:
                raise ParameterError(f"band {band}: need two or more (vctrl, frequency) pairs")
            if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
                raise ParameterError(f"band {band}: tuning curve is not finite")
            if not np.all(np.diff(vctrl) > 0):
                raise ParameterError(f"band {band}: control voltages are not rising")
            if not np.all(np.diff(freq) > 0):
                raise ParameterError(f"band {band}: frequency does not rise with vctrl")
            self.curves[int(band)] = (vctrl, freq)
            self._splines[int(band)] = interpolate.PchipInterpolator(vctrl, freq, extrapolate=False)

    def _curve(self, band):
        if band not in self.curves:
            raise KeyError(f"band {band} has no tuning curve")
        return self.curves[band], self._splines[band]

    def frequency(self, band, vctrl):
        (volts, freq), spline = self._curve(band)
        vctrl = np.asarray(vctrl, dtype=float)
        result = spline(np.clip(vctrl, volts[0], volts[-1]))

        # straight lines beyond the measured points, with the end segments' slopes
        low_slope = (freq[1] - freq[0]) / (volts[1] - volts[0])
        high_slope = (freq[-1] - freq[-2]) / (volts[-1] - volts[-2])
        result = np.where(vctrl < volts[0], freq[0] + low_slope * (vctrl - volts[0]), result)
        result = np.where(vctrl > volts[-1], freq[-1] + high_slope * (vctrl - volts[-1]), result)
        return result if result.ndim else float(result)

    def gain(self, band, vctrl):
        (volts, freq), spline = self._curve(band)
        vctrl = np.asarray(vctrl, dtype=float)
        slope = spline.derivative()(np.clip(vctrl, volts[0], volts[-1]))
        slope = np.where(vctrl < volts[0], (freq[1] - freq[0]) / (volts[1] - volts[0]), slope)
        slope = np.where(vctrl > volts[-1], (freq[-1] - freq[-2]) / (volts[-1] - volts[-2]), slope)
        return slope if slope.ndim else float(slope)

    def voltage(self, band, freq_hz):
        """Control voltage at which the band runs at the given frequency."""
        (volts, _), _ = self._curve(band)
        span = volts[-1] - volts[0]
        low, high = volts[0] - span, volts[-1] + span
        if not self.frequency(band, low) <= freq_hz <= self.frequency(band, high):
            raise ValueError(f"band {band} does not reach {freq_hz / 1e6:.1f} MHz")
        return optimize.brentq(lambda v: self.frequency(band, v) - freq_hz, low, high, xtol=1e-9)


@dataclass
class Parameters:
    vdd: float
    temp: float
    f_ref: float
    curves: dict
    pump: dict
    r: float
    c1: float
    c2: float
    reset_pulse_s: float
    divider_latency_s: float
    pwd_threshold_s: float | None
    pump_leak: float = 0.0

    @property
    def t_ref(self):
        return 1.0 / self.f_ref


SCALARS = ("vdd", "temp", "f_ref", "r", "c1", "c2", "reset_pulse_s", "divider_latency_s",
           "pwd_threshold_s")


def corner_file(root, corner):
    """The model's parameter file of a corner: model/corners, or the folder that CORNER_FILES names."""
    return Path(root) / os.environ.get("CORNER_FILES", "model/corners") / f"{corner}.json"


def load_parameters(path):
    """A corner's measured parameters from model/corners/CORNER.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: parameter file not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: cannot be read as JSON ({error})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a JSON object")
    return parameters_from(data, str(path))


def parameters_from(data, source="parameters", unmeasured=()):
    """Parameters from their JSON form; keys in unmeasured may be null and stay None."""
    values = {}
    for key in SCALARS:
        value = data.get(key)
        if key in unmeasured and value is None:
            values[key] = None
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ParameterError(f"{source}: '{key}' is missing or not a finite number ({value!r})")
        values[key] = float(value)
    for key in SCALARS:
        if key != "temp" and values[key] is not None and values[key] <= 0:
            raise ParameterError(f"{source}: '{key}' = {values[key]} is not positive")

    try:
        curves = {int(band): (np.asarray(curve["vctrl_v"], dtype=float),
                              np.asarray(curve["freq_hz"], dtype=float))
                  for band, curve in data["curves"].items()}
        pump = {int(code): (float(currents["up_a"]), float(currents["down_a"]))
                for code, currents in data["pump"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ParameterError(f"{source}: curves or pump currents are garbled ({error!r})") from None
    Ring(curves)
    if sorted(pump) != list(range(PUMP_CODES)):
        raise ParameterError(f"{source}: pump currents for codes {sorted(pump)}, need 0 to {PUMP_CODES - 1}")
    for code, (up, down) in pump.items():
        if not (math.isfinite(up) and math.isfinite(down) and up > 0 and down > 0):
            raise ParameterError(f"{source}: pump code {code} has currents {up}, {down}")
    leak = data.get("pump_leak", 0.0)
    if not isinstance(leak, (int, float)) or not math.isfinite(leak):
        raise ParameterError(f"{source}: 'pump_leak' is not a finite number ({leak!r})")
    return Parameters(curves=curves, pump=pump, pump_leak=float(leak), **values)


class Filter:
    """R from vctrl to the zero node, C1 from the zero node to vss, C2 from vctrl to vss.

    With a constant current I into vctrl the total charge C1·vzero + C2·vctrl grows as I·t, and
    the voltage across R relaxes to I·R·C1/(C1 + C2) with the time constant R·C1·C2/(C1 + C2).
    """

    def __init__(self, r, c1, c2):
        self.r, self.c1, self.c2 = r, c1, c2
        self.c_total = c1 + c2
        self.tau = r * c1 * c2 / self.c_total

    def advance(self, vctrl, vzero, current, duration):
        """Exact node voltages after a constant current for the given time (arrays allowed)."""
        charge = self.c1 * vzero + self.c2 * vctrl + current * np.asarray(duration)
        across_final = current * self.r * self.c1 / self.c_total
        across = across_final + (vctrl - vzero - across_final) * np.exp(-np.asarray(duration) / self.tau)
        return (charge + self.c1 * across) / self.c_total, (charge - self.c2 * across) / self.c_total

    def impedance(self, omega):
        s = 1j * np.asarray(omega)
        return (1 + s * self.r * self.c1) / (s * self.c_total * (1 + s * self.tau))


class Loop:
    """The sampled loop at one ratio, band and pump code.

    State: vctrl and vzero in volts, and phase in seconds (divider edge less reference edge,
    positive when the divider is late). The ring advances the divider by f/N, so
    d(phase)/dt = 1 - Tref·f(vctrl)/N.
    """

    def __init__(self, ring, band, code, parameters, ratio):
        self.ring = ring
        self.band = band
        self.code = code
        self.parameters = parameters
        self.ratio = ratio
        self.t_ref = parameters.t_ref
        self.filter = Filter(parameters.r, parameters.c1, parameters.c2)
        self.i_up, self.i_down = parameters.pump[code]
        self.icp = 0.5 * (self.i_up + self.i_down)
        self.target_hz = ratio * parameters.f_ref
        self.v_lock = ring.voltage(band, self.target_hz)
        self.kvco = ring.gain(band, self.v_lock)
        if self.kvco <= 0:
            raise ValueError(f"band {band} has no gain at its lock voltage {self.v_lock:.3f} V")
        self.vctrl = self.vzero = self.v_lock
        self.phase = 0.0

    # large-signal step

    def _pulses(self):
        """Pump segments from the step's start as (duration, current into vctrl).

        The earlier of the two detector edges is placed at the step's start. For a leading divider
        that delays the down pulse by the phase error, which is small against R·C2."""
        reset = self.parameters.reset_pulse_s
        lead = min(abs(self.phase), self.t_ref)
        end = min(lead + reset, self.t_ref)
        if self.phase >= 0:
            first = self.i_up
        else:
            first = -self.i_down
        segments = [(lead, first), (end - lead, self.i_up - self.i_down), (self.t_ref - end, 0.0)]
        return [(duration, current - self.parameters.pump_leak) for duration, current in segments
                if duration > 0]

    def step(self):
        """One reference period; returns the phase error at the next reference edge."""
        drift = 0.0
        for duration, current in self._pulses():
            times = 0.5 * duration * (GAUSS_NODES + 1)
            vctrl, _ = self.filter.advance(self.vctrl, self.vzero, current, times)
            drift += 0.5 * duration * np.dot(GAUSS_WEIGHTS, self.ring.frequency(self.band, vctrl))
            self.vctrl, self.vzero = self.filter.advance(self.vctrl, self.vzero, current, duration)
        self.phase += self.t_ref - self.t_ref * drift / self.ratio
        return self.phase

    def run(self, cycles):
        return np.array([self.step() for _ in range(cycles)])

    # small-signal loop at the lock voltage

    def state_space(self):
        """Discrete state matrix over one period and the charge input, state (vctrl, vzero, phase)."""
        r, c1, c2 = self.parameters.r, self.parameters.c1, self.parameters.c2
        slope = self.t_ref * self.kvco / self.ratio
        continuous = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                               [1 / (r * c1), -1 / (r * c1), 0.0],
                               [-slope, 0.0, 0.0]])
        return linalg.expm(continuous * self.t_ref), np.array([1 / c2, 0.0, 0.0])

    def open_loop(self, freq_hz):
        """L at z = exp(jωTref): the pump's charge Icp·phase enters at each reference edge, and the
        phase is read at the next, so the sampling delay is part of it. The divider's latency adds
        its own delay."""
        a_d, b = self.state_space()
        output = np.array([0.0, 0.0, 1.0])
        values = []
        for freq in np.atleast_1d(freq_hz):
            z = np.exp(2j * math.pi * freq * self.t_ref)
            response = output @ np.linalg.solve(z * np.eye(3) - a_d, a_d @ b)
            delay = np.exp(-2j * math.pi * freq * self.parameters.divider_latency_s)
            values.append(-self.icp * response * delay)
        values = np.array(values)
        return values if np.ndim(freq_hz) else values[0]

    def closed_loop(self, freq_hz):
        gain = self.open_loop(freq_hz)
        return gain / (1 + gain)

    def _grid(self):
        return np.geomspace(1e3, 0.5 * self.parameters.f_ref, 1500)

    def crossover(self):
        grid = self._grid()
        magnitude = np.abs(self.open_loop(grid))
        below = np.flatnonzero(magnitude < 1)
        if below.size == 0 or below[0] == 0:
            raise ValueError("open-loop gain does not cross unity below half the reference")
        index = below[0]
        return optimize.brentq(lambda f: abs(self.open_loop(f)) - 1, grid[index - 1], grid[index])

    def phase_margin(self):
        """Degrees, at the open-loop crossover, with the sampling and divider delays."""
        return math.degrees(np.angle(-self.open_loop(self.crossover())))

    def bandwidth(self):
        """Closed-loop -3 dB frequency in Hz."""
        grid = self._grid()
        magnitude = np.abs(self.closed_loop(grid))
        limit = 1 / math.sqrt(2)
        below = np.flatnonzero(magnitude < limit)
        if below.size == 0 or below[0] == 0:
            raise ValueError("closed-loop gain does not fall 3 dB below half the reference")
        index = below[0]
        return optimize.brentq(lambda f: abs(self.closed_loop(f)) - limit, grid[index - 1], grid[index])

    def acquire(self, window, cycles, hold):
        """Steps until the phase error stays inside the window, or None when the last
        hold steps of the run are not all inside it."""
        errors = self.run(cycles)
        outside = np.flatnonzero(np.abs(errors) >= window)
        if outside.size == 0:
            return 0
        if outside[-1] >= cycles - hold:
            return None
        return int(outside[-1]) + 1

    # reference spur

    def locked_phase(self):
        """Phase error at which the pump's net charge in a period is zero."""
        reset = self.parameters.reset_pulse_s
        leak = self.parameters.pump_leak * self.t_ref
        if self.i_up * reset >= self.i_down * reset + leak:
            return -((self.i_up * reset - leak) / self.i_down - reset)
        return (self.i_down * reset + leak) / self.i_up - reset

    def spur_dbc(self, ripple_a=None):
        """Reference spur in dBc as narrow-band frequency modulation of the ring by the filter's
        ripple. ripple_a is the amplitude of the pump current's component at the reference
        frequency. Without it, that comes from the pulses of the measured up and down currents at
        the locked phase, which leaves out switching transients."""
        omega = 2 * math.pi * self.parameters.f_ref
        if ripple_a is None:
            saved = self.phase
            self.phase = self.locked_phase()
            start, harmonic = 0.0, 0j
            for duration, current in self._pulses():
                harmonic += current * (np.exp(-1j * omega * start)
                                       - np.exp(-1j * omega * (start + duration))) / (1j * omega)
                start += duration
            self.phase = saved
            ripple_a = 2 / self.t_ref * abs(harmonic)
        ripple = ripple_a * abs(self.filter.impedance(omega))
        if ripple == 0:
            return -math.inf
        return 20 * math.log10(self.kvco * ripple / (2 * self.parameters.f_ref))
