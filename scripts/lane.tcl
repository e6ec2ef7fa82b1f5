#!/usr/bin/env tclsh
# Model bench, and the whole receive lane on transistors with the codes the logic found on it
source [file join [file dirname [info script]] benchlib.tcl]
source [file join [file dirname [info script]] slice.tcl]
source [file join [file dirname [info script]] meter.tcl]
source [file join [file dirname [info script]] model.tcl]

set mode [lindex $argv 0]
if {$mode ni {model lane}} {
    bench::fail "usage: lane.tcl model|lane"
}
if {$mode eq "model"} {
    model::run
    exit 0
}

# Run settings, all by count
set compared_bits 256
set word_bits 32
set tx_start_ns [expr {$slice::release_ns + 1.5}]
set lane_clock_edge rising
set shift_ui 0.0
if {[info exists ::env(LANE_SHIFT_UI)]} {
    set shift_ui $::env(LANE_SHIFT_UI)
}

# Sampler to lane output, lane 0 of a word: 6.3 ns at typ and 6.7 ns at slow_hot. The
# comparison starts a word after it, so a longer latency never puts bits from before the
# transmitter started into the first word, and the alignment search spans one word around it.
set latency_ns 6.3

set dir [bench::setup]

# rx_slice with a meter on the VCC of each block group, for the lane run
lassign [meter::includes $dir] group_metered meters

# Bias block at its loaded operating point
#
# The tails draw base current from vbn and the CTLE input pair from vcm, so the bias block is
# solved with its loads as current sinks. This moves vcm by 36 mV at typ but vbn by only
# 0.07 mV. The running slice moves it further, which the lane run itself shows. The idac output
# feeds a copy of the fine DAC's reference diode instead, since a sink on a current output
# would set its level nowhere.
set bias_ports {vbn vbm vcm vshift}

proc bias_op {name {loads {}}} {
    set deck [file join $bench::dir $name.sp]
    set text "lane: bias operating point\n[bench::includes]\n[slice::dc_supplies]\n"
    append text "xbias iref vbn vbm vcm vshift idac bias_ready vcc vdd 0 bias\n"
    append text "xmdiode idac idac 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=255\n"
    dict for {port current} $loads {
        append text "iload$port $port 0 dc $current\n"
    }
    append text "OPTIONS\n.control\nop\nprint all\n.endc\n.end\n"
    set values [slice::op_values $deck $text]
    bench::require $values [concat $::bias_ports idac] "bias operating point"
    return $values
}

# The clocking parent and its clock loads, with the bias nets as sources and the DAC filter's
# bypass open, as after the settle state
proc clock_circuit {bias} {
    set text ""
    foreach port {vbn vbm idac} {
        append text "v$port $port 0 dc [dict get $bias $port]\n"
    }
    append text "xclk cki_p cki_n ckq_p ckq_n band4 band3 band2 band1 band0 fine7 fine6 fine5\
                 fine4 fine3 fine2 fine1 fine0 vbn idac dac_bypass vcc vdd 0 clocking\n"
    append text "vbypass dac_bypass 0 dc 0\n"
    append text "vdp vdp 0 dc \{vcc-0.1\}\nvdn vdn 0 dc \{vcc-0.2\}\n"
    foreach {name ckp ckn} {d0 cki_p cki_n d1 cki_n cki_p e0 ckq_p ckq_n e1 ckq_n ckq_p} {
        append text "x$name vdp vdn $ckp $ckn ${name}p ${name}n vbm vcc 0 sampler\n"
    }
    append text "xr0 vdp vdn cki_n cki_p r0p r0n vbm vcc 0 cml_latch\n"
    append text "xr1 vdp vdn cki_p cki_n r1p r1n vbm vcc 0 cml_latch\n"
    append text "xdiv cki_p cki_n c2ip c2in c2qp c2qn vbm vcc 0 cml_div2\n"
    return $text
}

set converters {xcvd0 xcvd1 xcvd2 xcvd3 xcvd4 xcvd5 xcvd6 xcvd7 xcve0 xcve1 xcve2 xcve3 xcve4 xcve5
    xcve6 xcve7 xcvck}
