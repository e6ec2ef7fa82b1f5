"""Self-checking logic bench: rx_logic in Icarus around the closed-loop model."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model import loop, loop_sim  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "logic_params.json")
LOCK_LIMIT_US = 10.0
PHASE_LIMIT_UI = 0.2
TRACK_PPM_TOLERANCE = 60.0
NO_SIGNAL, OSCILLATOR_DEAD, BAND_OUT_OF_RANGE, REFERENCE_TIMEOUT, DATA_TIMEOUT, BIAS_NOT_READY = 1, 2, 3, 4, 5, 6
REFCLK_LOST, LOST_LOCK = 7, 8
BAND_RETRIES = 2
WORKERS = 2
IDLE_STATE = 0
MID_CODE = 128
REFCLK_LOST_BIT = 1 << 5

# Temperature ramp while locked: the steepest measured drift (ff, 355 ppm per C at -40 C on its
# parabola) at twice the least rate asked of the bench, from the cold end
RAMP_CORNER = "ff"
RAMP_START_C = -40.0
RAMP_RATE_C_PER_US = 0.2
RAMP_US = 30.0

# random data that is not PRBS7, one period of 65,521 bits
RANDOM_BITS = 65521


def status_fields(status):
    """locked, failed, reason, state, band and quiet of the status register."""
    if status is None or status < 0:
        return None
    return {"locked": status & 1, "failed": (status >> 1) & 1, "reason": (status >> 2) & 0xF,
            "state": (status >> 6) & 0xF, "band": (status >> 10) & 0x1F, "quiet": (status >> 15) & 1}


def residue_scale(params, share):
    """Map scale that puts 5 GHz at share of the step from band 14 to band 13 at mid code."""
    oscillator = loop.Oscillator(params)
    low = oscillator.frequency_ghz(14, 128)
    high = oscillator.frequency_ghz(13, 128)
    return 5.0 / (low + share * (high - low))


def beyond_fine_reach(params, margin):
    """Map step that takes the ring faster than fine code 0 can pull back, from band 14 at mid code."""
    oscillator = loop.Oscillator(params)
    return oscillator.frequency_ghz(14, 128) / oscillator.frequency_ghz(14, 0) * (1 + margin)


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
    random_pattern = [int(bit) for bit in np.random.default_rng(71).integers(0, 2, RANDOM_BITS)]
    locked_run = {"params": PARAMS, "ppm": 100.0}
    listed += [
        ("random_cid72_monitor", dict(locked_run, pattern=random_pattern, cid_us=[10.0, 10.9, 11.8],
                                      track_from_us=9.5, end_us=13.0, seed=73), {"kind": "stay"}),
        ("prbs_test_mode_clean", dict(locked_run, control=0b100, track_from_us=9.5, end_us=12.0, seed=75),
         {"kind": "stay", "prbs": 0}),
        ("dac_reference_power_up", dict(locked_run, wake_delay_us=0.0, bias_delay_us=0.0, seed=77,
                                        dac_reference={"tau_us": 1.5, "residual_ppm": -200.0,
                                                       "residual_at_us": 2.048},
                                        track_from_us=9.0, end_us=12.0), {"kind": "stay"}),
        ("dac_reference_power_up_falling", dict(locked_run, wake_delay_us=0.0, bias_delay_us=0.0,
                                                seed=101,
                                                dac_reference={"tau_us": 2.6, "residual_ppm": 200.0,
                                                               "residual_at_us": 2.048},
                                                track_from_us=9.0, end_us=12.0), {"kind": "stay"}),
        ("input_lost_noise", dict(locked_run, end_us=40.0, seed=79, stop_at_failure=True,
                                  events=[{"kind": "silent", "state": "lock", "after_us": 1.0,
                                           "offsets_mv": [0.0, 0.0, 0.0, 0.0]}]),
         {"kind": "lose", "within_us": 2.0, "reasons": {NO_SIGNAL, LOST_LOCK}}),
        ("input_lost_quiet", dict(locked_run, end_us=14.0, seed=81, track_from_us=9.5,
                                  events=[{"kind": "silent", "state": "lock", "after_us": 1.0,
                                           "offsets_mv": [-5.0, -5.0, -5.0, -5.0]},
                                          {"kind": "read", "state": "lock", "after_us": 2.5},
                                          {"kind": "stop", "state": "lock", "after_us": 0.0}]),
         {"kind": "quiet"}),
        ("step_plus_300ppm", dict(locked_run, end_us=140.0, seed=83, stop_at_failure=True,
                                  events=[{"kind": "ppm_step", "state": "lock", "after_us": 0.5, "ppm": 300.0}]),
         {"kind": "lose", "within_us": 70.0, "reasons": {LOST_LOCK, DATA_TIMEOUT}}),
        ("refclk_stop_reference", dict(locked_run, end_us=12.0, seed=85, stop_at_failure=False,
                                       after_failure_us=1.5,
                                       events=[{"kind": "refclk_stop", "state": "reference", "after_us": 0.3,
                                                "hold_us": 1.0}]),
         {"kind": "refclk"}),
        ("refclk_stop_locked", dict(locked_run, end_us=26.0, seed=87, stop_at_failure=False,
                                    after_failure_us=15.0,
                                    events=[{"kind": "refclk_stop", "state": "lock", "after_us": 0.5,
                                             "hold_us": 1.0, "restart": True},
                                            {"kind": "wake_low", "state": "failed", "after_us": 0.3, "low_us": 0.5},
                                            {"kind": "stop", "state": "lock", "after_us": 0.2}]),
         {"kind": "refclk", "relock": True}),
        ("refclk_absent_at_wake", dict(locked_run, refclk_absent=True, end_us=4.0, seed=89,
                                       stop_at_failure=False, after_failure_us=2.5,
                                       events=[{"kind": "read", "state": "idle", "after_us": 1.5}]),
         {"kind": "absent"}),
        ("wake_each_state", dict(locked_run, end_us=70.0, seed=91, events=[
            {"kind": "wake_low", "state": "bias", "after_us": 0.05, "low_us": 0.4},
            {"kind": "wake_low", "state": "settle", "after_us": 0.3, "low_us": 0.4},
            {"kind": "wake_low", "state": "alive", "after_us": 0.05, "low_us": 0.4},
            {"kind": "wake_low", "state": "release", "after_us": 0.0, "low_us": 0.4},
            {"kind": "wake_low", "state": "band", "after_us": 1.0, "low_us": 0.4},
            {"kind": "wake_low", "state": "reference", "after_us": 0.5, "low_us": 0.4},
            {"kind": "wake_low", "state": "reference_check", "after_us": 0.1, "low_us": 0.4},
            {"kind": "wake_low", "state": "data", "after_us": 0.3, "low_us": 0.4},
            {"kind": "wake_low", "state": "data_check", "after_us": 0.1, "low_us": 0.4},
            {"kind": "wake_low", "state": "lock", "after_us": 0.5, "low_us": 0.4},
            {"kind": "stop", "state": "lock", "after_us": 0.5}]),
         {"kind": "wake", "trainings": 11}),
        ("wake_glitch_band", dict(locked_run, end_us=40.0, seed=93, events=[
            {"kind": "wake_low", "state": "band", "after_us": 0.3, "low_us": 0.02},
            {"kind": "wake_low", "state": "band", "after_us": 0.9, "low_us": 0.05},
            {"kind": "wake_low", "state": "band", "after_us": 1.6, "low_us": 0.03},
            {"kind": "stop", "state": "lock", "after_us": 0.5}]),
         {"kind": "wake", "trainings": 4}),
        # The ring 1.5 % beyond the fine reach fast once the first search has ended, and 3 %
        # slow once the data lock has begun, which the next reference lock can still reach.
        ("band_far_reference", dict(params=PARAMS, ppm=100.0, end_us=30.0, seed=95,
                                    map_step_after_search=beyond_fine_reach(params, 0.015)),
         {"kind": "caught", "reasons": {REFERENCE_TIMEOUT}, "check": "reference_check"}),
        ("band_far_data", dict(params=PARAMS, ppm=100.0, end_us=16.0, track_from_us=13.5, seed=97,
                               events=[{"kind": "map_step", "state": "data", "after_us": 0.1, "factor": 0.97}]),
         {"kind": "caught", "check": "data_check", "then_lock": True}),
        ("temperature_ramp", dict(locked_run, seed=99, temperature_corner=RAMP_CORNER,
                                  track_from_us=9.5, end_us=9.5 + RAMP_US,
                                  temperature_profile=[[0.0, RAMP_START_C], [9.5, RAMP_START_C],
                                                       [9.5 + RAMP_US, RAMP_START_C + RAMP_RATE_C_PER_US * RAMP_US]]),
         {"kind": "stay"}),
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


def judge_tracking(result, problems):
    """A lock held to the end: no bit or word error and the phase error inside its limit."""
    if not result["bits_checked"]:
        problems.append("no bits checked after lock")
    if result["bit_errors"]:
        problems.append(f"{result['bit_errors']} bit errors in {result['bits_checked']}")
    if not result["words_checked"] or result["word_errors"]:
        problems.append(f"{result['word_errors']} of {result['words_checked']} words not the lanes' bits")
    if result["phase_error_peak_ui"] is None or result["phase_error_peak_ui"] >= PHASE_LIMIT_UI:
        problems.append(f"phase error {result['phase_error_peak_ui']} UI")


def first_lock(result, problems):
    if result["failed_us"] is not None and not result.get("losses_us"):
        problems.append(f"FAILED at {result['failed_us']:.2f} us, reason {result['reason']}")
    if result["lock_us"] is None:
        problems.append("never LOCKED")
    elif result["lock_us"] > LOCK_LIMIT_US:
        problems.append(f"LOCKED after {result['lock_us']:.2f} us")
    return result["lock_us"] is not None


def events_of(result, kind):
    return [event for event in result.get("events", []) if event.get("kind") == kind]


def judge_mode(result, expect):
    """Reasons a mode-change case failed."""
    problems = []
    kind = expect["kind"]

    if kind == "stay":
        if first_lock(result, problems):
            if result.get("losses_us"):
                problems.append(f"left LOCKED at {result['losses_us'][0]} us (monitor {result.get('lost_cause')})")
            if result["end_state"] != "locked":
                problems.append(f"ended in {result['end_state']}")
            judge_tracking(result, problems)
            if "prbs" in expect and result.get("prbs_errors") != expect["prbs"]:
                problems.append(f"PRBS checker counted {result.get('prbs_errors')} errors")
        return problems

    if kind == "quiet":
        if first_lock(result, problems):
            if result.get("losses_us"):
                problems.append(f"left LOCKED at {result['losses_us'][0]} us on a quiet input")
            reads = events_of(result, "read")
            fields = status_fields(reads[0].get("status")) if reads else None
            if not fields or not fields["quiet"] or not fields["locked"]:
                problems.append(f"status {reads[0].get('status') if reads else None} is not LOCKED and quiet")
        return problems

    if kind == "lose":
        if first_lock(result, problems):
            cause = [event for event in result.get("events", []) if "at_us" in event]
            losses = result.get("losses_us", [])
            if not cause:
                problems.append("the input never changed")
            elif not losses or losses[0] - cause[0]["at_us"] > expect["within_us"]:
                problems.append(f"still LOCKED {expect['within_us']} us after the change at {cause[0]['at_us']} us")
            if result["reason"] not in expect["reasons"]:
                problems.append(f"ended with reason {result['reason']} instead of "
                                f"{' or '.join(map(str, sorted(expect['reasons'])))}")
        return problems

    if kind == "refclk":
        stops = events_of(result, "refclk_stop")
        if not stops or "status" not in stops[0]:
            return problems + ["refclk was never stopped"]
        stop = stops[0]
        fields = status_fields(stop["status"])
        if not fields or fields["locked"] or not fields["failed"] or fields["reason"] != REFCLK_LOST:
            problems.append(f"status {stop['status']} read with refclk stopped is not FAILED, refclk lost")
        if stop.get("monitor", -1) < 0 or not stop["monitor"] & REFCLK_LOST_BIT:
            problems.append(f"watchdog flag not set in monitor status {stop.get('monitor')}")
        if stop.get("fine") != MID_CODE:
            problems.append(f"fine {stop.get('fine')} with refclk stopped, loops not stopped")
        if expect.get("relock"):
            wakes = [wake for wake in result.get("wakes", []) if "fall_us" in wake]
            if not wakes or "rise_us" not in wakes[-1]:
                problems.append("no new wake after refclk came back")
            else:
                again = [lock for lock in result.get("locks_us", []) if lock > wakes[-1]["rise_us"]]
                if not again or again[0] - wakes[-1]["rise_us"] > LOCK_LIMIT_US:
                    problems.append("no new lock within 10 us of the wake after refclk came back")
        return problems

    if kind == "absent":
        reads = events_of(result, "read")
        fields = status_fields(reads[0].get("status")) if reads else None
        if not fields or not fields["failed"] or fields["reason"] != REFCLK_LOST or fields["locked"]:
            problems.append(f"status {reads[0].get('status') if reads else None} is not FAILED, refclk lost")
        if result["reason"] != REFCLK_LOST:
            problems.append(f"reason {result['reason']} on the port instead of {REFCLK_LOST}")
        return problems

    if kind == "wake":
        wakes = result.get("wakes", [])
        rises = [wake["rise_us"] for wake in wakes if "rise_us" in wake]
        if len(rises) != expect["trainings"]:
            problems.append(f"{len(rises)} rising wakes instead of {expect['trainings']}")
        for wake in wakes:
            idle = wake.get("idle")
            if idle is None:
                continue
            wrong = {key: value for key, value in idle.items()
                     if value != {"state": IDLE_STATE, "band_busy": 0, "loop_enable": 0, "fine": MID_CODE,
                                  "lane_rst": 1, "locked": 0, "dac_bypass": 1}[key]}
            if wrong:
                problems.append(f"wake low in {wake.get('state_at_fall')}: not idle ({wrong})")
        # every training that reached the band search made its own
        bounds = rises + [float("inf")]
        states = result.get("states", [])
        starts = result.get("search_starts_us", [])
        for begin, end in zip(bounds[:-1], bounds[1:]):
            reached = [time for time, name in states if begin <= time < end and name == "band"]
            if reached and not any(begin <= start < end for start in starts):
                problems.append(f"the training woken at {begin} us took a band without its own search")
        if rises:
            again = [lock for lock in result.get("locks_us", []) if lock > rises[-1]]
            if not again:
                problems.append("no lock after the last wake")
            elif again[0] - rises[-1] > LOCK_LIMIT_US:
                problems.append(f"lock {again[0] - rises[-1]:.2f} us after the last wake")
            if result["failed_us"] is not None:
                problems.append(f"FAILED with reason {result['reason']}")
        return problems

    if kind == "caught":
        names = [name for _, name in result.get("states", [])]
        caught = [index for index, (name, after) in enumerate(zip(names, names[1:]))
                  if name == expect["check"] and after == "pause"]
        if not caught:
            problems.append(f"the {expect['check'].replace('_', ' ')} never failed")
        if expect.get("then_lock"):
            # a lock is good only when it came after the failed check and holds without error
            if caught and "locked" in names[:caught[0]]:
                problems.append("LOCKED before the check caught the slip")
            if result["lock_us"] is None:
                problems.append("never LOCKED after the check caught the slip")
            else:
                if result.get("losses_us") or result["end_state"] != "locked":
                    problems.append(f"ended in {result['end_state']}")
                judge_tracking(result, problems)
            return problems
        if result["lock_us"] is not None or result.get("locks_us"):
            problems.append(f"LOCKED at {result['lock_us']} us on a band far from the target")
        if result["reason"] not in expect["reasons"]:
            problems.append(f"reason {result['reason']} instead of "
                            f"{' or '.join(map(str, sorted(expect['reasons'])))}")
        return problems

    return [f"no rule for {kind}"]


def judge(result, expect):
    """Reasons the case failed, empty when it passed."""
    problems = []
    if result.get("error"):
        return [f"the run raised: {result['error'].strip().splitlines()[-1]}"]
    if result["unknown_outputs"]:
        problems.append(f"unknown outputs {','.join(result['unknown_names'])} on {result['unknown_outputs']} checks")
    if isinstance(expect, dict):
        return problems + judge_mode(result, expect)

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
    judge_tracking(result, problems)
    if expect == "lock":
        if result.get("prbs_errors") != 0:
            problems.append(f"PRBS checker counted {result.get('prbs_errors')} errors")
        if result["recovered_ppm"] is None or abs(result["recovered_ppm"] - result["ppm"]) > TRACK_PPM_TOLERANCE:
            problems.append(f"recovered {result['recovered_ppm']} ppm against {result['ppm']}")
    return problems


def run_parallel(scenarios, build, workers):
    """The scenarios in workers simulations, longest first, each in its own build directory."""
    groups = [[] for _ in range(workers)]
    loads = [0.0] * workers
    for scenario in sorted(scenarios, key=lambda item: -item["end_us"]):
        lightest = loads.index(min(loads))
        groups[lightest].append(scenario)
        loads[lightest] += scenario["end_us"]
    return loop_sim.run_groups(groups, build)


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
    if result.get("losses_us"):
        parts.append(f"left LOCKED at {', '.join(map(str, result['losses_us']))} us")
    if len(result.get("locks_us", [])) > 1:
        parts.append(f"LOCKED at {', '.join(map(str, result['locks_us']))} us")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/logic/run.py")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "logic"))
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="simulations run side by side, at most 4")
    arguments = parser.parse_args(argv)
    workers = min(max(arguments.workers, 1), 4)

    try:
        params = loop.load_params(PARAMS)
    except loop.ParamsError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2
    listed = cases(params)
    if arguments.only:
        listed = [(scenario, expect) for scenario, expect in listed if scenario["name"] in arguments.only]
    try:
        results = run_parallel([scenario for scenario, _ in listed], arguments.build, workers)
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
