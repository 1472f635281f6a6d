"""Integrated jitter of clkgen from the ring's impulse sensitivity and the blocks' device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so each source is
found in two steps: a sensitivity (the ring's phase shift per injected charge, or a block's gain
into the loop) from transient or small-signal runs, and a noise density from .noise at the block's
operating points. The ring's phase noise follows Hajimiri and Lee, "A General Theory of Phase Noise
in Electrical Oscillators", IEEE JSSC 33(2), 1998, with the noise's cyclostationarity folded into
an effective sensitivity. The reference source's own noise is left out.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from model import edges, measure, spice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

F_LOW = 10e3
F_HIGH = 20e6
GRID_POINTS = 400

KICKS = 20
KICK_SPACING = 8
KICK_SETTLE = 3
RING_SETTLE = 15
STEPS_PER_CYCLE = 200
KICK_CHARGE = 5e-15
KICK_EDGE = 2e-12
KICK_WIDTH = 6e-12
BIAS_POINTS = 12
NODES = (1, 2, 3)

# a device whose noise reaches a second ring node at this share of its largest is common to all
COMMON_SHARE = 1e-2

NOISE_LOW = 1e3
NOISE_HIGH = 1e6

# The ring's noise runs are fitted as S = W + F/f in each decade on its own, because a filtered
# source such as the floor mirror's gate line falls far faster than 1/f above its corner, and one
# fit from 1 kHz to 1 MHz put its flicker 25 dB high at 100 kHz.
RING_NOISE_BANDS = ((1e4, 1e5), (1e5, 1e6), (1e6, 1e7))
SHARE_OFFSET = 1e6


class JitterError(Exception):
    pass


# deck runs

def deck_text(deck, name, header, netlist, params):
    """The deck with the corner's header and netlist in place of its own library and cells."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if spice.own_line(line):
            continue
        body.append(line)
    text = "\n".join(body)
    for key, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){key}=\S+", re.M)
        text, count = pattern.subn(lambda match: f"{match[1]}{key}={value:.9g}", text)
        if count != 1:
            raise JitterError(f"{deck} has {count} .param lines setting {key}")
    return "\n".join([f"* {name}", f".include {header}", f".include {netlist}", text, ""])


def run_deck(workdir, deck, name, header, netlist, params):
    try:
        return spice.run(workdir, name, deck_text(deck, name, header, netlist, params))
    except spice.SpiceError as error:
        raise JitterError(str(error)) from None


def read_spectrum(path):
    """Two columns from wrdata: frequency and noise density."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"{path}: spectrum cannot be read ({error})") from None
    if table.shape[1] != 2 or table.shape[0] < 4:
        raise JitterError(f"{path}: need two columns and four rows, got {table.shape}")
    freq, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(freq) > 0) and np.all(density > 0)):
        raise JitterError(f"{path}: spectrum is not finite, rising and positive")
    return freq, density ** 2


def spectrum_at(freq, power, grid):
    """Power density on the grid, log-log interpolated, flat beyond the simulated band."""
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(power)))


def read_noise_totals(path):
    """Per-device flicker and thermal output noise power (V^2) from a 'print all' of noise2.

    ngspice prints these totals as rms values, so they are squared here."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise JitterError(f"{path}: noise totals cannot be read ({error.strerror})") from None
    for line in text.splitlines():
        match = re.match(r"^onoise_total[._](\S+) = (\S+)$", line.strip())
        if match:
            try:
                values[match[1]] = float(match[2]) ** 2
            except ValueError:
                raise JitterError(f"{path}: unparsed line {line!r}") from None
    total_line = re.search(r"^onoise_total = (\S+)$", text, re.M)
    if not values or total_line is None:
        raise JitterError(f"{path}: no per-device noise totals")

    # a name that heads another is a sum, and a part's device is the longest name heading it
    names = sorted(values)
    heads = {name: [name[:index] for index in range(len(name) - 1, 0, -1)
                    if name[index] in "._" and name[:index] in values] for name in names}
    sums = {head for found in heads.values() for head in found}
    devices = {}
    for name in names:
        if name in sums:
            continue
        device = heads[name][0] if heads[name] else name
        flicker, thermal = devices.get(device, (0.0, 0.0))
        if name.endswith("1overf"):
            flicker += values[name]
        else:
            thermal += values[name]
        devices[device] = (flicker, thermal)

    total = float(total_line[1]) ** 2
    summed = sum(flicker + thermal for flicker, thermal in devices.values())
    if not math.isfinite(total) or abs(summed - total) > 0.01 * total + 1e-40:
        raise JitterError(f"{path}: device totals add to {summed:.4g}, not {total:.4g}")
    gain_line = re.search(r"^inoise_total = (\S+)$", text, re.M)
    gain_squared = total / float(gain_line[1]) ** 2 if gain_line and float(gain_line[1]) > 0 else 0.0
    return devices, gain_squared


