import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location("logic_run", os.path.join(os.path.dirname(__file__), "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def locked_run(**changes):
    result = {
        "unknown_outputs": 0, "unknown_names": [], "band_searches": 1, "lock_us": 7.4,
        "failed_us": None, "reason": None, "band": 14, "fine": 154, "bit_errors": 0,
        "bits_checked": 24992, "word_errors": 0, "words_checked": 390, "phase_error_peak_ui": 0.09,
        "recovered_ppm": 101.0, "end_state": "locked", "prbs_errors": 0, "ppm": 100.0,
    }
    result.update(changes)
    return result


def failed_run(reason, **changes):
    return locked_run(lock_us=None, failed_us=15.0, reason=reason, end_state="failed", **changes)


def test_a_clean_lock_passes():
    assert run.judge(locked_run(), "lock") == []


@pytest.mark.parametrize("changes", [
    {"bit_errors": 1},
    {"word_errors": 1},
    {"words_checked": 0},
    {"bits_checked": 0},
    {"phase_error_peak_ui": 0.2},
    {"phase_error_peak_ui": None},
    {"lock_us": 10.5},
    {"lock_us": None},
    {"prbs_errors": 3},
    {"prbs_errors": None},
    {"recovered_ppm": -100.0},
    {"unknown_outputs": 2, "unknown_names": ["fine"]},
    {"end_state": "failed"},
])
def test_a_lock_case_fails_on_each_miss(changes):
    assert run.judge(locked_run(**changes), "lock")


def test_a_dead_input_must_fail_with_its_reason():
    assert run.judge(failed_run(run.NO_SIGNAL), run.NO_SIGNAL) == []
    # data lock time-out
    assert run.judge(failed_run(5), run.NO_SIGNAL)
    assert run.judge(locked_run(), run.NO_SIGNAL)


def test_out_of_range_needs_every_retry():
    assert run.judge(failed_run(run.BAND_OUT_OF_RANGE, band_searches=3), run.BAND_OUT_OF_RANGE) == []
    assert run.judge(failed_run(run.BAND_OUT_OF_RANGE, band_searches=1), run.BAND_OUT_OF_RANGE)


def test_the_nearer_band_is_required():
    assert run.judge(locked_run(band=14), {14}) == []
    assert run.judge(locked_run(band=13), {14})


def test_a_run_that_raised_fails():
    assert run.judge({"error": "Traceback\nValueError: no sample times"}, "lock")


# mode changes

def status(locked=0, failed=0, reason=0, state=0, band=14, quiet=0):
    return locked | failed << 1 | reason << 2 | state << 6 | band << 10 | quiet << 15


def test_status_fields_of_a_known_word():
    fields = run.status_fields(status(locked=1, reason=7, state=10, band=21, quiet=1))
    assert fields == {"locked": 1, "failed": 0, "reason": 7, "state": 10, "band": 21, "quiet": 1}
    assert run.status_fields(-1) is None


def test_a_lock_held_through_the_change_passes_and_a_loss_fails():
    assert run.judge(locked_run(losses_us=[]), {"kind": "stay"}) == []
    assert run.judge(locked_run(losses_us=[11.2]), {"kind": "stay"})
    assert run.judge(locked_run(losses_us=[], bit_errors=2), {"kind": "stay"})
    assert run.judge(locked_run(losses_us=[], prbs_errors=5), {"kind": "stay", "prbs": 0})


def test_a_quiet_input_must_hold_lock_and_say_so():
    read = {"kind": "read", "status": status(locked=1, state=10, quiet=1)}
    assert run.judge(locked_run(events=[read]), {"kind": "quiet"}) == []
    read_busy = dict(read, status=status(locked=1, state=10, quiet=0))
    assert run.judge(locked_run(events=[read_busy]), {"kind": "quiet"})
    assert run.judge(locked_run(events=[]), {"kind": "quiet"})


def lost_run(loss_us, reason):
    return locked_run(events=[{"kind": "ppm_step", "at_us": 9.5}], losses_us=[loss_us],
                      failed_us=40.0, reason=reason, end_state="failed")


def test_a_lost_lock_must_leave_in_time_with_its_reason():
    expect = {"kind": "lose", "within_us": 2.0, "reasons": {run.LOST_LOCK}}
    assert run.judge(lost_run(10.5, run.LOST_LOCK), expect) == []
    assert run.judge(lost_run(12.0, run.LOST_LOCK), expect)
    assert run.judge(lost_run(10.5, run.NO_SIGNAL), expect)
    assert run.judge(locked_run(events=[{"kind": "ppm_step", "at_us": 9.5}], losses_us=[]), expect)


def refclk_run(stop):
    return locked_run(events=[dict({"kind": "refclk_stop"}, **stop)], losses_us=[9.8])


def test_a_stopped_refclk_must_read_as_failed_with_the_loops_off():
    good = {"status": status(failed=1, reason=run.REFCLK_LOST, state=10), "monitor": run.REFCLK_LOST_BIT,
            "fine": run.MID_CODE}
    assert run.judge(refclk_run(good), {"kind": "refclk"}) == []
    assert run.judge(refclk_run(dict(good, status=status(locked=1, state=10))), {"kind": "refclk"})
    assert run.judge(refclk_run(dict(good, monitor=0)), {"kind": "refclk"})
    assert run.judge(refclk_run(dict(good, fine=200)), {"kind": "refclk"})
    assert run.judge(refclk_run(dict(good, status=-1)), {"kind": "refclk"})
    # a relock needs a new wake and a lock after it
    relock = refclk_run(good)
    relock.update(wakes=[{"rise_us": 0.1}, {"fall_us": 12.0, "rise_us": 12.5}], locks_us=[9.0, 21.0])
    assert run.judge(relock, {"kind": "refclk", "relock": True}) == []
    relock.update(locks_us=[9.0])
    assert run.judge(relock, {"kind": "refclk", "relock": True})


def wake_run(**changes):
    idle = {"state": 0, "band_busy": 0, "loop_enable": 0, "fine": 128, "lane_rst": 1, "locked": 0, "dac_bypass": 1}
    result = locked_run(wakes=[{"rise_us": 0.1}, {"fall_us": 3.0, "rise_us": 3.4, "idle": idle}],
                        states=[[2.6, "band"], [3.0, "idle"], [3.4, "bias"], [5.1, "band"], [12.0, "locked"]],
                        search_starts_us=[2.6, 5.1], locks_us=[12.0])
    result.update(changes)
    return result


def test_a_wake_case_needs_idle_own_searches_and_a_lock():
    expect = {"kind": "wake", "trainings": 2}
    assert run.judge(wake_run(), expect) == []
    busy = wake_run()
    busy["wakes"][1]["idle"] = dict(busy["wakes"][1]["idle"], band_busy=1)
    assert run.judge(busy, expect)
    # the second training took the first search's band
    assert run.judge(wake_run(search_starts_us=[2.6]), expect)
    assert run.judge(wake_run(locks_us=[]), expect)
    assert run.judge(wake_run(locks_us=[14.0]), expect)
    assert run.judge(wake_run(), {"kind": "wake", "trainings": 3})


def test_a_far_band_must_be_caught_by_its_check():
    expect = {"kind": "caught", "reasons": {run.REFERENCE_TIMEOUT}, "check": "reference_check"}
    states = [[6.9, "reference_check"], [7.3, "pause"], [9.0, "reference_check"], [9.4, "failed"]]
    assert run.judge(failed_run(run.REFERENCE_TIMEOUT, states=states, locks_us=[]), expect) == []
    assert run.judge(failed_run(run.REFERENCE_TIMEOUT, states=states[2:], locks_us=[]), expect)
    assert run.judge(failed_run(run.DATA_TIMEOUT, states=states, locks_us=[]), expect)
    assert run.judge(locked_run(states=states, locks_us=[9.0]), expect)
    # caught and then locked properly
    expect = {"kind": "caught", "check": "data_check", "then_lock": True}
    states = [[8.6, "data_check"], [9.0, "pause"], [12.4, "data_check"], [12.8, "locked"]]
    assert run.judge(locked_run(states=states, losses_us=[]), expect) == []
    assert run.judge(locked_run(states=states, losses_us=[], bit_errors=4), expect)
    early = [[8.6, "data_check"], [8.7, "locked"]] + states
    assert run.judge(locked_run(states=early, losses_us=[]), expect)


def test_the_temperature_span_goes_up_and_back_at_its_rate():
    spec = importlib.util.spec_from_file_location("temperature", os.path.join(os.path.dirname(__file__), "temperature.py"))
    temperature = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(temperature)
    scenario = temperature.span_scenario("ff", rate=0.25)
    profile = scenario["temperature_profile"]
    assert profile[1] == [temperature.LOCK_US, -40.0]
    assert profile[2] == [temperature.LOCK_US + 580.0, 105.0]
    assert profile[3] == [temperature.LOCK_US + 1160.0, -40.0]
    assert scenario["end_us"] == temperature.LOCK_US + 1160.0


def test_every_case_has_a_seed_or_the_default_and_a_rule():
    params = run.loop.load_params(run.PARAMS)
    names = set()
    for scenario, expect in run.cases(params):
        assert scenario["name"] not in names
        names.add(scenario["name"])
        assert expect is not None
    assert len(names) == 32
