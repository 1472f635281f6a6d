import argparse
import os
import resource
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

from cocotb_tools.runner import get_runner

root = Path(__file__).resolve().parent.parent

# the runner hands sys.path to the simulator's Python, which imports model/
sys.path.insert(0, str(root))

from model.loop import corner_file  # noqa: E402


SIGN_OFF_CORNERS = ("tt", "slow", "fast")
LOCK_CASES = r"\.lock_at_corner/"


class BenchError(Exception):
    pass


def corner_files(lock_only):
    """Each corner that the run simulates, with the model's parameter file for it."""
    if not lock_only:
        return {name: root / "model" / "corners" / f"{name}.json" for name in SIGN_OFF_CORNERS}
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise BenchError("SIGNOFF_CORNER unset, so the corner of the lock cases is unknown")
    return {corner: corner_file(root, corner)}


def shown(path):
    return os.path.relpath(path, root) if path.is_relative_to(root) else str(path)


def cases(results):
    """(name, passed, message) for every test case in a cocotb results file."""
    if not results or not Path(results).is_file():
        raise BenchError(f"no results file from the simulation ({results})")
    found = []
    for case in tree.parse(results).getroot().iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = "" if problem is None else (problem.get("message") or problem.text or "").strip()
        found.append((case.get("name"), problem is None, message))
    if not found:
        raise BenchError(f"{results} holds no test case")
    crashed = [name for name, _, message in found if "SimFailure" in message or "shut down" in message]
    if crashed:
        raise BenchError(f"the simulator stopped during {', '.join(crashed)}")
    return found


def simulate(runner, build_dir, module, test_filter=None):
    return runner.test(
        hdl_toplevel="ctrl",
        test_module=module,
        test_dir=root / "tb",
        build_dir=build_dir,
        seed=1,
        log_file=build_dir / f"{module}.log",
        results_xml=str(build_dir / f"{module}.xml"),
        test_filter=test_filter,
    )


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(each.ru_utime + each.ru_stime for each in usage)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--lock", action="store_true",
                        help="the lock cases alone, at SIGNOFF_CORNER from its file in CORNER_FILES")
    options = parser.parse_args(arguments)
    work = Path(os.environ.get("SIGNOFF_DIR", root / "build" / ("logic_lock" if options.lock else "logic")))
    build_dir = (work / "sim").resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        corners = corner_files(options.lock)
    except BenchError as error:
        print(f"simulation failed: {error}")
        return 1
    absent = [shown(path) for path in corners.values() if not path.is_file()]
    if absent:
        print(f"simulation failed: the model's parameters {', '.join(absent)} are missing")
        return 1

    # the cases read their corners from the environment, which the simulator inherits
    if options.lock:
        os.environ["LOGIC_CORNERS"] = " ".join(corners)
    else:
        os.environ.pop("CORNER_FILES", None)
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=sorted((root / "rtl").glob("*.sv")),
            hdl_toplevel="ctrl",
            build_args=["-g2012"],
            build_dir=build_dir,
            timescale=("1ns", "1ps"),
            always=True,
        )
        if options.lock:
            bench, timing, reset = cases(simulate(runner, build_dir, "test_ctrl", LOCK_CASES)), [], []
        else:
            bench = cases(simulate(runner, build_dir, "test_ctrl"))
            timing = cases(simulate(runner, build_dir, "test_lock_time"))
            reset = cases(simulate(runner, build_dir, "test_reset"))
    except Exception as error:
        print(f"simulation failed: {error}")
        return 1

    for name, passed, message in bench + timing + reset:
        print(f"{'pass' if passed else 'FAIL'} {name} {message[:300]}")
    if options.lock:
        print(f"failures = {sum(not passed for _, passed, _ in bench)}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 0
    unknown = [line for line in (build_dir / "test_reset.log").read_text().splitlines()
               if line.startswith("unknown_outputs = ")]
    if len(unknown) != 1:
        print("the reset test printed no unknown_outputs")
        return 1
    if not all(passed for _, passed, _ in reset) and unknown[0].endswith(" 0"):
        print("the reset test failed with no unknown output")
        return 1

    print(f"failures = {sum(not passed for _, passed, _ in bench + timing)}")
    print(unknown[0])
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