foreach converter $converters {
    lappend load_paths $converter xslice.xdes.$converter
}

# Every DC load of the bias outputs at the oscillator's codes: the clocking parent with its
# clock loads, the CTLE behind the termination, and the deserialiser's clock buffers and
# converters. Inputs that the slice drives sit at static CML levels.
proc loads_op {name bias band fine} {
    set deck [file join $bench::dir $name.sp]
    set text "lane: loads of the bias block\n[bench::includes]\n[slice::dc_supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[clock_circuit $bias]\n"
    foreach port {vcm vshift} {
        append text "v$port $port 0 dc [dict get $bias $port]\n"
    }
    append text "xterm inp inn vcm 0 rx_term\nxctle inp inn ctp ctn vbn vcc 0 ctle\n"
    foreach buffer {xbuf2i xbuf2q xbuf4} {
        append text "$buffer vdp vdn ${buffer}p ${buffer}n vbn vcc 0 clk_buf_slow\n"
    }
    foreach converter $::converters {
        append text "$converter vdp vdn ${converter}o vshift vbn vcc vdd 0 cml2cmos\n"
    }
    append text "OPTIONS\n.control\nop\nprint all\n"
    foreach port $::bias_ports {
        append text "let load_$port = -i(v$port)\nprint load_$port\n"
    }
    append text ".endc\n.end\n"
    set values [slice::op_values $deck $text]
    bench::require $values {xclk.ip load_vbn load_vbm load_vcm load_vshift} "load operating point"
    return $values
}

proc load_currents {values} {
    set loads [dict create]
    foreach port $::bias_ports {
        dict set loads $port [dict get $values load_$port]
    }
    return $loads
}

# Delay from a transmitter bit's centre to the peak of its pulse at the sampler input. One
# UI of 30 ps edges (20 to 80 %) from the idle level, into the slice's own front end (bias,
# termination, CTLE) loaded by four samplers on static clocks.
proc pulse_delay {held} {
    set centre_ns 5.05
    set text "lane: pulse response at the sampler input\n[bench::includes]\n[slice::supplies]\n"
    append text "vdp dp 0 pwl(0 0.5 4.975n 0.5 5.025n 1 5.075n 1 5.125n 0.5)\n"
    append text "vdn dn 0 pwl(0 0.5 4.975n 0.5 5.025n 0 5.075n 0 5.125n 0.5)\n"
    append text "xtx dp dn txp txn tx_nrz\nxch txp txn chp chn channel\n"
    append text "xpadp chp vcc 0 rx_pad\nxpadn chn vcc 0 rx_pad\n"
    append text "xbias iref vbn vbm vcm vshift idac bias_ready vcc vdd 0 bias\n"
    append text "xmdiode idac idac 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=255\n"
    append text "xterm chp chn vcm 0 rx_term\n"
    append text "xctle chp chn ctp ctn vbn vcc 0 ctle\n"
    append text "vckh ckh 0 dc \{vcc-0.9\}\nvckl ckl 0 dc \{vcc-1.2\}\n"
    foreach name {d0 d1 e0 e1} {
        append text "x$name ctp ctn ckh ckl ${name}p ${name}n vbm vcc 0 sampler\n"
    }
    append text "[run_options]\n[slice::precharge $held [dict get $held vcm]]\n"
    append text ".tran 1p 8n 0 2p uic\n.control\nrun\nlet ctd = v(ctp) - v(ctn)\n"
    # the centre of the main lobe at 90 % of the peak
    append text "meas tran peak max ctd from=5n to=7n\nlet level = 0.9 * peak\n"
    append text "meas tran early when ctd=\$&level rise=1 td=5n\n"
    append text "meas tran late when ctd=\$&level fall=1 td=5n\nlet tpeak = (early + late) / 2\n"
    append text "echo \"pulse_peak_v = \$&peak\"\necho \"pulse_peak_s = \$&tpeak\"\n.endc\n.end\n"
    set deck [file join $bench::dir pulse.sp]
    bench::write_file $deck $text
    set figures [bench::figures [slice_run $deck 8]]
    return [list [expr {[bench::figure $figures pulse_peak_s] * 1e9 - $centre_ns}] \
                [bench::figure $figures pulse_peak_v]]
}

