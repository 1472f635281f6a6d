from cocotb.triggers import FallingEdge


async def write(dut, address, data):
    await FallingEdge(dut.bus_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.bus_clk)
    dut.reg_we.value = 0
