"""cocotb test that runs the scenarios of model.loop's command lines."""

import traceback

import cocotb

from model import loop_sim


@cocotb.test()
async def scenarios(dut):
    for scenario in loop_sim.read_scenarios():
        try:
            result = await loop_sim.run_scenario(dut, scenario)
        except Exception:
            result = {"name": scenario["name"], "error": traceback.format_exc(limit=3)}
        loop_sim.write_result(scenario["name"], result)
