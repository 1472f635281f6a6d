import importlib.util
import sys
from pathlib import Path

import pytest

from sw import cases, clkgen

ROOT = Path(__file__).resolve().parent.parent
CASES = cases.load()

LOCK, LOR, CAL_DONE, CAL_ERROR, ON_BYPASS, RING_OK, BAD_RATIO, REF_PRESENT = (1 << bit for bit in range(8))
CTRL, RATIO, STATUS = 0, 1, 4


@pytest.fixture(scope="session")
def library_path(tmp_path_factory):
    return clkgen.build(tmp_path_factory.mktemp("sw") / "libclkgen.so")


@pytest.fixture(scope="session")
def library(library_path):
    return clkgen.load(library_path)


# the bring-up code on a scripted bus

class ScriptedBus:
    """STATUS from a function of the bus cycles since the last CTRL write."""

    def __init__(self, status, ratios=range(16, 26)):
        self.status = status
        self.ratios = ratios
        self.cycles = 0
        self.since_ctrl = 0
        self.writes = []
        self.bad_ratio = False

    def read(self, address):
        self.cycles += 1
        self.since_ctrl += 1
        if address != STATUS:
            return 0
        return self.status(self.since_ctrl, self.writes) | (BAD_RATIO if self.bad_ratio else 0)

    def write(self, address, value):
        self.cycles += 2
        self.since_ctrl += 2
        self.writes.append((address, value))
        if address == RATIO:
            self.bad_ratio = value not in self.ratios
        if address == CTRL:
            self.since_ctrl = 0

    def wait(self, cycles):
        self.cycles += cycles
        self.since_ctrl += cycles


def run_scripted(library, status, ratio=20, **limits):
    bus = ScriptedBus(status)
    part = clkgen.BringUp(bus.read, bus.write, bus.wait, library, **limits)
    return part.bring_up(ratio), bus, part.log()


def after(cycles, early, late):
    return lambda since, writes: late if since >= cycles else early


def test_every_status_has_its_own_name(library):
    names = [library.clkgen_status_name(code).decode() for code in range(12)]
    assert len(set(names)) == len(names) and "unknown" not in names
    assert library.clkgen_status_name(12) == b"unknown"
    assert library.clkgen_status_name(-1) == b"unknown"


def test_normal_bring_up_writes_ratio_then_start(library):
    def status(since, writes):
        if since < 200:
            return REF_PRESENT | ON_BYPASS
        if since < 300:
            return REF_PRESENT | ON_BYPASS | RING_OK | CAL_DONE
        return REF_PRESENT | RING_OK | CAL_DONE | LOCK

    outcome, bus, log = run_scripted(library, status)
    assert outcome == "locked"
    assert bus.writes == [(RATIO, 20), (CTRL, 0x09)]
    assert [step for step, *_ in log] == ["ratio", "reference", "start", "calibration", "lock", "ring"]


def test_refused_ratio_starts_nothing(library):
    outcome, bus, log = run_scripted(library, lambda since, writes: REF_PRESENT | ON_BYPASS, ratio=26)
    assert outcome == "refused_ratio"
    assert bus.writes == [(RATIO, 26)]
    assert log == [("ratio", REF_PRESENT | ON_BYPASS | BAD_RATIO, BAD_RATIO, False, 1)]


def test_ratio_beyond_a_byte_is_not_written(library):
    outcome, bus, _ = run_scripted(library, lambda since, writes: REF_PRESENT | ON_BYPASS, ratio=276)
    assert outcome == "refused_ratio" and bus.writes == []


def test_calibration_error_is_retried_once(library):
    outcome, bus, log = run_scripted(library, after(100, REF_PRESENT | ON_BYPASS, REF_PRESENT | ON_BYPASS | CAL_ERROR))
    assert outcome == "calibration_error"
    assert bus.writes == [(RATIO, 20), (CTRL, 0x09), (CTRL, 0x09)]
    assert [step for step, *_ in log].count("calibration") == 2 and log[-1][0] == "calibration"


def test_retry_after_calibration_error_can_lock(library):
    def status(since, writes):
        if len(writes) < 3:
            return REF_PRESENT | ON_BYPASS | (CAL_ERROR if since >= 100 else 0)
        if since < 200:
            return REF_PRESENT | ON_BYPASS
        return REF_PRESENT | RING_OK | CAL_DONE | LOCK

    outcome, bus, log = run_scripted(library, status)
    assert outcome == "locked"
    assert bus.writes == [(RATIO, 20), (CTRL, 0x09), (CTRL, 0x09)]


