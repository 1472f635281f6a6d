import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Timer

outputs = ["reg_rdata", "lock", "lor", "bias_en", "en", "pfd_en", "sel_lo",
           "sel_mid", "sel_hi", "band", "icp", "p", "s", "div_rst", "sel_byp", "por"]


@cocotb.test()
async def reset_clears_outputs(dut):
    dut.rst_n.value = 0
    dut.on_byp.value = 0
    dut.pw_long.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0

    cocotb.start_soon(Clock(dut.ref_clk, 25, unit="ns").start())
    cocotb.start_soon(Clock(dut.div_clk, 25, unit="ns").start())
    cocotb.start_soon(Clock(dut.pout, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.bypass_clk, 50, unit="ns").start())
    cocotb.start_soon(Clock(dut.bus_clk, 20, unit="ns").start())

    await Timer(1, unit="us")
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 64)

    unknown = 0
    for name in outputs:
        text = str(getattr(dut, name).value).lower()
        bits = sum(text.count(c) for c in "xz")
        if bits:
            dut._log.info("%s = %s", name, text)
        unknown += bits
    print(f"unknown_outputs = {unknown}")
    assert unknown == 0
