"""Temperature span while locked: -40 to 105 C and back on the model, one run a drift curve."""

import argparse
import importlib.util
import os
import sys

spec = importlib.util.spec_from_file_location("logic_run", os.path.join(os.path.dirname(__file__), "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

COLD_C = -40.0
HOT_C = 105.0
RATE_C_PER_US = 0.25
LOCK_US = 9.5
CORNERS = ("tt", "ss", "ff")


def span_scenario(corner, rate=RATE_C_PER_US):
    ramp_us = (HOT_C - COLD_C) / rate
    return {
        "name": f"temperature_span_{corner}", "params": run.PARAMS, "ppm": 100.0, "seed": 101,
        "temperature_corner": corner, "track_from_us": LOCK_US, "end_us": LOCK_US + 2 * ramp_us,
        "temperature_profile": [[0.0, COLD_C], [LOCK_US, COLD_C], [LOCK_US + ramp_us, HOT_C],
                                [LOCK_US + 2 * ramp_us, COLD_C]],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/logic/temperature.py")
    parser.add_argument("--build", default=os.path.join(run.ROOT, "build", "logic-temperature"))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--rate", type=float, default=RATE_C_PER_US, help="C per us of simulated time")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    scenarios = [span_scenario(corner, arguments.rate) for corner in arguments.corners]
    try:
        results = run.run_parallel(scenarios, arguments.build, min(max(arguments.workers, 1), 4))
    except run.loop_sim.SimulationError as error:
        print(f"logic-temperature: {error}", file=sys.stderr)
        return 2

    failures = 0
    for scenario in scenarios:
        result = dict(results.get(scenario["name"], {"error": "no result"}), ppm=scenario["ppm"])
        problems = run.judge(result, {"kind": "stay"})
        failures += bool(problems)
        verdict = "FAIL" if problems else "PASS"
        print(f"{verdict} {scenario['name']}: {COLD_C:.0f} to {HOT_C:.0f} C and back at "
              f"{arguments.rate} C/us, {run.summary(result)}"
              + (f" ({'; '.join(problems)})" if problems else ""))
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
