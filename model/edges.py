"""Timing noise that the divider and the detector add to the edges that the pump compares.

A switching node's crossing moves when noise current charges it during the transition. With
the node's short-circuit noise current S(f) = W + F/f at the moment it crosses mid-supply, its
capacitance C and slew rate s, the edge moves by sigma_t^2 = (W/2)·tau/I^2 for the white part and
by (tau/I)^2·F/f for the flicker part, where I = C·s is the charging current and tau = vdd/(2s) the
time that the node takes to reach mid-supply. Every node of the block that drives a gate and
crosses mid-supply between the input edge and the output edge is counted as if it lay on the
path, which overstates the sum when side branches switch in the same window. Nodes inside a
transistor stack drive no gate and time nothing, so they are left out.
"""

import math
import re
from pathlib import Path

import numpy as np

from model import jitter, measure, spice

DECK = "jitter_edges.sp"
T_REF_EDGE = 70e-9
T_STOP = 100e-9
AC_FREQUENCY = 1e9
WINDOW_GAP = 2e-9

ROOT = Path(__file__).resolve().parent.parent

# the detector's outputs, which drive the pump's switches
OUTPUTS = {"up", "upb", "dn", "dnb"}

# driven by the bench's own sources and inverters
STIMULUS = {"vdd", "clk_src", "clkb", "clk", "ref_src", "ref", "rst", "en",
            "p[2]", "p[1]", "p[0]", "s[1]", "s[0]"}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance(words):
    """(name, nodes, cell) of an x line, its parameters' quoted expressions dropped."""
    words = re.sub(r"'[^']*'|\{[^}]*\}", "0", " ".join(words)).split()
    positional = [word.lower() for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1]


def circuits(text):
    """{cell: (ports, instances)} of every subcircuit, and the top level under the name ''."""
    cells = {"": ([], [])}
    current = cells[""]
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = cells[""]
        elif keyword.startswith("x"):
            current[1].append(instance(words))
    return cells


def gate_nets(cells, cell, known=None):
    """Nets of a cell that reach a transistor's gate, in it or below it."""
    known = {} if known is None else known
    if cell not in known:
        nets = set()
        for _, nodes, child in cells[cell][1]:
            if child.startswith("sky130_fd_pr__") and "fet" in child:
                nets.add(nodes[1])
            elif child in cells:
                inner = gate_nets(cells, child, known)
                nets |= {net for port, net in zip(cells[child][0], nodes) if port in inner}
        known[cell] = nets
    return known[cell]


def timing_nodes(cells, names):
    """The nodes among names that drive a gate, so that their crossing times something."""
    known = {}
    chosen = []
    for name in names:
        *path, net = name.split(".")
        cell = ""
        for step in path:
            found = [child for instance_name, _, child in cells[cell][1] if instance_name == step]
            if not found or found[0] not in cells:
                cell = None
                break
            cell = found[0]
        if cell is not None and net in gate_nets(cells, cell, known):
            chosen.append(name)
    return chosen


def ratio_bits(ratio):
    """Prescaler and swallow counts of N = 4P + S."""
    prescale, swallow = divmod(ratio, 4)
    return {"p2": (prescale >> 2) & 1, "p1": (prescale >> 1) & 1, "p0": prescale & 1,
            "s1": (swallow >> 1) & 1, "s0": swallow & 1}


def node_names(raw):
    """Circuit nodes in the raw file, without the devices' own internal nodes."""
    return [name[2:-1] for name in raw.names
            if name.startswith("v(") and "#" not in name and not name.startswith("v(m.")]


def crossings_between(raw, names, vdd, start, stop):
    """(time, node, slew) of every mid-supply crossing of these nodes within the window."""
    time = raw["time"]
    found = []
    for name in names:
        voltage = raw[name]
        slope = None
        for direction in ("rise", "fall"):
            moments = measure.crossings(time, voltage, vdd / 2, direction)
            for moment in moments[(moments > start) & (moments <= stop)]:
                if slope is None:
                    slope = np.gradient(voltage, time)
                slew = abs(float(np.interp(moment, time, slope)))
                found.append((float(moment), name, slew))
    return sorted(found)


def edge_windows(raw, vdd):
    """Reference to up, ring to divider, and divider to dn, each as (start, stop)."""
    time = raw["time"]
    ref = measure.crossings(time, raw["ref"], vdd / 2, "rise")
    up = measure.crossings(time, raw["up"], vdd / 2, "rise")
    div = measure.crossings(time, raw["div"], vdd / 2, "rise")
    down = measure.crossings(time, raw["dn"], vdd / 2, "rise")
    clock = measure.crossings(time, raw["clk"], vdd / 2, "rise")
    if ref.size != 1 or not up[up > ref[0]].size:
        raise jitter.JitterError("the reference edge raised no up pulse")
    up_edge = up[up > ref[0]][0]
    after = down[down > up_edge]
    if not after.size:
        raise jitter.JitterError("no divider edge raised dn after the reference edge")
    down_edge = after[0]
    div_edge = div[div < down_edge][-1]
    ring_edge = clock[clock < div_edge][-1]
    earlier = div[div < ref[0]]
    if div_edge < up_edge + WINDOW_GAP or (earlier.size and ref[0] < earlier[-1] + WINDOW_GAP):
        raise jitter.JitterError("the reference and divider windows are too close to tell apart")
    return ((float(ref[0]), float(up_edge)), (float(ring_edge), float(div_edge)),
            (float(div_edge), float(down_edge)))