# KLU is about twice as fast as the sparse solver here; no run of this bench has an operating
# point of its own to solve. Without the 10 Gohm shunts the clock converter's pull-down stalls the
# time step just after the supplies reach their values.
proc run_options {{shunt 1e10}} {
    return ".option method=trap klu rshunt=$shunt"
}

# Nets of one instance of a value dictionary, renamed to its path in the slice
proc renamed {values instance path} {
    set result [dict create]
    dict for {node value} $values {
        if {[string match $instance.* $node]} {
            dict set result $path[string range $node [string length $instance] end] $value
        }
    }
    return $result
}

# Whole-slice runs have stalled with the time step collapsing, at a time that moves with any
# change of the deck. A stalled run is made again once with other shunts, which moves such a
# stall. Runs have also collapsed exactly at their stop time (the pulse deck at 7, 7.05 and
# 7.5 ns, not at 8 ns), after every point up to it was solved and written; such a run is kept.
# The lane takes a 5 ps maximum step: at typ it took 18 % fewer points than 4 ps and gave the
# same errors and eye within 1 mV. The launch jitter grows with the step (1.17 to 1.40 ps rms).
set step_ps 5

proc stalled {log stop_ns} {
    foreach {match time} [regexp -all -inline {Timestep too small; time = ([-+0-9.eE]+)} $log] {
        if {abs($time / ($stop_ns * 1e-9) - 1.0) > 1e-5} {
            return $time
        }
    }
    return ""
}

# Returns the log, or fails; a stall returns an error with the code STALL for the caller
proc slice_run {deck stop_ns} {
    lassign [bench::try_ngspice $deck] problem log
    if {$problem eq ""} {
        return $log
    }
    if {![regexp {Timestep too small; time = ([-+0-9.eE]+)} $log]} {
        bench::fail $problem
    }
    set time [stalled $log $stop_ns]
    if {$time ne ""} {
        return -code error -errorcode STALL "[file tail $deck] stalled at $time s"
    }
    puts stderr "lane: [file tail $deck] collapsed at its stop time and is kept"
    return $log
}

# The lane deck: the metered slice, its start-up switches and the transmitter timed from the
# I clock at the sampler clock pins
proc lane_deck {band fine held delay_ps stop_ns vectors shunt} {
    global group_metered step_ps tx_start_ns
    set text "lane: whole slice\n$group_metered\n[slice::supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[slice::lane_loads]\n"
    append text "[slice::clocked_transmitter xslice.cki_p xslice.cki_n $delay_ps $tx_start_ns]\n"
    append text "[slice::transmitter {}]\n[slice::instance]\n"
    append text "[slice::kick xslice.xclk.ip]\n[run_options $shunt]\n"
    append text "[slice::precharge $held [dict get $held xslice.vcm]]\n"
    append text ".tran 2p ${stop_ns}n 0 ${step_ps}p uic\n"
    append text ".control\nrun\nwrite lane.raw $vectors\n.endc\n.end\n"
    set deck [file join $bench::dir lane.sp]
    bench::write_file $deck $text
    file delete [file join $bench::dir lane.raw]
    slice_run $deck $stop_ns
    return [file join $bench::dir lane.raw]
}

# 1. Bias block at its loaded operating point
set unloaded [bias_op bias_unloaded]
set loads [load_currents [loads_op loads_unloaded $unloaded 15 128]]
set bias [bias_op bias_loaded $loads]

# 2. Codes from the logic: band search and reference lock in Icarus around the model, whose
# block runs are made here at the same corner
set params [model::run 0]
set ::env(PYTHONPATH) $bench::root
if {[catch {exec python3 -m model.loop codes --params $params --build [file join $dir loop] \
                2>@ stderr} output]} {
    bench::fail "logic on the model: $output"
}
set codes [bench::figures $output]
set band [expr {int([bench::figure $codes band])}]
set fine [expr {int([bench::figure $codes fine])}]
set logic_lock_us [bench::figure $codes lock_us]
set eyes [bench::figures [model::python model.eye summary --params $params]]
set lock_offset_ui [bench::figure $eyes lock_offset_ui]

