import json
from pathlib import Path

from model import sequence
from model.control import BAND, CAL_DONE, CTRL, ICP, RATIO, STATUS, Control, HeldRing, cooling_scale, no_band_scale
from model.loop import Ring, parameters_from
from sw.clkgen import BringUp

root = Path(__file__).resolve().parent.parent
CASES = root / "tests" / "cases" / "bringup.json"
STATUS_BITS = ("lock", "lor", "cal_done", "cal_error", "on_bypass", "ring_ok", "bad_ratio", "ref_present")
REGISTERS = {"ctrl": CTRL, "ratio": RATIO, "band": BAND, "icp": ICP}
STEP_NAMES = {name for name, _ in sequence.STEPS}
ACTIONS = {"bring_up", "watch", "hold", "write", "gap", "stop_reference", "reference_back_us", "cool_to"}
SETTLE_CYCLES = 64

# the logic bench's power-on reset and rst_n take 1.2 us before the bus is used
RESET_PS = 1_200_000


def load(path=CASES):
    cases = json.loads(Path(path).read_text())
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: case names repeat")
    for case in cases:
        unknown = {action for action, *_ in case["steps"]} - ACTIONS
        if unknown:
            raise ValueError(f"{case['name']}: unknown steps {sorted(unknown)}")
        for action, *arguments in case["steps"]:
            if action == "gap" and arguments[0] not in STEP_NAMES:
                raise ValueError(f"{case['name']}: no sequence step named {arguments[0]}")
            if action == "write" and arguments[0] not in REGISTERS:
                raise ValueError(f"{case['name']}: no register named {arguments[0]}")
        if not set(case["status"]) <= set(STATUS_BITS):
            raise ValueError(f"{case['name']}: unknown STATUS bits in {case['status']}")
    return cases


def status_word(names):
    return sum(1 << STATUS_BITS.index(name) for name in names)


def bit_names(status):
    return [name for bit, name in enumerate(STATUS_BITS) if status >> bit & 1]


def corner_data(corner):
    return json.loads((root / "model" / "corners" / f"{corner}.json").read_text())


def corner(case):
    """The case's corner data, measured parameters and ring."""
    data = corner_data(case["corner"])
    parameters = parameters_from(data, f"{case['corner']}.json", unmeasured=("pwd_threshold_s",))
    ring = Ring(parameters.curves)
    if case.get("ring") == "no_band":
        ratio = case["steps"][0][1]
        ring = HeldRing(ring, no_band_scale(ring, parameters.vdd, ratio, parameters.f_ref))
    return data, parameters, ring


def run(case, bus, data, library=None, **limits):
    """Run the case's steps through the bring-up code on a bus that also moves the reference
    and the ring: read, write and wait, stop_reference(), start_reference(delay_ps),
    gap(step, cycles, length_ps, count) and drift(scale)."""
    part = BringUp(bus.read, bus.write, bus.wait, library, **limits)
    outcomes, bands, calibrations = [], [], []
    for action, *arguments in case["steps"]:
        if action in ("bring_up", "watch"):
            logged = len(part.log())
            outcomes.append(part.bring_up(arguments[0]) if action == "bring_up" else part.watch())
            bands.append(bus.read(BAND))

            # the codes are read once the call returns, so a call records its last calibration only
            if any(step == "calibration" and status & CAL_DONE for step, status, *_ in part.log()[logged:]):
                calibrations.append((bus.read(RATIO), bands[-1], bus.read(ICP)))
        elif action == "hold":
            bus.wait(arguments[0])
        elif action == "write":
            bus.write(REGISTERS[arguments[0]], arguments[1])
        elif action == "gap":
            step, cycles, length_ns, count = arguments
            bus.gap(step, cycles, round(length_ns * 1000), count)
        elif action == "stop_reference":
            bus.stop_reference()
        elif action == "reference_back_us":
            bus.start_reference(round(arguments[0] * 1e6))
        elif action == "cool_to":
            band = bus.read(BAND)
            bus.drift(cooling_scale(data["window_ends_hz"], band, data["temp"], arguments[0]))
    bus.wait(SETTLE_CYCLES)
    log = part.log()
    return {"outcomes": outcomes,
            "bands": bands,
            "calibrations": calibrations,
            "status": bus.read(STATUS),
            "registers": {name: bus.read(address) for name, address in REGISTERS.items()},
            "log": log}


def run_on_model(case, library=None, outcome=None, **limits):
    """The case on the register model; outcome maps a ratio to the band and pump code, or to a
    list of them in order, that its calibrations take in place of the rounded-down ones."""
    data, parameters, ring = corner(case)
    options = {"bypass_hz": 1e9 / case["bypass_ns"]} if "bypass_ns" in case else {}
    control = Control(parameters, ring, reference=case.get("reference", True), outcome=outcome, **options)
    control.advance(RESET_PS)
    result = run(case, control, data, library, **limits)
    result["time_us"] = (control.now - RESET_PS) / 1e6
    return result


def taken(result):
    """The band and pump code of each calibration in a result, in order, as an outcome for the
    register model."""
    outcome = {}
    for ratio, band, code in result["calibrations"]:
        outcome.setdefault(ratio, []).append((band, code))
    return outcome


def problems(case, result):
    """What the result misses of the case's expected outcomes, STATUS, registers and bands."""
    found = []
    if result["outcomes"] != case["outcomes"]:
        found.append(f"outcomes {result['outcomes']}, expected {case['outcomes']}")
    if result["status"] != status_word(case["status"]):
        found.append(f"STATUS {result['status']:#04x} ({', '.join(bit_names(result['status']))}), "
                     f"expected {status_word(case['status']):#04x} ({', '.join(case['status'])})")
    for name, value in case.get("registers", {}).items():
        if result["registers"][name] != value:
            found.append(f"{name.upper()} reads {result['registers'][name]}, expected {value}")
    if case.get("band_moves") == "up" and not result["bands"][-1] > result["bands"][0]:
        found.append(f"bands {result['bands']} did not move up")
    starts = sum(step == "calibration" for step, *_ in result["log"])
    if "calibrations" in case and starts != case["calibrations"]:
        found.append(f"{starts} calibrations, expected {case['calibrations']}")
    return found


def differences(rtl, model, polls=1):
    """Where the model's run differs from the RTL's: the steps, the STATUS that ended each, the
    final STATUS, or the polls of a step by more than the given count."""
    found = []
    steps = [(step, status, met) for step, status, _, met, _ in rtl["log"]]
    expected = [(step, status, met) for step, status, _, met, _ in model["log"]]
    if steps != expected:
        found.append("steps and the STATUS ending each: "
                     + ", ".join(f"{step} {status:#04x}" for step, status, _ in steps) + " on the RTL, "
                     + ", ".join(f"{step} {status:#04x}" for step, status, _ in expected) + " on the model")
    else:
        for (step, _, _, _, count), (_, _, _, _, modelled) in zip(rtl["log"], model["log"]):
            if abs(count - modelled) > polls:
                found.append(f"{step} took {count} polls on the RTL and {modelled} on the model")
    if rtl["status"] != model["status"]:
        found.append(f"final STATUS {rtl['status']:#04x} on the RTL, {model['status']:#04x} on the model")
    return found
