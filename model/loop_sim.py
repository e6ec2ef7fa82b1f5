"""rx_logic in Icarus, driven through cocotb by the closed-loop environment of model.loop."""

import concurrent.futures
import json
import os

import numpy as np

from model import loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rx_word", "rx_bbpd", "rx_ref_pd", "rx_loop_filter", "rx_band_search", "rx_sequencer",
       "rx_prbs_check", "rx_regs", "rx_watchdog", "rx_logic"]
LANE_GHZ = 5.0 / loop.PERIODS_PER_LANE
DATA_STATE = 8
KNOWN = frozenset("01")
STATE_NAMES = ["idle", "bias", "settle", "alive", "release", "band", "reference",
               "reference_check", "data", "data_check", "locked", "failed", "pause", "restart"]

# The figures run: 72 identical digits at both offsets and three SJ frequencies, then the SJ
# amplitude raised in steps at +100 ppm for the jitter tolerance. Tracking is judged from 10 us,
# about 1 us after the latest lock: the first settle after reset waits for the DAC reference,
# so the logic locks at 8.5 to 9.1 us.
FIGURE_SJ_MHZ = (6.0, 7.8, 10.0)
FIGURE_PPM = (100.0, -100.0)
FIGURE_SJ_UIPP = 0.15
FIGURE_FROM_US = 10.0
FIGURE_CID_US = (10.5, 11.1)
FIGURE_TRACK_US = 12.0
# The figure scenarios run three at once, each group with one scenario of each sign, since the
# jitter tolerance steps make the +100 ppm ones about twice as long.
FIGURE_WORKERS = 3
JTOL_STEPS_UIPP = tuple(round(0.15 + 0.05 * step, 2) for step in range(12))
JTOL_HOLD_US = 0.4
SWEEP_STEPS_UIPP = tuple(round(0.15 + 0.025 * step, 3) for step in range(35))
SWEEP_HOLD_US = 0.8


class SimulationError(RuntimeError):
    """Icarus or cocotb could not run, or a run left no result."""


def rtl_sources():
    sources = [os.path.join(ROOT, "rtl", f"{name}.sv") for name in RTL]
    missing = [source for source in sources if not os.path.isfile(source)]
    if missing:
        raise SimulationError(f"missing RTL: {', '.join(missing)}")
    return sources


