import sys
import xml.etree.ElementTree as tree
from pathlib import Path

from cocotb_tools.runner import get_runner

root = Path(__file__).resolve().parent.parent


def main():
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=sorted((root / "rtl").glob("*.sv")),
            hdl_toplevel="ctrl",
            build_args=["-g2012"],
            build_dir=root / "build" / "sim_reset",
            timescale=("1ns", "1ps"),
            always=True,
        )
        results = runner.test(
            hdl_toplevel="ctrl",
            test_module="test_reset",
            test_dir=root / "tb",
            build_dir=root / "build" / "sim_reset",
        )
    except Exception as error:
        print(f"simulation failed: {error}")
        return 1
    cases = tree.parse(results).getroot().iter("testcase")
    failed = [case for case in cases if case.find("failure") is not None or case.find("error") is not None]
    ran = list(tree.parse(results).getroot().iter("testcase"))
    if not ran or failed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
