#!/usr/bin/env tclsh
# Overstress of the slice at the row's supply and temperature: an operating run and a power-up
source [file join [file dirname [info script]] benchlib.tcl]
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] operating.tcl]

# Run settings, all by count
# The slice runs on the band nearest 5 GHz at mid code on the vco bench. On one band for
# every corner the ring ran at about 6.1 GHz at fast_cold, faster than the slice ever runs.
set bands {typ 13 slow_hot 2 slow_cold 2 fast_cold 26 ff_bcs_hot 28}
set corner [bench::env SIGNOFF_CORNER]
if {![dict exists $bands $corner]} {
    bench::fail "no band for corner $corner"
}
set band [dict get $bands $corner]
set fine 128
set tx_start_ns [expr {$slice::release_ns + 0.5}]
set data_bits 50
set ui_ns 0.1
set operating_stop_ns [expr {$tx_start_ns + $data_bits * $ui_ns + 0.5}]
set judged_from_ns [expr {$slice::release_ns + 0.1}]
set vcc_ramp_us 1.0
set vdd_start_us 1.4
set vdd_ramp_us 1.0
set reference_us 2.048
set dac_open_us [expr {$vdd_start_us + $reference_us}]
set dac_watch_us 4.0
set powerup_stop_us [expr {$dac_open_us + $dac_watch_us + 0.01}]
set powerup_end_us [expr {$powerup_stop_us - 0.001}]

set dir [bench::setup]

# Measures go in the control section, because a .meas card makes ngspice in batch mode run the
# whole analysis again after the control section
proc control {name measures} {
    set lines [list .control run]
    foreach measure $measures {
        lappend lines "meas tran $measure"
    }
    lappend lines "write $name.raw all" "listing expand > $name.listing" "rusage accept time" .endc .end
    return "[join $lines \n]\n"
}

# Figures of one run, with SOA lines counted from start_s. The raw file is large and read once.
proc overstress {name start_s} {
    global dir
    set raw [file join $dir $name.raw]
    set listing [file join $dir $name.listing]
    set ::env(PYTHONPATH) $bench::root
    if {[catch {exec python3 -m teal.stress --log [file join $dir $name.log] \
                    --deck [file join $dir $name.sp] --start $start_s 2>@ stderr} output]} {
        bench::fail "measurement 'soa' of $name failed: $output"
    }
    set soa [bench::figures $output]
    set lv [bench::measure lvmax --listing $listing --raw $raw]
    set emitter [bench::measure emitter --listing $listing --raw $raw]
    file delete $raw
    return [dict create soa_devices [bench::figure $soa soa_devices] \
                lv_max_v [bench::figure $lv lv_max_v] \
                hbt_ie_max_ma [bench::figure $emitter hbt_ie_max_ma]]
}

# A run that fails is made again with the next solver setting. Whole-slice transients stall now
# and then after a NaN in the VBIC temperature limiting, at a time that moves with any change of
# the deck. Each setting maps words of the deck text (SOLVER, MAXSTEP) to their values.
proc run_with {name text settings} {
    global dir
    set deck [file join $dir $name.sp]
    foreach setting $settings {
        bench::write_file $deck [string map $setting $text]
        lassign [bench::try_ngspice $deck] problem log
        if {$problem eq ""} {
            return $log
        }
        puts stderr "stress: $problem"
    }
    bench::fail "$name: no solver setting completed the run"
}

# 1. Operating run: the whole slice with its bias block and the oscillator's DAC held at their
# operating points for the first 2 ns, as the lane starts, then PRBS7. The ring starts from the
# kick. Figures count from the release, since the 1 ns supply ramp under held nets is the
# bench's own and the power-up run covers a real one.
set held [operating::held_dac [operating::held_bias] $band $fine]
set text "stress: operating slice with PRBS7\n[bench::includes]\n[slice::supplies]\n"
append text "[slice::code_sources $band $fine vdd]\n[slice::lane_loads]\n"
append text "[slice::transmitter [slice::prbs_pwl $data_bits $ui_ns $tx_start_ns]]\n"
append text "[slice::instance]\n[slice::kick xslice.xclk.ip]\n"
append text "[slice::precharge $held [dict get $held xslice.vcm]]\n"
append text ".option warn=1 maxwarns=100000 savecurrents interp klu method=trap rshunt=1e10\n"
append text ".tran 5p ${operating_stop_ns}n ${judged_from_ns}n MAXSTEP uic\n"
set end [expr {$operating_stop_ns - 0.1}]n
append text [control operating [list "vbn_end find v(xslice.vbn) at=$end" \
                                     "ready_end find v(bias_ready) at=$end"]]
