import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.task import bridge, resume
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from bus import write
from model.control import HeldRing
from sw import cases
from sw.clkgen import ShimError
from test_ctrl import BYPASS_PERIOD_NS, STEP_NAMES, bring_up, read

selected = os.environ.get("BRINGUP_CASES", "").split()
table = [case for case in cases.load() if not selected or case["name"] in selected]


class Simulated:
    """The bus calls and the case's events on the simulated ctrl, for a thread that cocotb resumes."""

    def __init__(self, dut, analog):
        self.dut = dut
        self.analog = analog
        self.read = resume(self._read)
        self.write = resume(self._write)
        self.wait = resume(self._wait)
        self.stop_reference = resume(self._stop_reference)
        self.start_reference = resume(self._start_reference)
        self.gap = resume(self._gap)
        self.drift = resume(self._drift)

    async def _read(self, address):
        return await read(self.dut, address)

    async def _write(self, address, value):
        await write(self.dut, address, value)

    async def _wait(self, cycles):
        if cycles:
            await ClockCycles(self.dut.bus_clk, cycles)

    # the reference stops low, as in the logic bench
    async def _stop_reference(self):
        await FallingEdge(self.dut.ref_clk)
        self.analog.stop_reference()

    async def _start_reference(self, delay_ps):
        self.analog.start_reference(delay_ps=delay_ps)

    async def _gap(self, step, cycles, length_ps, count):
        cocotb.start_soon(self._gaps(step, cycles, length_ps, count))

    # the step is read after the edge that enters it, and the reference stops on the falling
    # edge after the given number of rising edges into it, as in the register model
    async def _gaps(self, step, cycles, length_ps, count):
        previous = None
        while count:
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            present = STEP_NAMES[int(self.dut.step.value)]
            entered, previous = present == step and previous != step, present
            if not entered:
                continue
            for _ in range(cycles):
                await RisingEdge(self.dut.ref_clk)
            await FallingEdge(self.dut.ref_clk)
            self.analog.stop_reference()
            self.analog.start_reference(delay_ps=length_ps)
            count -= 1

    async def _drift(self, scale):
        self.analog.ring = HeldRing(self.analog.ring, scale)
        if self.analog.loop is not None:
            self.analog.loop.ring = self.analog.ring


def save(name, result):
    folder = os.environ.get("BRINGUP_RESULTS")
    if folder:
        path = Path(folder) / f"{name}.json"
        path.write_text(json.dumps(result, indent=1))


@cocotb.test()
@cocotb.parametrize(case=[cocotb.Param(value=case, name=case["name"]) for case in table])
async def bring_up_on_rtl(dut, case):
    name = case["name"]
    data, _, ring = cases.corner(case)
    _, _, analog, monitor = await bring_up(dut, case["corner"], ring, reference=case.get("reference", True),
                                           bypass_ns=case.get("bypass_ns", BYPASS_PERIOD_NS))
    started = get_sim_time(unit="us")
    result = await bridge(cases.run)(case, Simulated(dut, analog), data)
    result["time_us"] = get_sim_time(unit="us") - started

    # the model runs the same case, and each step must end on the same STATUS bits. If the RTL's
    # counts, read at their windows' phase, gave another band or pump code than the model's
    # rounded-down ones in any calibration, the model runs again from the RTL's outcome of each
    # calibration, which must be one that the counts can reach
    model = cases.run_on_model(case)
    found = []
    if result["calibrations"] != model["calibrations"]:
        dut._log.info("%s: the RTL took (N, band, pump code) %s, the model %s; the model runs again from the RTL's",
                      name, result["calibrations"], model["calibrations"])
        try:
            model = cases.run_on_model(case, outcome=cases.taken(result))
        except ShimError as error:
            found.append(f"the RTL took (N, band, pump code) {result['calibrations']}, which the model refuses "
                         f"({error.__cause__})")
    kept = ("outcomes", "status", "registers", "bands", "calibrations", "log", "time_us")
    result["model"] = {key: model[key] for key in kept}
    save(name, result)
    dut._log.info("%s: %s, STATUS %#04x, registers %s, bands %s, %.1f us; model %s, STATUS %#04x",
                  name, result["outcomes"], result["status"], result["registers"], result["bands"],
                  result["time_us"], model["outcomes"], model["status"])
    for step, status, mask, met, polls in result["log"]:
        dut._log.info("  %-11s STATUS %#04x on %#04x %s after %d polls", step, status, mask,
                      "met" if met else "spent", polls)

    found += cases.problems(case, result) + cases.differences(result, model)
    assert not found, "; ".join(found) + f"; {monitor.trace()}"
    monitor.check(analog)
