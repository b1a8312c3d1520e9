"""Every channel from reset with the parameter set in HURTLECLK_PARAMETERS; lock times to HURTLECLK_RECORD."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge

from model.pll import Disturbance
from lock_time import RUN_US
from plant import CTRL, Apb, Plant, ctrl_word, load_parameters, reset


@cocotb.test()
async def lock_times(dut):
    parameters = load_parameters(os.environ["HURTLECLK_PARAMETERS"])
    record = Path(os.environ["HURTLECLK_RECORD"])
    times = {}
    for channel in range(7):
        plant = Plant(dut, parameters, Disturbance())
        apb = Apb(dut)
        dut.rst_n.value = 0
        plant.start()
        started = await reset(dut)
        error = await apb.write(CTRL, ctrl_word(enable=1, start=1, channel=channel))
        assert not error, "CTRL write ended with PSLVERR"
        cycles = int(RUN_US * 1e6 / 4000)
        times[channel] = None
        for _ in range(cycles):
            await RisingEdge(dut.ref_clk)
            if int(dut.locked.value):
                times[channel] = (round(get_sim_time("ps")) - started) * 1e-6
                break
        plant.stop()
        dut._log.info(f"channel {channel}: {times[channel]} us")
    record.write_text(json.dumps(times))
