import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge

from analog import TAPS, field
from model import sequence
from model.loop import Loop
from test_ctrl import LOCK_WAIT_CYCLES, REF_PERIOD_NS, bring_up, corners, now_ns, run_sequence, wait_for_step

MODEL_CYCLES = 800


def model_lock(parameters, ring, band, code, ratio, start):
    """The model's lock rise from the release, for the loop from the middle tap and the given phase."""
    loop = Loop(ring, band, code, parameters, ratio)
    loop.vctrl = loop.vzero = TAPS["sel_mid"] * field(parameters, "vdd")
    loop.phase = start
    phases = np.concatenate([[start], loop.run(MODEL_CYCLES)])
    t_ref = field(parameters, "t_ref")
    pulses = sequence.detector_pulses(phases, t_ref, field(parameters, "pwd_threshold_s"),
                                      field(parameters, "reset_pulse_s"))
    return sequence.lock_rise(pulses, list(phases / t_ref))


async def lock_edge(dut, cycles=LOCK_WAIT_CYCLES):
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        if dut.lock.value.is_resolvable and int(dut.lock.value):
            return now_ns()
    return None


@cocotb.test()
@cocotb.parametrize(corner=corners, ratio=list(range(16, 26)))
async def lock_time_against_model(dut, corner, ratio):
    parameters, ring, analog, monitor = await bring_up(dut, corner)
    await run_sequence(dut, ratio)
    assert await wait_for_step(dut, ["lock_count"]), f"detector not released, {monitor.trace()}"
    released = monitor.entered["lock_count"]
    locked = await lock_edge(dut)
    assert locked is not None, f"no lock, {monitor.trace()}"
    rtl = (locked - released) / REF_PERIOD_NS

    band, code = int(dut.band.value), int(dut.icp.value)
    assert analog.phases, "the loop did not start"
    model = model_lock(parameters, ring, band, code, ratio, analog.phases[0])
    dut._log.info("%s N = %d band %d icp %d from %.3f ns: lock %.2f cycles after the release, model %s",
                  corner, ratio, band, code, analog.phases[0] * 1e9, rtl, model)
    assert model is not None, f"the model does not lock in {MODEL_CYCLES} cycles"
    assert abs(rtl - model) <= 1, f"lock {rtl:.2f} cycles after the release, model {model}"
    monitor.check(analog)