set log [run_with operating $text {{MAXSTEP 5p} {MAXSTEP 4p}}]
set operating [overstress operating ${judged_from_ns}e-9]
set figures [bench::figures $log]

# 2. Power-up of the bias block with one of each tail and converter, loaded as in the slice.
# VCC and IREF rise in 1 us, and VDD in 1 us once the bias block has settled. Reset, the codes
# and the DAC filter's bypass follow VDD. The bypass opens with a 100 ps edge at the earliest
# end of the first settle state, 320 refclk cycles of bias_ready, counted here from the start of
# VDD's ramp. The run goes on for about two filter time constants to show the DAC reference's
# residual step. Output stays at the solver's own points, since interpolated output of this
# deck has come out wrong.
set vdd_on_us [expr {$vdd_start_us + $vdd_ramp_us}]
set text "stress: power-up of the bias block and one of each tail\n[bench::includes]\n"
append text "vvcc vcc 0 pwl(0 0 ${vcc_ramp_us}u \{vcc\})\n"
append text "vvdd vdd 0 pwl(0 0 ${vdd_start_us}u 0 ${vdd_on_us}u \{vdd\})\n"
append text "iiref vcc iref pwl(0 0 ${vcc_ramp_us}u 100u)\n"
append text "[slice::code_sources $band $fine vdd]\nbrst rst 0 v = v(vdd)\n"
append text "vsettle settle 0 pwl(0 1 [format %.4fu $dac_open_us] 1 [format %.4fu [expr {$dac_open_us + 0.0001}]] 0)\n"
append text "bbypass dac_bypass 0 v = v(vdd) * v(settle)\n"
append text "xbias iref vbn vbm vcm vshift idac ready vcc vdd 0 bias\ncready ready 0 5f
xterm inp inn vcm 0 rx_term
xctle inp inn ctp ctn vbn vcc 0 ctle_stage
xclk cki_p cki_n ckq_p ckq_n band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2\
 fine1 fine0 vbn idac dac_bypass vcc vdd 0 clocking
xsampler ctp ctn cki_p cki_n sp sn vbm vcc 0 sampler
xlatch sp sn cki_n cki_p lp ln vbm vcc 0 cml_latch
xdiv cki_p cki_n c2ip c2in c2qp c2qn vbm vcc 0 cml_div2
xbuffer c2ip c2in k2p k2n vbn vcc 0 clk_buf_slow
xdemux lp ln k2p k2n ap an bp bn vbm vcc 0 cml_demux
xconvert ap an data vshift vbn vcc vdd 0 cml2cmos
xconvertck c2ip c2in ck vshift vbn vcc vdd 0 cml2cmos
xclkdiv ck ck2 ck4 lane_clk rst vdd 0 cmos_clkdiv
xdemux4 data ck2 ck4 q3 q2 q1 q0 vdd 0 cmos_demux4
.option warn=1 maxwarns=100000 savecurrents SOLVER
.tran 0.5n [format %.3fu $powerup_stop_us] 0 MAXSTEP uic
"
set end [format %.3fu $powerup_end_us]
set before [format %.3fu [expr {$dac_open_us - 0.001}]]
set after [format %.3fu [expr {$dac_open_us + 0.02}]]
set middle [format %.4fu [expr {($dac_open_us + 0.02 + $powerup_end_us) / 2}]]
set half_us [expr {($powerup_end_us - $dac_open_us - 0.02) / 2}]
append text [control powerup [list "powerup_vcc_end find v(vcc) at=$end" \
                                   "powerup_vdd_end find v(vdd) at=$end" \
                                   "powerup_vbn_end find v(vbn) at=$end" \
                                   "powerup_ready_end find v(ready) at=$end" \
                                   "dac_ref_before find v(xclk.xdac.vgate) at=$before" \
                                   "dac_ref_after find v(xclk.xdac.vgate) at=$after" \
                                   "dac_ref_middle find v(xclk.xdac.vgate) at=$middle" \
                                   "dac_ref_end find v(xclk.xdac.vgate) at=$end" \
                                   "dac_diode_end find v(idac) at=$end"]]
