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

KICKS = 30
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

    names = sorted(values)
    devices = {}
    for name in names:
        if any(other.startswith(name + sep) for other in names for sep in "._"):
            continue
        owners = [other for other in names if other != name and name.startswith(other)
                  and name[len(other)] in "._"]
        device = max(owners, key=len) if owners else name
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


# the estimate at one output frequency

def bits(value, prefix):
    return {f"{prefix}{position}": (value >> position) & 1 for position in range(4)}


def ring_source(workdir, vdd, band, vctrl, f_out, header, netlist):
    """Each node's sensitivity and own noise over the cycle, the shared bias noise referred to
    vctrl as (white, flicker), and the ring's figures."""
    period = 1 / f_out
    node_params = {"vctrl_v": vctrl, **bits(band, "b")}

    figures = {}
    per_node = {}
    kick_period = (KICK_SPACING + 1 / KICKS) * period
    kick_start = RING_SETTLE * period
    waveforms = None
    calls = []
    for node in NODES:
        params = {**node_params, "node": node, "kick_c": KICK_CHARGE, "period": period,
                  "edge": KICK_EDGE, "width": KICK_WIDTH,
                  "kicks": KICKS, "spacing": KICK_SPACING, "settle": RING_SETTLE}
        calls.append((run_deck, workdir / f"isf_{node}", "jitter_isf.sp", "jitter_isf", header, netlist, params))
    spice.side_by_side(calls)
    for node in NODES:
        folder = workdir / f"isf_{node}"
        raw = measure.read_raw(folder / "jitter_isf.raw")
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
    time, voltages, measured = waveforms
    figures["ring_mhz"] = 1e-6 / measured

    # bias points over one settled cycle before the first kick
    edges = measure.crossings(time, voltages[0], vdd / 2, "rise")
    edges = edges[edges < kick_start - period]
    if edges.size < 2:
        raise JitterError("no settled ring cycle before the first kick")
    cycle_start = edges[-2]
    cycle = edges[-1] - edges[-2]
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    noise = {node: [] for node in NODES}
    gains = []
    capacitance = {node: [] for node in NODES}
    calls = []
    for point, phase in enumerate(points):
        moment = cycle_start + phase * cycle
        held = {f"v{node}": float(np.interp(moment, time, voltages[node - 1])) for node in NODES}
        calls.append((run_deck, workdir / f"noise_{point:02d}", "jitter_noise.sp", "jitter_noise", header,
                      netlist, {**node_params, **held, "f_low": NOISE_LOW, "f_high": NOISE_HIGH}))
    logs = spice.side_by_side(calls)
    for point, log in enumerate(logs):
        folder = workdir / f"noise_{point:02d}"
        for line in log.splitlines():
            match = re.match(r"^node_c (\d) (\S+)$", line.strip())
            if match:
                capacitance[int(match[1])].append(float(match[2]))
        for node in NODES:
            devices, gain_squared = read_noise_totals(folder / f"jitter_noise_{node}.txt")
            noise[node].append(devices)
            gains.append(gain_squared)
    if any(len(values) != BIAS_POINTS for values in capacitance.values()):
        raise JitterError("a noise run printed no node capacitance")

    # devices reaching two or more ring nodes are the shared bias, the rest belong to one stage
    reach = {}
    for node in NODES:
        for devices in noise[node]:
            for device, (flicker, thermal) in devices.items():
                reach.setdefault(device, {each: 0.0 for each in NODES})[node] += flicker + thermal
    common = set()
    for device, by_node in reach.items():
        ordered = sorted(by_node.values(), reverse=True)
        if ordered[0] > 0 and ordered[1] > COMMON_SHARE * ordered[0]:
            common.add(device)

    grid = (np.arange(256) + 0.5) / 256
    s_ring = []
    common_power = [0.0, 0.0]
    for node in NODES:
        white = np.zeros(BIAS_POINTS)
        flicker = np.zeros(BIAS_POINTS)
        for point, devices in enumerate(noise[node]):
            for device, (flicker_total, thermal_total) in devices.items():
                w, f = white_and_flicker(flicker_total, thermal_total)
                if device in common:
                    common_power[0] += w
                    common_power[1] += f
                else:
                    white[point] += w
                    flicker[point] += f
        phases, h = per_node[node]
        h_grid = periodic_resample(phases, h, grid)
        white_grid = periodic_resample(points, white, grid)
        flicker_grid = periodic_resample(points, flicker, grid)
        s_ring.append((h_grid, white_grid, flicker_grid))
        q_max = float(np.mean(capacitance[node])) * vdd
        gamma_rms, gamma_dc = gamma_figures(h_grid, q_max)
        figures[f"gamma_rms_n{node}"] = gamma_rms
        figures[f"gamma_dc_n{node}"] = gamma_dc
        figures[f"corner_khz_n{node}"] = corner_frequency(h_grid, white_grid, flicker_grid) / 1e3

    # shared bias noise referred to vctrl through each node's gain, over the cycle
    gain_total = sum(gains)
    if gain_total <= 0:
        raise JitterError("vctrl moves no ring node current in the noise runs")
    bias_white = common_power[0] / gain_total
    bias_flicker = common_power[1] / gain_total
    return s_ring, (bias_white, bias_flicker), figures


