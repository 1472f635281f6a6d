import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, ReadOnly, Timer

from bus import write

outputs = ["reg_rdata", "lock", "lor", "bias_en", "en", "pfd_en", "sel_lo",
           "sel_mid", "sel_hi", "band", "icp", "p", "s", "div_rst", "sel_byp", "por", "pw_clr"]


class UnknownCount:
    """Outputs holding an X or Z, summed over every change of any output."""

    def __init__(self, dut):
        self.dut = dut
        self.count = 0
        self.samples = 0
        self.running = False

    def sample(self):
        self.samples += 1
        self.running |= str(self.dut.en.value) == "1"
        for name in outputs:
            text = str(getattr(self.dut, name).value).lower()
            if "x" in text or "z" in text:
                self.count += 1
                self.dut._log.info("%s = %s", name, text)

    async def watch(self):
        edges = [getattr(self.dut, name).value_change for name in outputs]
        while True:
            await First(*edges)
            await ReadOnly()
            self.sample()


# on_byp stays low, so every stop ends on the timeout for a stopped ring
@cocotb.test()
async def reset_clears_outputs(dut):
    dut.power_on_n.value = 0
    dut.rst_n.value = 0
    dut.on_byp.value = 0
    dut.pw_long.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    unknown = UnknownCount(dut)
    await ReadOnly()
    unknown.sample()
    cocotb.start_soon(unknown.watch())

    await Timer(1, unit="ns")
    cocotb.start_soon(Clock(dut.ref_clk, 25, unit="ns").start())
    cocotb.start_soon(Clock(dut.div_clk, 25, unit="ns").start())
    cocotb.start_soon(Clock(dut.pout, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.bypass_clk, 100, unit="ns").start())
    cocotb.start_soon(Clock(dut.bus_clk, 20, unit="ns").start())

    # power-on reset shorter than rst_n
    await Timer(100, unit="ns")
    dut.power_on_n.value = 1
    await Timer(900, unit="ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 64)

    # a start, then rst_n alone in the middle of the band search
    await write(dut, 1, 20)
    await write(dut, 0, 8 | 1)
    await ClockCycles(dut.ref_clk, 150)
    dut.rst_n.value = 0
    await Timer(100, unit="ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 100)

    print(f"unknown_outputs = {unknown.count}")
    dut._log.info("%d samples of the outputs", unknown.samples)
    assert unknown.running, "the ring was never enabled, so the sequence did not run"
    assert unknown.count == 0
