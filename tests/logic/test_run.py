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