def white_and_flicker(flicker_total, thermal_total, f_low=NOISE_LOW, f_high=NOISE_HIGH):
    """Density W and flicker coefficient F (S = F/f + W) from totals over a flat band."""
    return thermal_total / (f_high - f_low), flicker_total / math.log(f_high / f_low)


# ring sensitivity

def kick_shifts(time, node_voltage, vdd, kick_times, period_guess):
    """Lasting delay of the ring's edges after each kick, and the kick's phase in cycles.

    Straight lines through the rising edges before and after each kick, leaving out the first
    cycles after a kick while the ring's amplitude recovers, give the shift at the kick."""
    edges = measure.crossings(time, node_voltage, vdd / 2, "rise")
    if edges.size < 3:
        raise JitterError("the ring does not oscillate in the sensitivity run")
    period = float(np.median(np.diff(edges)))
    if not 0.5 * period_guess < period < 2 * period_guess:
        raise JitterError(f"ring period {period * 1e12:.1f} ps is far from {period_guess * 1e12:.1f} ps")
    index = np.arange(edges.size)
    bounds = np.concatenate([[kick_times[0] - (KICK_SPACING - KICK_SETTLE) * period], kick_times,
                             [kick_times[-1] + KICK_SPACING * period]])
    lines = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        chosen = (edges > start + KICK_SETTLE * period) & (edges < stop)
        if start == bounds[0]:
            chosen = (edges > start) & (edges < stop)
        if np.count_nonzero(chosen) < 4:
            raise JitterError(f"fewer than four settled edges between {start * 1e9:.2f} and "
                              f"{stop * 1e9:.2f} ns")
        lines.append(np.polyfit(index[chosen], edges[chosen], 1))
    shifts, phases = [], []
    for kick, before, after in zip(kick_times, lines[:-1], lines[1:]):
        position = (kick - before[1]) / before[0]
        shifts.append(np.polyval(after, position) - np.polyval(before, position))
        phases.append(position % 1.0)
    return np.array(shifts), np.array(phases), period


def sensitivity(shifts, period, charge):
    """Phase shift per charge (rad/C). A delay of the edges is a loss of phase."""
    return -2 * math.pi * shifts / period / charge


def periodic_resample(phases, values, grid):
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    y = np.tile(values[order], 3)
    return np.interp(grid, x, y)


def gamma_figures(h, q_max):
    """Gamma_rms and Gamma_dc of a sensitivity h (rad/C) sampled evenly over the cycle."""
    gamma = h * q_max
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# phase noise

def ring_phase_noise(freq, h, white, flicker):
    """One-sided S_phi (rad^2/Hz) of one node from its sensitivity and the cyclostationary noise.

    h, white (A^2/Hz) and flicker (A^2, as F/f) are sampled evenly over the cycle. The flicker
    is upconverted by the mean of h*sqrt(F), the white noise by the rms of h*sqrt(W)."""
    freq = np.asarray(freq, dtype=float)
    h_flicker = np.mean(h * np.sqrt(flicker))
    h_white_squared = np.mean(h ** 2 * white)
    return (h_flicker ** 2 / freq + h_white_squared) / (2 * math.pi * freq) ** 2


def corner_frequency(h, white, flicker):
    """Offset where the ring's 1/f^3 and 1/f^2 regions meet."""
    return float(np.mean(h * np.sqrt(flicker)) ** 2 / np.mean(h ** 2 * white))


def control_phase_noise(freq, kvco, voltage_density):
    """Free-running S_phi of a noise voltage on the control node (V^2/Hz), with kvco in Hz/V."""
    return kvco ** 2 * voltage_density / np.asarray(freq) ** 2


def ssb_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


def rms_jitter(freq, s_phi, f_out):
    """Seconds rms of a one-sided output phase noise over the given grid."""
    return math.sqrt(np.trapezoid(s_phi, freq)) / (2 * math.pi * f_out)


# ring runs