def estimate(workdir, vdd, band, vctrl, loop, header=None, netlist=None):
    """Jitter at one output frequency: figures and the output phase noise by source.

    loop is a model.loop.Loop at the ratio, band and pump code in question; its open_loop()
    shapes every source. Returns (figures, freq, {source: S_phi at the output})."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise JitterError("no corner header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    workdir = Path(workdir)
    f_out = loop.target_hz
    f_ref = loop.parameters.f_ref
    freq = np.geomspace(F_LOW, F_HIGH, GRID_POINTS)
    open_loop = loop.open_loop(freq)
    high_pass = np.abs(1 / (1 + open_loop)) ** 2
    low_pass = np.abs(open_loop / (1 + open_loop)) ** 2

    # ring and shared bias, pump, filter, and detector and divider edges side by side
    (s_nodes, (bias_white, bias_flicker), figures), _, _, (edge_power, edge_figures) = spice.side_by_side([
        (ring_source, workdir / "ring", vdd, band, vctrl, f_out, header, netlist),
        (run_deck, workdir / "pump", "jitter_pump.sp", "jitter_pump", header, netlist,
         {"vctrl_v": vctrl, **bits(loop.code, "c")}),
        (run_deck, workdir / "filter", "jitter_filter.sp", "jitter_filter", header, netlist,
         {"vctrl_v": vctrl}),
        (edges.estimate, workdir / "edges", vdd, loop, header, netlist)])
    figures.update(edge_figures)
    free_ring = sum(ring_phase_noise(freq, *node) for node in s_nodes)
    bias_density = bias_flicker / freq + bias_white
    free_bias = control_phase_noise(freq, loop.kvco, bias_density)

    # pump with up and down on for the reset pulse of every reference period
    pump_freq, pump_power = read_spectrum(workdir / "pump" / "jitter_pump.txt")
    duty = loop.parameters.reset_pulse_s * f_ref
    pump_time = spectrum_at(pump_freq, pump_power, freq) * duty / (loop.icp * f_ref) ** 2

    # filter resistor on the control node
    filter_freq, filter_power = read_spectrum(workdir / "filter" / "jitter_filter.txt")
    free_filter = control_phase_noise(freq, loop.kvco, spectrum_at(filter_freq, filter_power, freq))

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
    figures["bias_white_nv"] = math.sqrt(bias_white) * 1e9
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
    """The output frequency with the larger total jitter, and that jitter in ps."""
    if not results:
        raise JitterError("no jitter result to compare")
    f_out = max(results, key=lambda key: results[key]["jitter_total_ps"])
    return f_out, results[f_out]["jitter_total_ps"]


def run(workdir, vdd, cases, header=None, netlist=None):
    """Every case as (band, vctrl, loop), side by side; figures named by output frequency.

    Writes phase_noise_MHZ.csv for each case and phase_noise.csv for the worse one."""
    workdir = Path(workdir)
    results, spectra = {}, {}
    estimates = spice.side_by_side(
        (estimate, workdir / f"jitter_{loop.target_hz / 1e6:.0f}", vdd, band, vctrl, loop, header, netlist)
        for band, vctrl, loop in cases)
    for (_, _, loop), (figures, freq, sources) in zip(cases, estimates):
        name = f"{loop.target_hz / 1e6:.0f}"
        write_csv(workdir / f"phase_noise_{name}.csv", freq, sources, loop.target_hz)
        results[loop.target_hz] = figures
        spectra[loop.target_hz] = (freq, sources)
    worse, worst_ps = worst_case(results)
    write_csv(workdir / "phase_noise.csv", *spectra[worse], worse)
    figures = {"jitter_ps": worst_ps, "jitter_worse_mhz": worse / 1e6}
    for f_out, values in results.items():
        for key, value in values.items():
            figures[f"{key}_{f_out / 1e6:.0f}"] = value
    return figures