def test_calibration_error_without_reference_is_not_retried(library):
    def status(since, writes):
        if len(writes) < 2:
            return REF_PRESENT | ON_BYPASS
        return ON_BYPASS | (CAL_ERROR if since >= 100 else REF_PRESENT)

    outcome, bus, _ = run_scripted(library, status)
    assert outcome == "calibration_error"
    assert bus.writes == [(RATIO, 20), (CTRL, 0x09)]


def test_retries_and_restarts_are_bounded(library):
    # lor and cal_error by turns, for as long as the code keeps starting
    def status(since, writes):
        if since < 100:
            return REF_PRESENT | ON_BYPASS
        return REF_PRESENT | ON_BYPASS | (LOR if len(writes) % 2 else CAL_ERROR)

    outcome, bus, _ = run_scripted(library, status, restarts=2, retries=1)
    starts = [write for write in bus.writes if write[0] == CTRL]
    assert outcome in {"calibration_error", "no_reference"} and len(starts) <= 4


def test_calibration_timeout_is_a_count_of_polls(library):
    outcome, bus, log = run_scripted(library, lambda since, writes: REF_PRESENT | ON_BYPASS,
                                     poll_cycles=10, calibration_polls=7)
    assert outcome == "calibration_timeout"
    assert log[-1][0] == "calibration" and log[-1][3] is False and log[-1][4] == 7


def test_stale_cal_done_is_not_taken_for_the_new_calibration(library):
    # cal_done of the last calibration reads high until the start has crossed
    outcome, _, log = run_scripted(library, after(3, REF_PRESENT | ON_BYPASS | CAL_DONE | RING_OK,
                                                  REF_PRESENT | ON_BYPASS), calibration_polls=4)
    assert outcome == "calibration_timeout"
    assert log[2][0] == "start" and log[2][4] == 2


def test_lock_and_handover_timeouts(library):
    outcome, _, _ = run_scripted(library, after(50, REF_PRESENT | ON_BYPASS, REF_PRESENT | ON_BYPASS | CAL_DONE))
    assert outcome == "lock_timeout"
    outcome, _, _ = run_scripted(library, after(50, REF_PRESENT | ON_BYPASS,
                                                REF_PRESENT | ON_BYPASS | CAL_DONE | LOCK))
    assert outcome == "handover_timeout"