# 3. Start-up state: the bias block and, at the codes, the clocking parent and the front end at
# their operating points with every load
set operating [loads_op loads_codes $bias $band $fine]
set held [renamed $bias xbias xslice.xbias]
foreach port [concat $bias_ports idac] {
    dict set held xslice.$port [dict get $bias $port]
}
dict for {node value} [renamed $operating xclk xslice.xclk] {
    dict set held $node $value
}
set front [renamed $bias xbias xbias]
foreach port [concat $bias_ports idac] {
    dict set front $port [dict get $bias $port]
}
dict for {node value} [renamed $operating xctle xctle] {
    dict set front $node $value
}
lassign [pulse_delay $front] delay_ns pulse_peak_v

# 4. Retiming delay. The logic locks the ring to 32 reference periods, 5 GHz, so a bit
# launched from one I crossing reaches its lock point at the samplers arrival_ns after the
# crossing, less the delay. The delay, between 1 ps and one unit interval, puts the lock point on
# the crossing count unit intervals later; LANE_SHIFT_UI moves the transmitter later by that much.
set ui_ns 0.1
set arrival_ns [expr {$slice::launch_extra_ps / 1000.0 + $ui_ns / 2 + $delay_ns \
                      + $lock_offset_ui * $ui_ns}]
set late_ns [expr {$shift_ui * $ui_ns - $arrival_ns}]
set count [expr {int(ceil((0.001 - $late_ns) / $ui_ns))}]
set retiming_ps [expr {($late_ns + $count * $ui_ns) * 1000.0}]

# 5. The whole transistor lane. It runs until the deserialiser's latency, the skipped first word
# and the compared bits have passed, with a few bits of slack, so whole words from the first
# compared one to the stop span at least compared_bits wherever lane_clk's edges fall. A second
# whole word of margin there bought one more compared word for 3.2 ns of run.
set latency_bits [expr {int(ceil($latency_ns / $ui_ns))}]
set slack_bits 6
set bits [expr {$count + $latency_bits + $word_bits + $compared_bits + $slack_bits}]
set stop_ns [expr {$tx_start_ns + $bits * $ui_ns}]
set vectors "v(xslice.cki_p) v(xslice.cki_n) v(xslice.ctp) v(xslice.ctn) v(dp) v(dn) v(lane_clk)\
             v(vcc) v(vdd) i(vvcc) i(vvdd)"
foreach net [slice::lane_nets] {
    append vectors " v($net)"
}
dict for {group currents} $meters {
    append vectors " [join $currents]"
}
set raw ""
foreach shunt {1e10 1.1e10} {
    if {![catch {lane_deck $band $fine $held $retiming_ps $stop_ns $vectors $shunt} raw options]} {
        break
    }
    if {[dict get $options -errorcode] ne "STALL"} {
        error $raw [dict get $options -errorinfo]
    }
    puts stderr "lane: $raw"
    set raw ""
}
if {$raw eq ""} {
    bench::fail "lane run: lane.sp stalled with both shunt settings"
}

# 6. What was sent, and where each bit's lock point reaches the samplers
set sent [file join $dir sent.txt]
set locks [file join $dir locks.txt]
set lock_delay_ns [expr {$ui_ns / 2 + $delay_ns + $lock_offset_ui * $ui_ns}]
set launch [bench::measure transmitted --raw $raw --vector dp --minus dn --clock xslice.cki_p \
                --clock-minus xslice.cki_n --start ${tx_start_ns}e-9 \
                --delay [expr {$retiming_ps + $slice::launch_extra_ps}]e-12 \
                --lock-delay ${lock_delay_ns}e-9 --min-bits $compared_bits --sent $sent \
                --boundaries [file join $dir boundaries.txt] --locks $locks]
set ui_ns [expr {[bench::figure $launch ui_s] * 1e9}]
set data_lock_ns [expr {[bench::figure $launch lock_start_s] * 1e9}]
set compare_start [expr {$data_lock_ns + $latency_ns + $word_bits * $ui_ns}]e-9