def run_cocotb(test_module, scenarios, build_dir, module_dir):
    """Build rx_logic and run one cocotb test over the scenarios, returning their results."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed ({error})") from None
    os.makedirs(build_dir, exist_ok=True)
    scenario_path = os.path.join(build_dir, "scenarios.json")
    results_path = os.path.join(build_dir, "results.json")
    with open(scenario_path, "w") as handle:
        json.dump(scenarios, handle)
    if os.path.exists(results_path):
        os.remove(results_path)

    runner = get_runner("icarus")
    log = os.path.join(build_dir, "sim.log")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel="rx_logic", build_dir=build_dir,
                     timescale=("1ps", "1fs"), always=True, log_file=os.path.join(build_dir, "build.log"))
        environment = {
            "LOOP_SCENARIOS": scenario_path,
            "LOOP_RESULTS": results_path,
            "PYTHONPATH": os.pathsep.join([ROOT, module_dir, os.environ.get("PYTHONPATH", "")]),
        }
        runner.test(test_module=test_module, hdl_toplevel="rx_logic", build_dir=build_dir,
                    test_dir=build_dir, extra_env=environment, log_file=log,
                    results_xml=os.path.join(build_dir, "results.xml"))
    except (SystemExit, Exception) as error:
        raise SimulationError(f"the simulation did not run ({error}); see {log}") from None
    if not os.path.isfile(results_path):
        raise SimulationError(f"the simulation left no results; see {log}")
    with open(results_path) as handle:
        return json.load(handle)


def run_command(command, params_path, build_dir, sweep=False):
    if command == "codes":
        scenarios = [{"name": "codes", "params": params_path, "ppm": 0.0, "end_us": 12.0,
                      "stop_at_lock": True}]
    else:
        scenarios = []
        for ppm in FIGURE_PPM:
            for sj_mhz in FIGURE_SJ_MHZ:
                scenario = {
                    "name": f"track_{ppm:+.0f}ppm_{sj_mhz}MHz", "params": params_path, "ppm": ppm,
                    "sj_uipp": FIGURE_SJ_UIPP, "sj_mhz": sj_mhz, "cid_us": list(FIGURE_CID_US),
                    "track_from_us": FIGURE_FROM_US, "end_us": FIGURE_TRACK_US,
                }
                if ppm > 0:
                    scenario["jtol_steps"] = list(SWEEP_STEPS_UIPP if sweep else JTOL_STEPS_UIPP)
                    scenario["jtol_hold_us"] = SWEEP_HOLD_US if sweep else JTOL_HOLD_US
                scenarios.append(scenario)
    results = run_groups([scenarios[index::FIGURE_WORKERS] for index in range(FIGURE_WORKERS)], build_dir)
    missing = [scenario["name"] for scenario in scenarios if scenario["name"] not in results]
    if missing:
        raise SimulationError(f"no result for {', '.join(missing)}")
    return results


def run_groups(groups, build_dir):
    """Each non-empty group of scenarios in its own simulation and build directory, all at once."""
    groups = [group for group in groups if group]
    if len(groups) == 1:
        return run_cocotb("model.loop_cocotb", groups[0], build_dir, ROOT)
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(groups)) as pool:
        futures = [pool.submit(run_cocotb, "model.loop_cocotb", group,
                               os.path.join(build_dir, f"group{index}"), ROOT)
                   for index, group in enumerate(groups)]
        for future in futures:
            results.update(future.result())
    return results


def write_result(name, result):
    path = os.environ["LOOP_RESULTS"]
    results = {}
    if os.path.exists(path):
        with open(path) as handle:
            results = json.load(handle)
    results[name] = result
    with open(path, "w") as handle:
        json.dump(results, handle, indent=1)


def read_scenarios():
    with open(os.environ["LOOP_SCENARIOS"]) as handle:
        return json.load(handle)


# cocotb side

def profile_value(points, time_us):
    """Piecewise-linear value of [[time_us, value], ...], held beyond its ends."""
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    return float(np.interp(time_us, times, values))


async def run_scenario(dut, scenario):
    """Reset, wake and run rx_logic around the environment. Returns what was seen."""
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import Timer

    base_ps = cocotb.utils.get_sim_time("fs") / 1000.0
    params = loop.load_params(scenario["params"])
    if "params_override" in scenario:
        params.update(scenario["params_override"])
    if "temperature_corner" in scenario:
        params["oscillator"]["temperature"] = dict(params["oscillator"]["temperature"],
                                                   corner=scenario["temperature_corner"])
    if "dac_reference" in scenario:
        params["oscillator"]["dac_reference"] = scenario["dac_reference"]
    seed = scenario.get("seed", 11)
    random = np.random.default_rng(seed)
    oscillator = loop.Oscillator(params, seed=seed + 1, scale=scenario.get("map_scale", 1.0),
                                 running=scenario.get("oscillator", True))
    oscillator.time_ps = base_ps + float(random.uniform(0.0, 200.0))
    run_us = scenario["end_us"] + 2 * scenario.get("jtol_hold_us", 0.4) * (len(scenario.get("jtol_steps", [])) + 1)
    bits = int(run_us * 1e4 * 1.01) + 1000
    ppm = scenario.get("ppm", 0.0)
    bit_ps = params["ui_ps"] / (1.0 + ppm * 1e-6)
    transmitter = loop.Transmitter(params, ppm=ppm, sj_uipp=scenario.get("sj_uipp", 0.0),
                                   sj_mhz=scenario.get("sj_mhz", 0.0), pattern=scenario.get("pattern"),
                                   cid_at=[int(t * 1e6 / bit_ps) for t in scenario.get("cid_us", [])],
                                   seed=seed + 2, bits=bits, start_ps=base_ps)
    lane = loop.Lane(params, transmitter, oscillator, seed=seed + 3,
                     offsets_mv=scenario.get("offsets_mv"), silent=scenario.get("silent", False))

    def now_ps():
        return cocotb.utils.get_sim_time("fs") / 1000.0

    def now_us():
        return (now_ps() - base_ps) / 1e6

    async def until(time_ps):
        step = int(round(time_ps * 1000 - cocotb.utils.get_sim_time("fs")))
        if step > 0:
            await Timer(step, unit="fs")

    outputs = [dut.lane_rst, dut.dac_bypass, dut.band, dut.fine, dut.word_clk, dut.word, dut.word_valid,
               dut.locked, dut.failed, dut.reason, dut.reg_rdata]

    # The simulator's bit string is read directly, since building a LogicArray for the 64-bit
    # word and every output on each lane_clk cycle took most of the bench's CPU.
    def binary(handle):
        return handle._handle.get_signal_val_binstr()

    def unknown_outputs():
        return [handle._name for handle in outputs if not KNOWN.issuperset(binary(handle))]

    def level(handle):
        value = binary(handle)
        return int(value, 2) if KNOWN.issuperset(value) else -1

    result = {"name": scenario["name"], "unknown_outputs": 0, "unknown_names": [], "band_searches": 0,
              "lock_us": None, "failed_us": None, "reason": None, "band": None, "fine": None,
              "bit_errors": 0, "bits_checked": 0, "word_errors": 0, "words_checked": 0,
              "phase_error_peak_ui": None, "offset_min_ui": None, "offset_max_ui": None,
              "recovered_ppm": None, "jtol_steps": [], "error": None, "states": [],
              "locks_us": [], "losses_us": [], "search_starts_us": [], "wakes": [], "reads": [],
              "lost_cause": None, "events": []}

    # reset, with every input known
    dut.rst_n.value = 1
    dut.wake.value = 0
    dut.bias_ready.value = 0
    dut.lane_clk.value = 0
    dut.data_lanes.value = 0
    dut.edge_lanes.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.refclk.value = 0
    clock = Clock(dut.refclk, loop.REFCLK_PS, unit="ps")
    refclk_running = not scenario.get("refclk_absent", False)
    if refclk_running:
        clock.start()
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    release_ps = now_ps()

    async def write_register(address, value):
        await until(np.ceil(now_ps() / loop.REFCLK_PS) * loop.REFCLK_PS + loop.REFCLK_PS / 2)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await Timer(int(loop.REFCLK_PS), unit="ps")
        dut.reg_write.value = 0

    async def read_register(address):
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        return level(dut.reg_rdata)

    # the refclk domain leaves reset two cycles after rst_n, and a write before that is lost
    if scenario.get("registers"):
        await Timer(int(4 * loop.REFCLK_PS), unit="ps")
    for address, value in scenario.get("registers", {}).items():
        await write_register(int(address), value)

    wake_ps = release_ps + scenario.get("wake_delay_us", 0.1) * 1e6
    bias_ps = wake_ps + scenario.get("bias_delay_us", 0.2) * 1e6
    track_from_ps = base_ps + scenario.get("track_from_us", 0.0) * 1e6
    track_end_ps = base_ps + scenario["end_us"] * 1e6
    jtol_steps = list(scenario.get("jtol_steps", []))
    jtol_hold_ps = scenario.get("jtol_hold_us", 0.4) * 1e6
    end_ps = track_end_ps + 2 * jtol_hold_ps * (len(jtol_steps) + 1)
    temperature = scenario.get("temperature_profile")

    # mode changes: each waits for its state (or for lock), then acts after its delay
    pending = [dict(event) for event in scenario.get("events", [])]
    armed_ps = None
    wake_busy = False
    tasks = []

    async def wake_pulse(low_ps, record):
        nonlocal wake_busy
        wake_busy = True
        dut.wake.value = 0
        record["fall_us"] = round(now_us(), 4)
        record["state_at_fall"] = STATE_NAMES[state_seen] if state_seen is not None and 0 <= state_seen < 14 else "x"
        check_ps = min(low_ps, 0.3e6)
        if low_ps >= 0.2e6:
            await Timer(int(check_ps), unit="ps")
            record["idle"] = {"state": level(dut.sequencer.current), "band_busy": level(dut.band_search.busy),
                              "loop_enable": level(dut.sequencer.loop_enable), "fine": level(dut.fine),
                              "lane_rst": level(dut.lane_rst), "locked": level(dut.locked),
                              "dac_bypass": level(dut.dac_bypass)}
            await Timer(int(low_ps - check_ps), unit="ps")
        else:
            await Timer(int(low_ps), unit="ps")
        dut.wake.value = 1
        record["rise_us"] = round(now_us(), 4)
        wake_busy = False

    async def refclk_stop(hold_ps, record, restart):
        nonlocal refclk_running
        clock.stop()
        refclk_running = False
        record["stop_us"] = round(now_us(), 4)
        await Timer(int(hold_ps), unit="ps")
        record["status"] = await read_register(1)
        record["monitor"] = await read_register(19)
        record["locked"] = level(dut.locked)
        record["failed"] = level(dut.failed)
        record["reason"] = level(dut.reason)
        record["fine"] = level(dut.fine)
        if restart:
            clock.start()
            refclk_running = True
            record["restart_us"] = round(now_us(), 4)

    driven = []
    previous = None
    band_busy = False
    fine_history = []
    state_seen = None
    lock_ps = None
    codes_taken = False
    prbs_cleared_ps = None
    offsets = []
    starts = []
    step_end_ps = None
    step_settle_ps = None
    step_offsets = []
    step_errors = 0
    stop_ps = None
    was_locked = False
    window_seen = False

    def codes():
        fine = level(dut.fine)
        band = level(dut.band)
        return (16 if band < 0 else band), (128 if fine < 0 else fine)

    while now_ps() < end_ps and (stop_ps is None or now_ps() < stop_ps):
        if unknown := unknown_outputs():
            result["unknown_outputs"] += 1
            result["unknown_names"] = sorted(set(result["unknown_names"]) | set(unknown))

        if not result["wakes"] and not wake_busy and now_ps() >= wake_ps:
            dut.wake.value = 1
            result["wakes"].append({"rise_us": round(now_us(), 4)})
        if scenario.get("bias", True) and oscillator.reference_on_ps is None and now_ps() >= bias_ps:
            dut.bias_ready.value = 1
            oscillator.reference_on_ps = now_ps()
        if temperature:
            oscillator.temperature_c = profile_value(temperature, now_us())

        state = level(dut.sequencer.current)
        if state != state_seen:
            result["states"].append([round(now_us(), 3), STATE_NAMES[state] if 0 <= state < 14 else "x"])
            if state == DATA_STATE and state_seen == 7 and not codes_taken:
                result["band"] = codes()[0]
                result["fine"] = int(round(float(np.mean(fine_history[-64:])))) if fine_history else None
                codes_taken = True
            state_seen = state

        locked_now = level(dut.locked) == 1
        if locked_now and not was_locked:
            result["locks_us"].append(round(now_us(), 3))
        if was_locked and not locked_now:
            result["losses_us"].append(round(now_us(), 3))
            result.setdefault("lost_causes", []).append(await read_register(19))
            result["lost_cause"] = result["lost_causes"][-1]
            if step_end_ps is not None:
                # a lock lost under jitter ends the tolerance steps with this one failed
                result["jtol_steps"].append([transmitter.sj_uipp, -0.5, 0.5, step_errors])
                break
            if lock_ps is not None and max(lock_ps, track_from_ps) <= now_ps() < track_end_ps:
                result.setdefault("tracking_losses_us", []).append(round(now_us(), 3))
        was_locked = locked_now
        if result["lock_us"] is None and locked_now:
            lock_ps = now_ps()
            result["lock_us"] = (lock_ps - wake_ps) / 1e6
            result["lock_at_us"] = (lock_ps - base_ps) / 1e6
            if scenario.get("stop_at_lock"):
                break
            # written beside the loop, since holding lane_clk for the write cost the first
            # frequency window of the lock monitor about three counts
            tasks.append(cocotb.start_soon(write_register(0, 0b10 | (scenario.get("control", 0) & 0b100))))
            prbs_cleared_ps = now_ps()
        if result["failed_us"] is None and level(dut.failed) == 1:
            result["failed_us"] = (now_ps() - wake_ps) / 1e6
            result["reason"] = level(dut.reason)
            if scenario.get("stop_at_failure", True):
                break
            stop_ps = now_ps() + scenario.get("after_failure_us", 0.5) * 1e6

        # each window of the lock check and the monitor as the sequencer judges it
        window_done = level(dut.detector.check_done) == 1
        if window_done and not window_seen and len(result.setdefault("windows", [])) < 2000:
            detector = dut.detector
            result["windows"].append([round(now_us(), 3), state,
                                      level(detector.transitions), level(detector.equal_match),
                                      level(detector.equal_mismatch), level(detector.inner_words),
                                      detector.vote_sum.value.to_signed() if detector.vote_sum.value.is_resolvable else None,
                                      detector.ref_sum.value.to_signed() if detector.ref_sum.value.is_resolvable else None,
                                      level(detector.rail_words), level(detector.prbs_window),
                                      dut.sequencer.window_difference.value.to_signed()
                                      if dut.sequencer.window_difference.value.is_resolvable else None])
        window_seen = window_done

        busy = level(dut.band_search.busy) == 1
        if busy and not band_busy:
            result["band_searches"] += 1
            result["search_starts_us"].append(round(now_us(), 3))
            if scenario.get("map_step_after_search") and result["band_searches"] == 1:
                result["events"].append({"map_step_armed_us": round(now_us(), 3)})
        if band_busy and not busy and scenario.get("map_step_after_search") and oscillator.step_factor == 1.0 \
                and result["band_searches"] == 1:
            oscillator.step_factor = scenario["map_step_after_search"]
            result["events"].append({"map_step_us": round(now_us(), 3)})
        band_busy = busy

        # next mode change
        if pending and not wake_busy:
            event = pending[0]
            if armed_ps is None:
                if event.get("state") == "lock":
                    reached = locked_now
                else:
                    reached = 0 <= state < 14 and STATE_NAMES[state] == event.get("state")
                if reached:
                    armed_ps = now_ps() + event.get("after_us", 0.0) * 1e6
            if armed_ps is not None and now_ps() >= armed_ps:
                pending.pop(0)
                armed_ps = None
                record = {"kind": event["kind"], "at_state": event.get("state")}
                result["events"].append(record)
                if event["kind"] == "wake_low":
                    result["wakes"].append(record)
                    tasks.append(cocotb.start_soon(wake_pulse(event["low_us"] * 1e6, record)))
                    await Timer(1, unit="ps")
                elif event["kind"] == "refclk_stop":
                    tasks.append(cocotb.start_soon(refclk_stop(event["hold_us"] * 1e6, record,
                                                               event.get("restart", False))))
                    await Timer(1, unit="ps")
                elif event["kind"] == "ppm_step":
                    transmitter.step_ppm(now_ps(), event["ppm"])
                    record["at_us"] = round(now_us(), 4)
                elif event["kind"] == "map_step":
                    oscillator.step_factor = event["factor"]
                    record["at_us"] = round(now_us(), 4)
                elif event["kind"] == "silent":
                    lane.silent = True
                    if "offsets_mv" in event:
                        lane.offset_data = np.resize(np.array(event["offsets_mv"][:2], dtype=float), 32)
                        lane.offset_edge = np.resize(np.array(event["offsets_mv"][2:], dtype=float), 32)
                    record["at_us"] = round(now_us(), 4)
                elif event["kind"] == "read":
                    record["at_us"] = round(now_us(), 4)
                    record["status"] = await read_register(1)
                    record["monitor"] = await read_register(19)
                    record["frequency_error"] = await read_register(20)
                elif event["kind"] == "stop":
                    break

        band, fine = codes()
        lane_held = level(dut.lane_rst) != 0 or not oscillator.running
        if lane_held:
            previous = None
            # the ring keeps running while the divider is held
            if oscillator.running and oscillator.time_ps < now_ps():
                count = int((now_ps() - oscillator.time_ps) * oscillator.frequency_ghz(band, fine) / 1e3) + 1
                oscillator.periods(count, band, fine)
            await Timer(int(loop.REFCLK_PS), unit="ps")
            continue

        cycle = lane.cycle(band, fine)
        await until(cycle["start_ps"])
        dut.lane_clk.value = 1
        await until(cycle["start_ps"] + cycle["length_ps"] / 2)
        dut.lane_clk.value = 0
        fine_history.append(codes()[1])
        if previous is not None:
            dut.data_lanes.value = previous["data"]
            dut.edge_lanes.value = previous["edge"]
            driven.append(previous["data"])
        previous = cycle
        if len(driven) > 8:
            driven.pop(0)

        if lock_ps is None or now_ps() < max(lock_ps, track_from_ps) or not locked_now:
            continue

        # tracking: phase error, bits, words, recovered frequency
        errors = loop.phase_errors_ui(transmitter, cycle["data_times"])
        expected = loop.expected_bits(transmitter, cycle["data_times"])
        wrong = int(np.count_nonzero(expected != cycle["data_bits"]))
        if now_ps() < track_end_ps:
            offsets.append((float(errors.min()), float(errors.max())))
            starts.append(cycle["start_ps"])
            result["bit_errors"] += wrong
            result["bits_checked"] += 32
            word = level(dut.word)
            if level(dut.word_valid) == 1 and word >= 0 and len(driven) >= 4:
                pairs = {driven[index] | (driven[index + 1] << 32) for index in range(len(driven) - 1)}
                result["words_checked"] += 1
                if word not in pairs:
                    result["word_errors"] += 1
            continue

        # jitter tolerance: each amplitude settles for one hold and is measured over the next
        if step_end_ps is None or now_ps() >= step_end_ps:
            if step_offsets:
                lows, highs = zip(*step_offsets)
                result["jtol_steps"].append([transmitter.sj_uipp, min(lows), max(highs), step_errors])
            if not jtol_steps:
                break
            transmitter.set_sj(jtol_steps.pop(0))
            step_offsets = []
            step_errors = 0
            step_settle_ps = now_ps() + jtol_hold_ps
            step_end_ps = now_ps() + 2 * jtol_hold_ps
        elif now_ps() >= step_settle_ps:
            step_offsets.append((float(errors.min()), float(errors.max())))
            step_errors += wrong

    if offsets:
        result["offset_min_ui"] = min(low for low, _ in offsets)
        result["offset_max_ui"] = max(high for _, high in offsets)
        result["phase_error_peak_ui"] = max(abs(result["offset_min_ui"]), abs(result["offset_max_ui"]))
    if len(starts) > 16:
        result["recovered_ppm"] = loop.frequency_ppm(starts, LANE_GHZ)
    if prbs_cleared_ps is not None and dut.failed.value == 0 and refclk_running:
        await Timer(100, unit="ns")
        result["prbs_errors"] = await read_register(2)
        result["prbs_flags"] = await read_register(3)
    for task in tasks:
        await task
    result["end_state"] = STATE_NAMES[state_seen] if state_seen is not None and 0 <= state_seen < 14 else "x"
    result["end_status"] = await read_register(1)
    result["end_reason"] = level(dut.reason)
    result["end_us"] = round(now_us(), 3)
    if refclk_running:
        clock.stop()
    return result