def test_reference_must_stay_present(library):
    # present on every other poll only, so never for present_polls in a row
    def status(since, writes):
        return ON_BYPASS | (REF_PRESENT if since // 16 % 2 else 0)

    outcome, bus, log = run_scripted(library, status, reference_polls=40)
    assert outcome == "no_reference"
    assert log[-1] == ("reference", log[-1][1], REF_PRESENT, False, 40)
    assert bus.writes == [(RATIO, 20)]


def test_failed_bus_call_is_raised(library):
    def status(since, writes):
        raise OSError("bus fault")

    with pytest.raises(clkgen.ShimError, match="bus fault"):
        run_scripted(library, status)


def test_watch_forces_bypass_before_recalibrating(library):
    # lock lost with the reference present, then bypass, a start with bypass held, and release
    def status(since, writes):
        if writes[-1] == (CTRL, 0x09):
            return REF_PRESENT | RING_OK | CAL_DONE
        if writes[-1] == (CTRL, 0x0A):
            return REF_PRESENT | RING_OK | CAL_DONE | ON_BYPASS
        if writes[-1] == (CTRL, 0x0B):
            return REF_PRESENT | RING_OK | ON_BYPASS | (CAL_DONE | LOCK if since > 100 else 0)
        return REF_PRESENT | RING_OK | CAL_DONE | LOCK

    bus = ScriptedBus(status)
    bus.writes.extend([(RATIO, 20), (CTRL, 0x09)])
    part = clkgen.BringUp(bus.read, bus.write, bus.wait, library)
    assert part.watch() == "recalibrated"
    assert bus.writes[2:] == [(CTRL, 0x0A), (CTRL, 0x0B), (CTRL, 0x08)]
    assert [step for step, *_ in part.log()] == ["watch", "bypass", "reference", "start", "calibration", "lock", "ring"]


def test_watch_acts_on_a_fall_of_ref_present(library):
    def status(since, writes):
        if not writes:
            return (REF_PRESENT if since < 40 or since > 200 else 0) | RING_OK | CAL_DONE | LOCK
        if writes[-1] == (CTRL, 0x0A):
            return REF_PRESENT | RING_OK | CAL_DONE | LOCK | ON_BYPASS
        if writes[-1] == (CTRL, 0x0B):
            return REF_PRESENT | RING_OK | ON_BYPASS | (CAL_DONE | LOCK if since > 100 else 0)
        return REF_PRESENT | RING_OK | CAL_DONE | LOCK

    bus = ScriptedBus(status)
    part = clkgen.BringUp(bus.read, bus.write, bus.wait, library)
    assert part.watch() == "reference_recovered"
    assert part.log()[0][:4] == ("watch", RING_OK | CAL_DONE | LOCK, LOCK | LOR | REF_PRESENT, True)
    assert bus.writes == [(CTRL, 0x0A), (CTRL, 0x0B), (CTRL, 0x08)]


def test_watch_reports_an_absent_reference_and_goes_on_at_the_next_call(library):
    present = []

    def status(since, writes):
        reference = REF_PRESENT if present else 0
        if writes and writes[-1] == (CTRL, 0x0B):
            return reference | RING_OK | ON_BYPASS | (CAL_DONE | LOCK if since > 100 else 0)
        if writes and writes[-1] == (CTRL, 0x08):
            return reference | RING_OK | CAL_DONE | LOCK
        return reference | LOR | ON_BYPASS | CAL_DONE

    bus = ScriptedBus(status)
    part = clkgen.BringUp(bus.read, bus.write, bus.wait, library, reference_polls=20)
    assert part.watch() == "no_reference"
    assert bus.writes == [(CTRL, 0x0A)] and part.log()[-1][0] == "reference"

    present.append(True)
    assert part.watch() == "reference_recovered"
    assert bus.writes[1:] == [(CTRL, 0x0A), (CTRL, 0x0B), (CTRL, 0x08)]


def test_watch_returns_locked_after_its_count(library):
    bus = ScriptedBus(lambda since, writes: REF_PRESENT | RING_OK | CAL_DONE | LOCK)
    part = clkgen.BringUp(bus.read, bus.write, bus.wait, library, watch_polls=5, poll_cycles=3)
    assert part.watch() == "locked"
    assert bus.writes == [] and bus.cycles == 5 + 4 * 3


# every case on the register model

@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case_on_model(case, library):
    result = cases.run_on_model(case, library)
    assert not cases.problems(case, result)


# every case on the RTL under cocotb, through the same library

def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def rtl_results(library_path, tmp_path_factory):
    from cocotb_tools.runner import get_runner

    # the runner hands sys.path to the simulator's Python, which must find model/ and sw/ from tb/
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    bench = logic_bench()
    build_dir = tmp_path_factory.mktemp("bringup_sim")
    results = build_dir / "results"
    results.mkdir()
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="ctrl", build_args=["-g2012"],
                 build_dir=build_dir, timescale=("1ns", "1ps"), always=True)
    # the runner exits when a case fails, and its results file then still holds every case
    xml = build_dir / "test_bringup.xml"
    try:
        xml = runner.test(hdl_toplevel="ctrl", test_module="test_bringup", test_dir=ROOT / "tb",
                          build_dir=build_dir, seed=1, log_file=build_dir / "test_bringup.log",
                          results_xml=str(xml),
                          extra_env={"CLKGEN_LIBRARY": str(library_path), "BRINGUP_RESULTS": str(results)})
    except SystemExit:
        if not xml.is_file():
            raise
    found = bench.cases(xml)
    failures = sum(not passed for _, passed, _ in found)
    print(f"bring-up on the RTL: {len(found)} cases, failures = {failures}", file=sys.stderr)
    return {name: (passed, message) for name, passed, message in found}


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case_on_rtl(case, rtl_results):
    matches = [name for name in rtl_results if name.endswith(f"case={case['name']}")]
    assert len(matches) == 1, f"the cocotb run holds {len(matches)} results for {case['name']}: {sorted(rtl_results)}"
    passed, message = rtl_results[matches[0]]
    assert passed, message