set log [run_with powerup $text {
    {SOLVER "klu method=gear" MAXSTEP 10n} {SOLVER "klu method=trap" MAXSTEP 10n}
    {SOLVER "klu method=trap" MAXSTEP 5n} {SOLVER "klu method=gear" MAXSTEP 5n}
    {SOLVER "sparse method=trap rshunt=1e10" MAXSTEP 10n}
    {SOLVER "sparse method=gear rshunt=1e10" MAXSTEP 10n}
}]
set powerup [overstress powerup 0]
set powerup_figures [bench::figures $log]

# The run must have reached its supplies and biased the tails
set vcc [bench::env SIGNOFF_VCC]
set vdd [bench::env SIGNOFF_VDD]
foreach {figure expected} [list powerup_vcc_end $vcc powerup_vdd_end $vdd] {
    set value [bench::figure $powerup_figures $figure]
    if {abs($value - $expected) > 0.01 * $expected} {
        bench::fail "power-up run ended with $figure = $value, not $expected"
    }
}
if {[bench::figure $powerup_figures powerup_vbn_end] < 0.8} {
    bench::fail "power-up run ended with vbn at [bench::figure $powerup_figures powerup_vbn_end] V"
}

# DAC reference at the bypass opening: the step 20 ns after it (switch charge), and the move
# over the rest of the run, which holds the gate leakage's drop across the filter resistor.
# Three samples at equal spacing after the step give the filter's time constant and the level
# the line is heading for.
foreach name {dac_ref_before dac_ref_after dac_ref_middle dac_ref_end dac_diode_end} {
    set dac($name) [bench::figure $powerup_figures $name]
}
if {$dac(dac_ref_before) < 0.2 || $dac(dac_ref_before) > 0.8} {
    bench::fail "power-up run: DAC reference at $dac(dac_ref_before) V before the bypass opened"
}

foreach figure {soa_devices lv_max_v hbt_ie_max_ma} {
    bench::say operating_$figure [dict get $operating $figure]
    bench::say powerup_$figure [dict get $powerup $figure]
}
bench::say operating_vbn_v [bench::figure $figures vbn_end]
bench::say operating_bias_ready_v [bench::figure $figures ready_end]
bench::say powerup_ready_v [bench::figure $powerup_figures powerup_ready_end]
bench::say dac_ref_v $dac(dac_ref_before)
bench::say dac_ref_step_mv [expr {1e3 * ($dac(dac_ref_after) - $dac(dac_ref_before))}]
bench::say dac_ref_residual_mv [expr {1e3 * ($dac(dac_ref_end) - $dac(dac_ref_before))}]
bench::say dac_ref_drop_end_mv [expr {1e3 * ($dac(dac_diode_end) - $dac(dac_ref_end))}]
set ratio [bench::decay_ratio $dac(dac_ref_after) $dac(dac_ref_middle) $dac(dac_ref_end)]
if {$ratio ne ""} {
    bench::say dac_ref_tau_us [expr {-$half_us / log($ratio)}]
    set final [bench::settled_level $dac(dac_ref_middle) $dac(dac_ref_end) $ratio]
    bench::say dac_ref_residual_final_mv [expr {1e3 * ($final - $dac(dac_ref_before))}]
} else {
    set early [expr {$dac(dac_ref_middle) - $dac(dac_ref_after)}]
    set late [expr {$dac(dac_ref_end) - $dac(dac_ref_middle)}]
    puts stderr "stress: DAC reference moved $early V then $late V after opening, no time constant"
}

# Both runs feed the rows, each with the worse of the two
foreach figure {soa_devices lv_max_v hbt_ie_max_ma} {
    bench::say $figure [expr {max([dict get $operating $figure], [dict get $powerup $figure])}]
}
