import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stand-ins for the ngspice runs, so the script's own search logic runs on known answers
IDEAL_SAMPLER = """
proc model::sampler_run {name bias data_pwl} {
    set points [regexp -all -inline {[-+0-9.eE]+p?} [string range $data_pwl 4 end-1]]
    set instant [expr {$::edge_ps - $::delay_ps}]
    set level [lindex $points 1]
    set last_time 0.0
    foreach {time value} $points {
        set time [string trimright $time p]
        if {$time > $instant} {
            set level [expr {$level + ($value - $level) * ($instant - $last_time) / ($time - $last_time)}]
            break
        }
        set level $value
        set last_time $time
    }
    return [list [expr {$::edge_ps * 1e-12}] [expr {$level > 0 ? 0.3 : -0.3}]]
}
"""

RING = """
proc model::oscillator_points {requests} {
    lmap request $requests {
        lassign $request name bias band fine vcc
        model::oscillator_point $name $bias $band $fine $vcc
    }
}
proc model::oscillator_point {name bias band fine {vcc vcc} {first 0}} {
    set ghz [expr {1.0 / (0.148 + $::band_ps * 1e-3 * $band) * (1 + 2.6e-4 * ($fine - 128))}]
    if {[lsearch -exact $::failing [list $band $fine]] >= 0} {
        return {}
    }
    return [dict create ghz $ghz swing_v 0.2 stage_ma 1.5]
}
"""


def tcl(tmp_path, body):
    script = tmp_path / "run.tcl"
    script.write_text(f"""
source {ROOT / 'scripts' / 'benchlib.tcl'}
source {ROOT / 'scripts' / 'model.tcl'}
set bench::dir {tmp_path}
{body}
""")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("delay", [13.0, -6.0])
def test_aperture_search_finds_an_ideal_sampler(tmp_path, delay):
    result = tcl(tmp_path, IDEAL_SAMPLER + f"""
set edge_ps 320.0
set delay_ps {delay}
lassign [model::aperture {{}}] setup hold
puts "$setup $hold"
""")
    assert result.returncode == 0, result.stderr
    setup, hold = map(float, result.stdout.split())
    assert setup == pytest.approx(delay, abs=0.35)
    assert hold == pytest.approx(-delay, abs=0.35)


def test_aperture_fails_when_the_sampler_does_not_hold_a_zero(tmp_path):
    result = tcl(tmp_path, IDEAL_SAMPLER + """
proc model::sampler_run {name bias data_pwl} { return {3.2e-10 0.3} }
model::aperture {}
""")
    assert result.returncode != 0
    assert "held zero" in result.stderr


@pytest.mark.parametrize("band_ps,nearest", [(3.8, 14), (3.0, 17)])
def test_map_finds_the_band_nearest_5_ghz(tmp_path, band_ps, nearest):
    result = tcl(tmp_path, RING + f"""
set band_ps {band_ps}
set failing {{}}
puts [model::oscillator_map {{}}]
""")
    assert result.returncode == 0, result.stderr
    band, code = map(int, result.stdout.split())
    assert (band, code) == (nearest, 128)
    rows = [line.split() for line in (tmp_path / "model_map.txt").read_text().splitlines()]
    codes = {(int(row[0]), int(row[1])) for row in rows}
    assert {(nearest, 0), (nearest, 255), (nearest - 1, 128), (nearest + 1, 128)} <= codes
    assert {(band, 128) for band in (0, 6, 12, 18, 24, 31)} <= codes


def test_map_takes_the_next_code_after_a_failed_point(tmp_path):
    result = tcl(tmp_path, RING + """
set band_ps 3.8
set failing {{12 128} {14 255}}
puts [model::oscillator_map {}]
""")
    assert result.returncode == 0, result.stderr
    codes = {tuple(map(int, line.split()[:2]))
             for line in (tmp_path / "model_map.txt").read_text().splitlines()}
    assert (12, 129) in codes and (14, 254) in codes
    assert (12, 128) not in codes