def bits(value, prefix):
    return {f"{prefix}{position}": (value >> position) & 1 for position in range(4)}


def ring_source(workdir, vdd, band, vctrl, f_out, header, netlist):
    """The ring's kick and noise runs at one band and control voltage, read by read_ring_noise."""
    workdir = Path(workdir)
    period = 1 / f_out
    node_params = {"vctrl_v": vctrl, **bits(band, "b")}

    calls = []
    for node in NODES:
        params = {**node_params, "node": node, "kick_c": KICK_CHARGE, "period": period,
                  "edge": KICK_EDGE, "width": KICK_WIDTH,
                  "kicks": KICKS, "spacing": KICK_SPACING, "settle": RING_SETTLE}
        calls.append((run_deck, workdir / f"isf_{node}", "jitter_isf.sp", "jitter_isf", header, netlist, params))
    spice.side_by_side(calls)
    per_node, waveforms = read_sensitivity(workdir, vdd, period)

    # the three bands of a bias point in one run, so the load and capacitance runs are made once
    calls = []
    for point, held in enumerate(bias_points(*waveforms, vdd, period)):
        calls.append((run_deck, workdir / f"noise_{point:02d}", "jitter_noise.sp", "jitter_noise",
                      header, netlist, {**node_params, **held, **band_edges()}))
    spice.side_by_side(calls)
    return read_ring_noise(workdir, vdd, per_node, waveforms[2])


def band_edges():
    """Edges of the ring's noise bands as the noise deck's f_0 to f_3."""
    edges = [RING_NOISE_BANDS[0][0]] + [high for _, high in RING_NOISE_BANDS]
    if len(RING_NOISE_BANDS) != 3 or [low for low, _ in RING_NOISE_BANDS] != edges[:-1]:
        raise JitterError("the noise deck takes three adjoining bands")
    return {f"f_{index}": value for index, value in enumerate(edges)}


def read_sensitivity(workdir, vdd, period):
    """Each node's kick phases and sensitivity, and the first run's node voltages and ring period."""
    kick_period = (KICK_SPACING + 1 / KICKS) * period
    kick_start = RING_SETTLE * period
    per_node = {}
    waveforms = None
    for node in NODES:
        raw = measure.read_raw(Path(workdir) / f"isf_{node}" / "jitter_isf.raw")
        time = raw["time"]
        stop = kick_start + KICKS * kick_period + KICK_SPACING * period
        if time[-1] < 0.999 * stop:
            raise JitterError(f"sensitivity run of node {node} stopped at {time[-1] * 1e9:.2f} ns")
        centre = KICK_EDGE + KICK_WIDTH / 2
        kicks = kick_start + centre + kick_period * np.arange(KICKS)
        shifts, phases, measured = kick_shifts(time, raw["v(xvco.n1)"], vdd, kicks, period)
        per_node[node] = (phases, sensitivity(shifts, measured, KICK_CHARGE))
        if waveforms is None:
            waveforms = (time, [raw[f"v(xvco.n{each})"] for each in NODES], measured)
    return per_node, waveforms


def bias_points(time, voltages, measured, vdd, period):
    """Node voltages at evenly spaced phases of one settled cycle before the first kick."""
    edges = measure.crossings(time, voltages[0], vdd / 2, "rise")
    edges = edges[edges < (RING_SETTLE - 1) * period]
    if edges.size < 2:
        raise JitterError("no settled ring cycle before the first kick")
    cycle_start = edges[-2]
    cycle = edges[-1] - edges[-2]
    held = []
    for phase in np.arange(BIAS_POINTS) / BIAS_POINTS:
        moment = cycle_start + phase * cycle
        held.append({f"v{node}": float(np.interp(moment, time, voltages[node - 1])) for node in NODES})
    return held