def held_deck(text, names, held):
    """The edges deck with its stimulus removed and every node held at each crossing in turn.

    For each crossing the log gets the node's capacitance, and edge_noise_K.txt its noise."""
    body = text.split("\n.control", 1)[0].splitlines()
    lines = [line for line in body if not (line[:1].lower() == "v" and line.split()[0].lower() != "vdd")]
    sources = {name: f"vh{index}" for index, name in enumerate(names)}
    lines += [f"{source} {name} 0 dc 0" for name, source in sources.items()]
    lines += [f"hsense{index} sense{index} 0 {sources[name]} 1" for index, (_, name, _, _) in enumerate(held)]
    lines += [".control", "set noaskquit"]
    for index, (_, name, _, values) in enumerate(held):
        source = sources[name]
        lines += [f"alter {sources[node]} dc = {value:.6g}" for node, value in values.items()]
        lines += [f"alter {source} acmag = 1",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let cnode = -imag(i({source}))/(2*pi*{AC_FREQUENCY:g})",
                  f'echo "node_c {index} $&cnode"',
                  "destroy $curplot",
                  f"alter {source} acmag = 0",
                  f"noise v(sense{index}) {source} dec 5 {jitter.NOISE_LOW:g} {jitter.NOISE_HIGH:g} 1",
                  f"print all > edge_noise_{index}.txt",
                  "destroy all"]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_totals(path):
    """Flicker and thermal output noise power (V^2) from a 'print all' of noise2."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise jitter.JitterError(f"{path}: noise totals cannot be read ({error.strerror})") from None
    total = re.search(r"^onoise_total = (\S+)$", text, re.M)
    flicker = re.findall(r"^onoise_total\.\S+\.1overf = (\S+)$", text, re.M)
    if total is None or not flicker:
        raise jitter.JitterError(f"{path}: no output noise totals")
    total = float(total[1]) ** 2
    flicker = sum(float(value) ** 2 for value in flicker)
    if not 0 <= flicker <= 1.001 * total:
        raise jitter.JitterError(f"{path}: flicker noise {flicker:.3g} exceeds the total {total:.3g}")
    return flicker, max(total - flicker, 0.0)


def path_noise(workdir, raw, names, vdd, crossings, deck_text):
    """White variance (s^2) and flicker coefficient (s^2) of the crossings' sum."""
    time = raw["time"]
    holds = [name for name in names if name != "vdd"]
    held = []
    for moment, name, slew in crossings:
        values = {node: float(np.interp(moment, time, raw[node])) for node in holds}
        held.append((moment, name, slew, values))
    log = spice.run(workdir, "edge_noise", held_deck(deck_text, holds, held))
    capacitance = {}
    for line in log.splitlines():
        match = re.match(r"^node_c (\d+) (\S+)$", line.strip())
        if match:
            capacitance[int(match[1])] = float(match[2])
    if len(capacitance) != len(crossings):
        raise jitter.JitterError(f"{len(capacitance)} of {len(crossings)} held runs printed a capacitance")

    white, flicker = 0.0, 0.0
    for index, (_, name, slew) in enumerate(crossings):
        current_white, current_flicker = jitter.white_and_flicker(
            *noise_totals(Path(workdir) / f"edge_noise_{index}.txt"))
        if not capacitance[index] > 0 or not slew > 0:
            raise jitter.JitterError(f"node {name} has capacitance {capacitance[index]:.3g} F "
                                     f"and slew {slew:.3g} V/s at its crossing")
        charging = capacitance[index] * slew
        tau = vdd / (2 * slew)
        white += current_white / 2 * tau / charging ** 2
        flicker += (tau / charging) ** 2 * current_flicker
    return white, flicker


def estimate(workdir, vdd, loop, header, netlist):
    """Edge timing noise of the detector and of the divider, each as the white density (s^2/Hz,
    one-sided) and flicker coefficient (s^2) of S_t(f) = W + F/f, with figures."""
    workdir = Path(workdir)
    ratio = loop.ratio
    params = {"fin": loop.target_hz, "tref": T_REF_EDGE, "tstop": T_STOP, **ratio_bits(ratio)}
    text = jitter.deck_text(DECK, "jitter_edges", header, netlist, params)
    spice.run(workdir, "jitter_edges", text)
    raw = measure.read_raw(workdir / "jitter_edges.raw")
    names = node_names(raw)
    reference, divider, detector = edge_windows(raw, vdd)
    sources = [Path(netlist).read_text(), (ROOT / "spice" / "divider.spice").read_text(), text]
    timed = set(timing_nodes(circuits("\n".join(sources)), names)) | OUTPUTS
    detector_nodes = [name for name in names if name in timed and (name.startswith("xpfd.") or name in OUTPUTS)]
    divider_nodes = [name for name in names if name in timed and name not in STIMULUS
                     and name not in detector_nodes]

    # the divider's path runs on through the detector's dn side
    paths = {"detector": crossings_between(raw, detector_nodes, vdd, *reference),
             "divider": crossings_between(raw, divider_nodes, vdd, *divider)
             + crossings_between(raw, detector_nodes, vdd, *detector)}

    f_ref = loop.parameters.f_ref
    densities, figures = {}, {}
    for path, crossings in paths.items():
        if not crossings:
            raise jitter.JitterError(f"no node of the {path} crosses mid-supply in its window")
        white, flicker = path_noise(workdir / path, raw, names, vdd, crossings, text)
        densities[path] = (2 * white / f_ref, flicker)
        figures[f"{path}_edge_fs"] = math.sqrt(white) * 1e15
        figures[f"{path}_nodes"] = len(crossings)
    return densities, figures