def test_map_runs_a_failed_point_once(tmp_path):
    result = tcl(tmp_path, RING + """
set band_ps 3.8
set failing {{12 128}}
rename model::oscillator_point model::counted_point
set runs {}
proc model::oscillator_point {name bias band fine {vcc vcc} {first 0}} {
    lappend ::runs [list $band $fine]
    model::counted_point $name $bias $band $fine $vcc $first
}
model::oscillator_map {}
puts [llength [lsearch -all -exact $runs {12 128}]]
""")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split()[-1] == "1"


def test_map_fails_when_both_codes_fail(tmp_path):
    result = tcl(tmp_path, RING + """
set band_ps 3.8
set failing {{18 128} {18 129}}
model::oscillator_map {}
""")
    assert result.returncode != 0
    assert "band 18" in result.stderr


LOOP = """
rename model::python model::real_python
proc model::python {module args} {
    if {$module eq "model.loop"} {
        return $::loop_output
    }
    return [model::real_python $module {*}$args]
}
"""


def test_loop_figures_and_the_ber_at_the_worst_offset(tmp_path):
    from test_model_eye import cursor_pulse, write_params

    path = write_params(tmp_path, cursor_pulse({0: 100.0}),
                        [(-0.5, -1.0), (-0.25, -5.0), (0.0, -20.0), (0.25, -11.0), (0.5, -1.0)])
    result = tcl(tmp_path, LOOP + f"""
set loop_output "lock_us = 4.2\\ncid_bit_errors = 0\\nphase_error_ui = 0.125\\nphase_error_offset_ui = 0.25\\njtol_uipp = 0.3"
model::loop_figures {path}
""")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["lock_us"]) == pytest.approx(4.2)
    assert float(lines["jtol_uipp"]) == pytest.approx(0.3)
    # the worse side of +-0.25 UI is -0.25, at 1e-5
    assert float(lines["ber"]) == pytest.approx(1e-5)


def test_loop_figures_fail_without_the_worst_offset(tmp_path):
    from test_model_eye import cursor_pulse, write_params

    path = write_params(tmp_path, cursor_pulse({0: 100.0}), [(-0.5, -1.0), (0.0, -20.0),
                                                             (0.5, -1.0)])
    result = tcl(tmp_path, LOOP + f"""
set loop_output "lock_us = 4.2\\ncid_bit_errors = 0\\nphase_error_ui = 0.125\\njtol_uipp = 0.3"
model::loop_figures {path}
""")
    assert result.returncode != 0
    assert "phase_error_offset_ui" in result.stderr


SOLVER = """
proc bench::try_ngspice {deck} {
    set text [bench::read_file $deck]
    set setting [lindex [split $text \\n] [expr {[llength [split [model::includes] \\n]] + 1}]]
    if {[dict exists $::answers $setting]} {
        return [list "" [dict get $::answers $setting]]
    }
    return [list "ngspice failed on [file tail $deck]" ""]
}
"""


def oscillator_point(tmp_path, answers):
    pairs = " ".join("{%s} {%s}" % pair for pair in answers.items())
    return tcl(tmp_path, SOLVER + f"""
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set answers [dict create {pairs}]
puts [model::oscillator_point map_14_128 {{vbn 1.0 vbm 0.5 idac_current 5.5e-05}} 14 128]
""")


# Stand-in for ngspice on several decks at once: the answer depends on the deck's band and
# solver setting, and every batch is recorded
BATCH = SOLVER + """
set batches {}
proc bench::try_ngspice_all {decks jobs} {
    lappend ::batches [llength $decks]
    lmap deck $decks { bench::try_ngspice $deck }
}
proc bench::try_ngspice {deck} {
    set text [bench::read_file $deck]
    set setting [lindex [split $text \\n] [expr {[llength [split [model::includes] \\n]] + 1}]]
    regexp {band ([0-9]+) fine} $text -> band
    if {[dict exists $::answers "$band $setting"]} {
        return [list "" [dict get $::answers "$band $setting"]]
    }
    return [list "ngspice failed on [file tail $deck]" ""]
}
"""