def device_name(name):
    """Instance path of a noise total's device, without the kit's model name."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and parts[-1].startswith(("msky130", "sky130")):
        parts = parts[:-1]
    return ".".join(parts)


def share_band():
    """Index of the noise band that holds the offset where shares and corners are read."""
    for band, (low, high) in enumerate(RING_NOISE_BANDS):
        if low <= SHARE_OFFSET < high:
            return band
    raise JitterError(f"no noise band holds {SHARE_OFFSET:g} Hz")


def read_ring_noise(workdir, vdd, per_node, measured):
    """Each node's sensitivity and own noise over the cycle and the shared bias noise referred to
    vctrl as (white, flicker), both for each noise band, the ring's figures, and each device's share
    at 1 MHz."""
    workdir = Path(workdir)
    figures = {"ring_mhz": 1e-6 / measured}
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    noise = [{node: [] for node in NODES} for _ in RING_NOISE_BANDS]
    gains = [[] for _ in RING_NOISE_BANDS]
    capacitance = {node: [] for node in NODES}
    for point in range(BIAS_POINTS):
        folder = workdir / f"noise_{point:02d}"
        try:
            log = (folder / "jitter_noise.log").read_text(errors="replace")
        except OSError as error:
            raise JitterError(f"{folder}: noise run log cannot be read ({error.strerror})") from None
        for line in log.splitlines():
            match = re.match(r"^node_c (\d) (\S+)$", line.strip())
            if match:
                capacitance[int(match[1])].append(float(match[2]))
        for band in range(len(RING_NOISE_BANDS)):
            for node in NODES:
                devices, gain_squared = read_noise_totals(folder / f"jitter_noise_{band}_{node}.txt")
                noise[band][node].append(devices)
                gains[band].append(gain_squared)
    if any(len(values) != BIAS_POINTS for values in capacitance.values()):
        raise JitterError("a noise run printed no node capacitance")

    # devices reaching two or more ring nodes are the shared bias, the rest belong to one stage
    reach = {}
    for by_node in noise:
        for node in NODES:
            for devices in by_node[node]:
                for device, (flicker, thermal) in devices.items():
                    reach.setdefault(device, {each: 0.0 for each in NODES})[node] += flicker + thermal
    common = set()
    for device, by_node in reach.items():
        ordered = sorted(by_node.values(), reverse=True)
        if ordered[0] > 0 and ordered[1] > COMMON_SHARE * ordered[0]:
            common.add(device)

    grid = (np.arange(256) + 0.5) / 256
    h_grids = {node: periodic_resample(*per_node[node], grid) for node in NODES}
    for node in NODES:
        gamma_rms, gamma_dc = gamma_figures(h_grids[node], float(np.mean(capacitance[node])) * vdd)
        figures[f"gamma_rms_n{node}"] = gamma_rms
        figures[f"gamma_dc_n{node}"] = gamma_dc

    bands = []
    common_at_offset = {}
    stage_at_offset = {}
    for band, (low, high) in enumerate(RING_NOISE_BANDS):
        s_ring = []
        common_power = [0.0, 0.0]
        for node in NODES:
            white = np.zeros(BIAS_POINTS)
            flicker = np.zeros(BIAS_POINTS)
            own = {}
            for point, devices in enumerate(noise[band][node]):
                for device, (flicker_total, thermal_total) in devices.items():
                    w, f = white_and_flicker(flicker_total, thermal_total, low, high)
                    if device in common:
                        common_power[0] += w
                        common_power[1] += f
                        if band == share_band():
                            common_at_offset[device] = common_at_offset.get(device, 0.0) + w + f / SHARE_OFFSET
                    else:
                        white[point] += w
                        flicker[point] += f
                        pair = own.setdefault(device, (np.zeros(BIAS_POINTS), np.zeros(BIAS_POINTS)))
                        pair[0][point] += w
                        pair[1][point] += f
            white_grid = periodic_resample(points, white, grid)
            flicker_grid = periodic_resample(points, flicker, grid)
            s_ring.append((h_grids[node], white_grid, flicker_grid))
            if band == share_band():
                figures[f"corner_khz_n{node}"] = corner_frequency(h_grids[node], white_grid, flicker_grid) / 1e3
                for device, (w, f) in own.items():
                    alone = ring_phase_noise(SHARE_OFFSET, h_grids[node], periodic_resample(points, w, grid),
                                             periodic_resample(points, f, grid))
                    stage_at_offset[device] = stage_at_offset.get(device, 0.0) + float(alone)

        # shared bias noise referred to vctrl through each node's gain, over the cycle
        gain_total = sum(gains[band])
        if gain_total <= 0:
            raise JitterError("vctrl moves no ring node current in the noise runs")
        bias = (common_power[0] / gain_total, common_power[1] / gain_total)
        bands.append((low, high, s_ring, bias))
        if band == share_band():
            figures["bias_1mhz_nv"] = math.sqrt(bias[0] + bias[1] / SHARE_OFFSET) * 1e9
    shares = {"bias": largest_shares(common_at_offset), "ring": largest_shares(stage_at_offset)}
    return bands, figures, shares


def banded(freq, pieces):
    """Each piece's (low, high, values on freq) blended in log-log from the geometric centre of its
    band to the next one's, so that a 1/f source stays exact and a steeper one has no steps, with
    the end pieces alone beyond the outer centres."""
    freq = np.asarray(freq, dtype=float)
    centres = np.log([math.sqrt(low * high) for low, high, _ in pieces])
    logs = np.log(np.maximum(np.stack([values for _, _, values in pieces]), 1e-300))
    position = np.interp(np.log(freq), centres, np.arange(len(pieces)))
    lower = np.minimum(np.floor(position).astype(int), len(pieces) - 1)
    upper = np.minimum(lower + 1, len(pieces) - 1)
    weight = position - lower
    columns = np.arange(freq.size)
    return np.exp((1 - weight) * logs[lower, columns] + weight * logs[upper, columns])


def largest_shares(powers, count=6):
    """The devices with the largest powers, by instance path, as shares of the sum."""
    summed = {}
    for device, power in powers.items():
        name = device_name(device)
        summed[name] = summed.get(name, 0.0) + power
    total = sum(summed.values())
    if total <= 0:
        return []
    ordered = sorted(summed.items(), key=lambda item: item[1], reverse=True)
    return [(name, power / total) for name, power in ordered[:count]]


# the other blocks

def filter_spectrum(workdir, vctrl, header, netlist):
    """Loop filter noise voltage on the control node, as (frequency, V^2/Hz)."""
    run_deck(workdir, "jitter_filter.sp", "jitter_filter", header, netlist, {"vctrl_v": vctrl})
    return read_spectrum(Path(workdir) / "jitter_filter.txt")


def pump_spectrum(workdir, vctrl, code, header, netlist):
    """Pump noise current with up and down on, as (frequency, A^2/Hz)."""
    run_deck(workdir, "jitter_pump.sp", "jitter_pump", header, netlist, {"vctrl_v": vctrl, **bits(code, "c")})
    return read_spectrum(Path(workdir) / "jitter_pump.txt")


# the estimate at one band and pump code

def output_noise(loop, ring, filter_noise, pump_noise, edge_noise):
    """Figures and the output phase noise by source, every source shaped by loop.open_loop().

    loop is a model.loop.Loop at the ratio, band and pump code in question. Returns
    (figures, freq, {source: S_phi at the output})."""
    bands, ring_figures, _ = ring
    edge_power, edge_figures = edge_noise
    f_out = loop.target_hz
    f_ref = loop.parameters.f_ref
    freq = np.geomspace(F_LOW, F_HIGH, GRID_POINTS)
    open_loop = loop.open_loop(freq)
    high_pass = np.abs(1 / (1 + open_loop)) ** 2
    low_pass = np.abs(open_loop / (1 + open_loop)) ** 2
    figures = {**ring_figures, **edge_figures}

    free_ring = banded(freq, [(low, high, sum(ring_phase_noise(freq, *node) for node in s_nodes))
                              for low, high, s_nodes, _ in bands])
    bias_density = banded(freq, [(low, high, flicker / freq + white) for low, high, _, (white, flicker) in bands])
    free_bias = control_phase_noise(freq, loop.kvco, bias_density)
    free_filter = control_phase_noise(freq, loop.kvco, spectrum_at(*filter_noise, freq))

    # pump with up and down on for the reset pulse of every reference period
    duty = loop.parameters.reset_pulse_s * f_ref
    pump_time = spectrum_at(*pump_noise, freq) * duty / (loop.icp * f_ref) ** 2

    to_phase = (2 * math.pi * f_out) ** 2
    sources = {
        "ring": free_ring * high_pass,
        "bias": free_bias * high_pass,
        "filter": free_filter * high_pass,
        "pump": to_phase * pump_time * low_pass,
    }
    for path, (white, flicker) in edge_power.items():
        sources[path] = to_phase * (white + flicker / freq) * low_pass
    sources["total"] = sum(sources.values())
    for name, s_phi in sources.items():
        figures[f"jitter_{name}_ps"] = rms_jitter(freq, s_phi, f_out) * 1e12
    figures["ring_free_1mhz_dbc"] = float(ssb_dbc(np.interp(1e6, freq, free_ring)))
    return figures, freq, sources


def write_csv(path, freq, sources, f_out):
    """Single-sideband phase noise in dBc/Hz by source, the output frequency on the first line."""
    names = list(sources)
    with open(path, "w") as out:
        out.write(f"# f_out_hz = {f_out:.6e}\n")
        out.write("freq_hz," + ",".join(f"{name}_dbc" for name in names) + "\n")
        for index, value in enumerate(freq):
            row = [f"{ssb_dbc(sources[name][index]):.3f}" for name in names]
            out.write(f"{value:.6e}," + ",".join(row) + "\n")


def worst_case(results):
    """The key of the result with the larger total jitter, and that jitter in ps."""
    if not results:
        raise JitterError("no jitter result to compare")
    key = max(results, key=lambda each: results[each]["jitter_total_ps"])
    return key, results[key]["jitter_total_ps"]


# every case at once

def mhz(f_out):
    return f"{f_out / 1e6:.0f}"


def corner_files(header=None, netlist=None):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise JitterError("no corner header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    return header, netlist


def measure_cases(workdir, vdd, cases, header=None, netlist=None):
    """The runs that the cases (band, vctrl, loop) need, side by side, each once.

    The ring and filter runs at one band serve every pump code of it, and the edge runs at one
    ratio serve every band. Returns {key: result} with the keys that judge_cases looks up."""
    header, netlist = corner_files(header, netlist)
    workdir = Path(workdir)
    calls = {}
    for band, vctrl, loop in cases:
        folder = workdir / f"jitter_{mhz(loop.target_hz)}"
        calls.setdefault(("edges", loop.target_hz),
                         (edges.estimate, folder / "edges", vdd, loop, header, netlist))
        calls.setdefault(("ring", loop.target_hz, band),
                         (ring_source, folder / f"band_{band}", vdd, band, vctrl, loop.target_hz, header, netlist))
        calls.setdefault(("filter", loop.target_hz, band),
                         (filter_spectrum, folder / f"band_{band}" / "filter", vctrl, header, netlist))
        calls.setdefault(("pump", loop.target_hz, band, loop.code),
                         (pump_spectrum, folder / f"band_{band}" / f"pump_{loop.code}", vctrl, loop.code,
                          header, netlist))
    return dict(zip(calls, spice.side_by_side(calls.values())))


def judge_cases(workdir, cases, measured):
    """Figures of the worst case at each output frequency, named by frequency, and of the worse one.

    Writes phase_noise_MHZ.csv for each frequency's worst case, phase_noise.csv for the worse one,
    and noise_devices.txt with the devices that make the largest share of each ring's noise."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    by_frequency = {}
    for band, _, loop in cases:
        f_out = loop.target_hz
        ring = measured[("ring", f_out, band)]
        by_frequency.setdefault(f_out, {})[(band, loop.code)] = output_noise(
            loop, ring, measured[("filter", f_out, band)], measured[("pump", f_out, band, loop.code)],
            measured[("edges", f_out)])

    worst, figures, spectra = {}, {}, {}
    for f_out, outcomes in by_frequency.items():
        (band, code), _ = worst_case({key: result[0] for key, result in outcomes.items()})
        values, freq, sources = outcomes[(band, code)]
        write_csv(workdir / f"phase_noise_{mhz(f_out)}.csv", freq, sources, f_out)
        worst[f_out] = values
        spectra[f_out] = (freq, sources)
        figures.update({f"band_{mhz(f_out)}": band, f"code_{mhz(f_out)}": code,
                        f"outcomes_{mhz(f_out)}": len(outcomes)})
        figures.update({f"{key}_{mhz(f_out)}": value for key, value in values.items()})
    worse, worst_ps = worst_case(worst)
    write_csv(workdir / "phase_noise.csv", *spectra[worse], worse)

    with open(workdir / "noise_devices.txt", "w") as out:
        for (kind, f_out, *rest), result in sorted(measured.items(), key=lambda item: str(item[0])):
            if kind != "ring":
                continue
            for source, shares in result[2].items():
                listed = ", ".join(f"{name} {share:.0%}" for name, share in shares)
                out.write(f"{mhz(f_out)} MHz, band {rest[0]}, {source} noise at 1 MHz: {listed}\n")
    return {"jitter_ps": worst_ps, "jitter_worse_mhz": worse / 1e6, **figures}


def run(workdir, vdd, cases, header=None, netlist=None):
    """Every case as (band, vctrl, loop), measured and judged; figures named by output frequency."""
    cases = list(cases)
    return judge_cases(workdir, cases, measure_cases(workdir, vdd, cases, header, netlist))
