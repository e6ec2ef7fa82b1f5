"""Self-checking logic bench: rx_logic in Icarus around the closed-loop model."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model import loop, loop_sim  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "logic_params.json")
LOCK_LIMIT_US = 10.0
PHASE_LIMIT_UI = 0.2
TRACK_PPM_TOLERANCE = 60.0
NO_SIGNAL, OSCILLATOR_DEAD, BAND_OUT_OF_RANGE, REFERENCE_TIMEOUT, BIAS_NOT_READY = 1, 2, 3, 4, 6
BAND_RETRIES = 2


def residue_scale(params, share):
    """Map scale that puts 5 GHz at share of the step from band 14 to band 13 at mid code."""
    oscillator = loop.Oscillator(params)
    low = oscillator.frequency_ghz(14, 128)
    high = oscillator.frequency_ghz(13, 128)
    return 5.0 / (low + share * (high - low))


def short_fine_reach(params, factor):
    """Oscillator parameters whose fine codes reach factor of their measured span."""
    oscillator = dict(params["oscillator"])
    mid = {band: ghz for band, fine, ghz in oscillator["points"] if fine == 128}
    oscillator["points"] = [[band, fine, mid[band] + (ghz - mid[band]) * factor]
                            for band, fine, ghz in oscillator["points"]]
    return {"oscillator": oscillator}


def cases(params):
    tracking = {"params": PARAMS, "track_from_us": 10.0, "end_us": 12.5}
    dead = {"params": PARAMS, "silent": True, "end_us": 40.0}
    listed = [
        ("lock_plus_100ppm", dict(tracking, ppm=100.0), "lock"),
        ("lock_minus_100ppm", dict(tracking, ppm=-100.0, seed=21), "lock"),
        ("cid72_plus_100ppm", dict(tracking, ppm=100.0, cid_us=[10.5, 11.2, 11.9], seed=31), "cid"),
        ("sj_7p8mhz_015uipp", dict(tracking, ppm=100.0, sj_uipp=0.15, sj_mhz=7.8, seed=41), "track"),
        ("sj_10mhz_015uipp", dict(tracking, ppm=-100.0, sj_uipp=0.15, sj_mhz=10.0, seed=43), "track"),
        ("band_out_of_range", dict(params=PARAMS, map_scale=1.4, end_us=30.0), BAND_OUT_OF_RANGE),
        # 5 GHz half a band step from either band, with a twentieth of the fine reach
        ("fine_out_of_reach", dict(params=PARAMS, map_scale=residue_scale(params, 0.5), end_us=30.0,
                                   params_override=short_fine_reach(params, 0.05)), REFERENCE_TIMEOUT),
        ("dead_input_1010", dict(dead, offsets_mv=[5.0, -5.0, 5.0, -5.0]), NO_SIGNAL),
        ("dead_input_random", dict(dead, offsets_mv=[0.0, 0.0, 0.0, 0.0], seed=51), NO_SIGNAL),
        ("dead_input_zero", dict(dead, offsets_mv=[-5.0, -5.0, -5.0, -5.0]), NO_SIGNAL),
        ("dead_oscillator", dict(params=PARAMS, oscillator=False, end_us=10.0), OSCILLATOR_DEAD),
        ("bias_not_ready", dict(params=PARAMS, bias=False, end_us=10.0), BIAS_NOT_READY),
        ("reset_before_lane_clk", dict(params=PARAMS, wake_delay_us=3.0, end_us=14.0, stop_at_lock=True), "reset"),
    ]
    # 5 GHz swept from band 14 at mid code towards band 13; the nearer band must be taken
    for share, bands in ((0.0, {14}), (0.25, {14}), (0.5, {13, 14}), (0.75, {13})):
        name = f"band_residue_{int(share * 100):02d}pct"
        listed.append((name, dict(params=PARAMS, map_scale=residue_scale(params, share), end_us=12.0,
                                  stop_at_lock=True, seed=60 + int(share * 4)), bands))
    scenarios = []
    for name, scenario, expect in listed:
        scenario = dict(scenario, name=name)
        scenarios.append((scenario, expect))
    return scenarios


def judge(result, expect):
    """Reasons the case failed, empty when it passed."""
    problems = []
    if result.get("error"):
        return [f"the run raised: {result['error'].strip().splitlines()[-1]}"]
    if result["unknown_outputs"]:
        problems.append(f"unknown outputs {','.join(result['unknown_names'])} on {result['unknown_outputs']} checks")

    if isinstance(expect, set):
        if result["band"] not in expect:
            problems.append(f"band {result['band']} instead of {' or '.join(map(str, sorted(expect)))}")
        expect = "reach"
    elif isinstance(expect, int):
        if result["lock_us"] is not None:
            problems.append(f"LOCKED at {result['lock_us']:.2f} us")
        if result["reason"] != expect:
            problems.append(f"reason {result['reason']} instead of {expect}")
        if expect == BAND_OUT_OF_RANGE and result.get("band_searches") != 1 + BAND_RETRIES:
            problems.append(f"{result.get('band_searches')} band searches instead of {1 + BAND_RETRIES}")
        return problems

    if result["failed_us"] is not None:
        problems.append(f"FAILED at {result['failed_us']:.2f} us, reason {result['reason']}")
    if result["lock_us"] is None:
        problems.append("never LOCKED")
    elif result["lock_us"] > LOCK_LIMIT_US:
        problems.append(f"LOCKED after {result['lock_us']:.2f} us")
    if expect in ("reset", "reach"):
        return problems

    if result["end_state"] != "locked":
        problems.append(f"ended in {result['end_state']}")
    if not result["bits_checked"]:
        problems.append("no bits checked after lock")
    if result["bit_errors"]:
        problems.append(f"{result['bit_errors']} bit errors in {result['bits_checked']}")
    if not result["words_checked"] or result["word_errors"]:
        problems.append(f"{result['word_errors']} of {result['words_checked']} words not the lanes' bits")
    if result["phase_error_peak_ui"] is None or result["phase_error_peak_ui"] >= PHASE_LIMIT_UI:
        problems.append(f"phase error {result['phase_error_peak_ui']} UI")
    if expect == "lock":
        if result.get("prbs_errors") != 0:
            problems.append(f"PRBS checker counted {result.get('prbs_errors')} errors")
        if result["recovered_ppm"] is None or abs(result["recovered_ppm"] - result["ppm"]) > TRACK_PPM_TOLERANCE:
            problems.append(f"recovered {result['recovered_ppm']} ppm against {result['ppm']}")
    return problems


def summary(result):
    parts = []
    if result.get("lock_us") is not None:
        parts.append(f"lock {result['lock_us']:.2f} us")
    if result.get("failed_us") is not None:
        parts.append(f"failed {result['failed_us']:.2f} us reason {result['reason']}")
    if result.get("bits_checked"):
        parts.append(f"{result['bit_errors']} errors in {result['bits_checked']} bits")
    if result.get("phase_error_peak_ui") is not None:
        parts.append(f"phase error {result['phase_error_peak_ui']:.3f} UI")
    if result.get("recovered_ppm") is not None:
        parts.append(f"recovered {result['recovered_ppm']:+.0f} ppm")
    if result.get("band") is not None:
        parts.append(f"band {result['band']} fine {result['fine']}")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/logic/run.py")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "logic"))
    parser.add_argument("--only", nargs="*", default=None)
    arguments = parser.parse_args(argv)

    try:
        params = loop.load_params(PARAMS)
    except loop.ParamsError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2
    listed = cases(params)
    if arguments.only:
        listed = [(scenario, expect) for scenario, expect in listed if scenario["name"] in arguments.only]
    try:
        results = loop_sim.run_cocotb("model.loop_cocotb", [scenario for scenario, _ in listed],
                                      arguments.build, ROOT)
    except loop_sim.SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    failures = 0
    for scenario, expect in listed:
        name = scenario["name"]
        if name not in results:
            print(f"logic bench: no result for {name}", file=sys.stderr)
            return 2
        result = dict(results[name], ppm=scenario.get("ppm", 0.0))
        problems = judge(result, expect)
        failures += bool(problems)
        verdict = "FAIL" if problems else "PASS"
        print(f"{verdict} {name}: {summary(result)}" + (f" ({'; '.join(problems)})" if problems else ""))
    print(f"failures = {failures}")
    print(f"cases = {len(listed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