def test_points_run_together_and_a_failed_one_goes_on_alone(tmp_path):
    good = "ghz = 5.01\nswing_v = 0.2\nstage_ma = 1.5\n"
    result = tcl(tmp_path, BATCH + f"""
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set answers [dict create {{13 .option rshunt=1e10}} {{{good}}} {{15 .option gmin=1e-11}} {{{good}}}]
set figures [model::oscillator_points [list [list map_13_128 {{vbn 1.0 vbm 0.5 idac_current 5.5e-05}} 13 128 vcc] \\
    [list map_14_128 {{vbn 1.0 vbm 0.5 idac_current 5.5e-05}} 14 128 vcc] [list map_15_128 {{vbn 1.0 vbm 0.5 idac_current 5.5e-05}} 15 128 vcc]]]
puts $batches
foreach point $figures {{ puts "<[expr {{[dict size $point] ? [dict get $point ghz] : {{}}}}]>" }}
""")
    assert result.returncode == 0, result.stderr
    batches, first, second, third = result.stdout.split("\n")[:4]
    assert batches == "3"
    assert (first, second, third) == ("<5.01>", "<>", "<5.01>")
    # band 14 failed with all four settings, band 15 with the first two before the third held
    assert result.stderr.count("band 14 fine 128") == 4
    assert result.stderr.count("band 15 fine 128") == 2


def test_ngspice_runs_together_and_report_each_problem_in_order(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n"
                    "case \"$2\" in\n"
                    "  bad.sp) echo 'Error: no such vector' >&2 ;;\n"
                    "  dead.sp) exit 1 ;;\n"
                    "  *) echo \"done $2\" ;;\n"
                    "esac\n")
    fake.chmod(0o755)
    for name in ("good", "bad", "dead", "late"):
        (tmp_path / f"{name}.sp").write_text("title\n")
    script = tmp_path / "run.tcl"
    script.write_text(f"""
source {ROOT / 'scripts' / 'benchlib.tcl'}
set bench::dir {tmp_path}
set env(PATH) "{tools}:$env(PATH)"
set decks [lmap name {{good bad dead late}} {{file join {tmp_path} $name.sp}}]
foreach run [bench::try_ngspice_all $decks 2] {{
    lassign $run problem log
    puts "[string range $problem 0 20]|[string trim $log]"
}}
""")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "|done good.sp"
    assert lines[1].startswith("ngspice reported 'Err")
    assert lines[2].startswith("ngspice failed on dea")
    assert lines[3] == "|done late.sp"


def test_oscillator_point_tries_the_next_solver_setting(tmp_path):
    result = oscillator_point(tmp_path, {
        ".option gmin=1e-11": "ghz = 4.97\nswing_v = 0.2\nstage_ma = 1.5\n"})
    assert result.returncode == 0, result.stderr
    assert dict(zip(*[iter(result.stdout.split())] * 2))["ghz"] == "4.97"
    assert result.stderr.count("band 14 fine 128") == 2


def test_oscillator_point_without_a_frequency_counts_as_failed(tmp_path):
    result = oscillator_point(tmp_path, {
        ".option rshunt=1e10": "ghz = nan\nswing_v = 0.2\nstage_ma = 1.5\n",
        "": "ghz = 40.0\nswing_v = 0.2\nstage_ma = 1.5\n",
        ".option gmin=1e-11": " meas tran ta when ckd=0 rise=1 td=2.2n failed!\n"})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ""
    assert result.stderr.count("band 14 fine 128") == 4


# Stand-in for ngspice on the front end's decks: the answer depends on the start (vbn of its
# nodeset), the solver setting and whether the deck runs .ac or .noise
FRONT = """
set runs {}
proc bench::try_ngspice {deck} {
    set text [bench::read_file $deck]
    if {[string match "*front end on the bias values*" $text]} {
        return [list "" "ctp = 2.3\\nctn = 2.3\\ncki_p = 1.6\\n"]
    }
    set start [expr {[string match "*.nodeset v(vbn)=1.02\\n*" $text] ? "unloaded" : "loaded"}]
    set setting default
    if {[string match "*\\noptran 0 0 0 100n 10u 0\\n*" $text]} {
        set setting transient
    } elseif {[string match "*\\noption gminfactor=3\\n*" $text]} {
        set setting factor
    } elseif {[string match "*gmin=1e-11 rshunt=1e10*" $text]} {
        set setting gmin
    }
    set kind [expr {[string match "*\\nnoise v(ctp, ctn)*" $text] ? "noise" : "ac"}]
    lappend ::runs "$kind $start $setting"
    if {[lsearch -exact $::converging "$kind $start $setting"] < 0} {
        return [list "ngspice reported 'Error: no operating point' in [file tail $deck]" ""]
    }
    if {$kind eq "ac"} {
        if {![string match "*option keepopinfo\\nac lin 2000 20e6 40000000000.0\\n*setplot op1\\nprint v(vbn) v(vbm) v(vcm)*" $text]} {
            return [list "unexpected ac deck" ""]
        }
        return [list "" "v(vbn) = 1.004\\nv(vbm) = 0.488\\nv(vcm) = 1.403\\n"]
    }
    return [list "" "noise_mv = 1.14\\n"]
}
"""