# 7. Figures over the compared window
set compare [bench::measure compare --raw $raw --data "data{k}" --edges "edge{k}" \
                 --clock lane_clk --vdd [bench::env SIGNOFF_VDD] --clock-edge $lane_clock_edge \
                 --sent $sent --skip-before $compare_start --lock-start ${data_lock_ns}e-9 \
                 --ui ${ui_ns}e-9 --latency ${latency_ns}e-9 --search $word_bits \
                 --min-bits $compared_bits]
set window_start [expr {$data_lock_ns + $latency_ns - 32 * $ui_ns}]e-9
set window_stop [expr {$stop_ns - $ui_ns}]e-9
set eye [bench::measure eye --raw $raw --vector xslice.ctp --minus xslice.ctn \
             --clock xslice.cki_p --clock-minus xslice.cki_n --clock-edge both \
             --start $window_start --stop $window_stop --sent $sent --lock-start ${data_lock_ns}e-9 \
             --ui ${ui_ns}e-9 --search 4 --min-bits $compared_bits]
set energy [bench::measure energy --raw $raw --supply "vcc,i(vvcc)" --supply "vdd,i(vvdd)" \
                --start $window_start --stop $window_stop --ui ${ui_ns}e-9]
# energy of each block group: its VCC meters, and VDD whole for the CMOS side
set group_energy [dict create]
dict for {group currents} $meters {
    set supplies {}
    foreach current $currents {
        lappend supplies --supply "vcc,$current"
    }
    dict set group_energy $group [bench::figure [bench::measure energy --raw $raw {*}$supplies \
        --start $window_start --stop $window_stop --ui ${ui_ns}e-9] energy_pj]
}
dict set group_energy cmos [bench::figure [bench::measure energy --raw $raw --supply "vdd,i(vvdd)" \
    --start $window_start --stop $window_stop --ui ${ui_ns}e-9] energy_pj]
# the rest: pads and the difference between the meters' sum and the whole
set metered_sum 0.0
dict for {group part} $group_energy {
    set metered_sum [expr {$metered_sum + $part}]
}
dict set group_energy rest [format %.4f [expr {[bench::figure $energy energy_pj] - $metered_sum}]]
set offset [bench::measure offset --raw $raw --vector xslice.cki_p --minus xslice.cki_n \
                --edge both --locks $locks --ui ${ui_ns}e-9 --start $window_start \
                --stop $window_stop]

# the model's eye for the same bits at the same sampling offset
set model_eye [bench::figures [model::python model.eye sequence --params $params --sent $sent \
    --offset-ui=[bench::figure $offset offset_ui] --first [bench::figure $eye eye_offset] \
    --count [bench::figure $eye eye_bits]]]
set model_eye_mv [bench::figure $model_eye eye_mv]
set eye_mv [bench::figure $eye eye_height_mv]

bench::say errors [bench::figure $compare errors]
bench::say edge_errors [bench::figure $compare edge_errors]
bench::say bits [bench::figure $compare bits]
bench::say edge_bits [bench::figure $compare edge_bits]
bench::say latency_ns [bench::figure $compare latency_ns]
bench::say rate_gbd [format %.5f [expr {1.0 / $ui_ns}]]
bench::say eye_height_mv $eye_mv
bench::say model_eye_mv $model_eye_mv
bench::say eye_error_pct [format %.2f [expr {abs($model_eye_mv - $eye_mv) / abs($eye_mv) * 100.0}]]
bench::say energy_pj [bench::figure $energy energy_pj]
bench::say sampling_offset_ui [bench::figure $offset offset_ui]
bench::say sampling_drift_ui [bench::figure $offset drift_ui]
bench::say retiming_ps [format %.2f $retiming_ps]
bench::say retiming_count $count
bench::say launch_jitter_ps [bench::figure $launch launch_jitter_ps]
bench::say launch_offset_ps [bench::figure $launch launch_offset_ps]
bench::say band $band
bench::say fine $fine
bench::say logic_lock_us $logic_lock_us
dict for {group part} $group_energy {
    bench::say energy_${group}_pj $part
}
bench::say pulse_peak_mv [format %.1f [expr {$pulse_peak_v * 1e3}]]