def front_run(tmp_path, converging):
    items = " ".join("{%s}" % run for run in converging)
    return tcl(tmp_path, FRONT + f"""
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set converging [list {items}]
set unloaded [dict create vbn 1.02 vbm 0.49 vcm 2.1 vshift 0.62 idac 0.475]
set loaded [dict create vbn 1.03 vbm 0.49 vcm 2.09 vshift 0.62 idac 0.475]
set result [model::front_run [list $unloaded $loaded]]
puts [join $runs ,]
puts "[lindex $result 1] [lindex $result 2]"
""")


def test_front_end_runs_noise_only_after_a_converged_transfer(tmp_path):
    result = front_run(tmp_path, ["ac unloaded gmin", "noise unloaded gmin", "ac loaded default"])
    assert result.returncode == 0, result.stderr
    runs, figures = result.stdout.strip().splitlines()
    # the unloaded start goes first with every setting, and a failed .ac deck runs no .noise
    assert runs.split(",") == ["ac unloaded transient", "ac unloaded default", "ac unloaded factor",
                               "ac unloaded gmin", "noise unloaded gmin"]
    noise, joint = figures.split(" ", 1)
    assert float(noise) == pytest.approx(1.14)
    assert dict(zip(*[iter(joint.split())] * 2)) == {"vbn": "1.004", "vbm": "0.488", "vcm": "1.403"}


def test_front_end_moves_on_when_the_noise_deck_fails(tmp_path):
    result = front_run(tmp_path, ["ac unloaded default", "ac loaded default", "noise loaded default"])
    assert result.returncode == 0, result.stderr
    runs = result.stdout.splitlines()[0].split(",")
    assert runs == ["ac unloaded transient", "ac unloaded default", "noise unloaded default",
                    "ac unloaded factor", "ac unloaded gmin", "ac loaded transient",
                    "ac loaded default", "noise loaded default"]


def test_front_end_takes_the_finer_gmin_steps_with_both_decks(tmp_path):
    result = front_run(tmp_path, ["ac unloaded factor", "noise unloaded factor"])
    assert result.returncode == 0, result.stderr
    runs = result.stdout.splitlines()[0].split(",")
    assert runs == ["ac unloaded transient", "ac unloaded default", "ac unloaded factor",
                    "noise unloaded factor"]
    assert "option gminfactor=3" in (tmp_path / "model_front_noise.sp").read_text()


def test_front_end_fails_when_no_start_converges(tmp_path):
    result = front_run(tmp_path, [])
    assert result.returncode != 0
    assert "no start gave an operating point" in result.stderr
    assert result.stderr.count("Error: no operating point") == 8


def test_quadrature_reads_the_clock_table_of_a_point(tmp_path):
    period = 200e-12
    lines = ["time ckd ckq"]
    for step in range(4400):
        time = step * 1e-12
        lines.append(f"{time:.6e} {np.sin(2 * np.pi * time / period):.6f} "
                     f"{np.sin(2 * np.pi * time / period - np.radians(88.0)):.6f}")
    (tmp_path / "model_map_14_128_clock.txt").write_text("\n".join(lines) + "\n")
    result = tcl(tmp_path, """
set figures [model::quadrature map_14_128]
puts "[dict get $figures iq_phase_deg] [dict get $figures i_duty_error]"
""")
    assert result.returncode == 0, result.stderr
    phase, duty_error = map(float, result.stdout.split())
    assert phase == pytest.approx(88.0, abs=0.05)
    assert duty_error == pytest.approx(0.0, abs=1e-3)


def test_quadrature_fails_without_the_clock_table(tmp_path):
    result = tcl(tmp_path, "model::quadrature map_14_128\n")
    assert result.returncode != 0
    assert "no clock table" in result.stderr


def test_block_values_reach_the_parameter_file_when_negative_with_an_exponent():
    # argparse reads "-4.4e-06" after a space as an option of its own, so the script joins
    # every value to its option with =
    text = (ROOT / "scripts" / "model.tcl").read_text()
    call = text[text.index("model::python model.blocks"):]
    call = call[:call.index("--out")]
    for option in ("--i-duty-error", "--iq-phase-deg", "--temp", "--setup-ps", "--hold-ps"):
        assert f"{option}=" in call, option
    done = subprocess.run(["python3", "-m", "model.blocks", "--i-duty-error", "-4.4e-06"],
                          cwd=ROOT, capture_output=True, text=True)
    assert "expected one argument" in done.stderr


def test_front_end_keeps_the_transient_start_for_the_noise_deck(tmp_path):
    result = front_run(tmp_path, ["ac unloaded transient", "noise unloaded transient"])
    assert result.returncode == 0, result.stderr
    runs = result.stdout.splitlines()[0].split(",")
    assert runs == ["ac unloaded transient", "noise unloaded transient"]
    assert "optran 0 0 0 100n 10u 0" in (tmp_path / "model_front_noise.sp").read_text()


# Stand-in for ngspice on the DAC settling deck: the gate line steps by the switch's charge
# when the bypass opens and then falls towards the leakage drop with a known time constant
SETTLING = """
proc bench::try_ngspice {deck} {
    set text [bench::read_file $deck]
    set log "before_v = 0.5126\\n"
    foreach {match sample time} [regexp -all -inline {meas tran (\\w+) find v\\(xdac.vgate\\) at=([0-9.eE+-]+)u} $text] {
        set moved 0.0
        if {$sample ne "before"} {
            set opened [expr {$time - 0.01}]
            set moved [expr {-10.0 - $::drop * 1e6 * (1 - exp(-$opened / $::tau_us))}]
        }
        append log "${sample}_uv = $moved\\n"
        append log "${sample}_current_move = [expr {$moved * $::per_uv}]\\n"
    }
    return [list "" $log]
}
"""


@pytest.mark.parametrize("tau_us, drop", [(1.77, 0.4e-3), (2.6, 0.1e-3)])
def test_dac_settling_finds_the_time_constant_and_the_residual(tmp_path, tau_us, drop):
    result = tcl(tmp_path, SETTLING + f"""
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set tau_us {tau_us}
set drop {drop}
set per_uv 2.5e-5
puts [model::dac_settling {{idac_current 7.0e-05}} 14 128]
""")
    assert result.returncode == 0, result.stderr
    figures = dict(zip(*[iter(result.stdout.split())] * 2))
    assert float(figures["dac_ref_tau_us"]) == pytest.approx(tau_us, rel=1e-6)
    assert float(figures["dac_ref_residual_mv"]) == pytest.approx(-0.01 - drop * 1e3, rel=1e-6)
    # the DAC's current follows its gate line, 2.5e-5 of itself a microvolt here
    move = 2.5e-5 * (-10.0 - drop * 1e6)
    assert float(figures["dac_ref_current_move"]) == pytest.approx(move, rel=1e-6)
    step = -0.01 - drop * 1e3 * (1 - math.exp(-0.02 / tau_us))
    assert float(figures["dac_ref_step_mv"]) == pytest.approx(step, rel=1e-6)


def test_dac_settling_fails_on_a_line_that_does_not_settle(tmp_path):
    result = tcl(tmp_path, SETTLING + """
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set tau_us -3.0
set drop 0.1e-3
set per_uv 2.5e-5
puts [model::dac_settling {idac_current 7.0e-05} 14 128]
""")
    assert result.returncode != 0
    assert "no time constant" in result.stderr
