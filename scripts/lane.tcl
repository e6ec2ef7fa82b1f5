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
set target_ghz 5.000
set compared_bits 256
set word_bits 32
set release_ns $slice::release_ns
set instants_from_ns 4.5
set tx_start_ns 4.0
set map_stop_ns 4.4
set settle_span_ns 22.0
set settle_average_ns 2.0
set map_search_points 12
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

proc dc_supplies {} {
    return "vvcc vcc 0 dc \{vcc\}\nvvdd vdd 0 dc \{vdd\}\niiref vcc iref dc 100u"
}

proc require {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {
            bench::fail "$what: no value for $name"
        }
    }
}

# 1. Bias block at its loaded operating point
#
# The tails draw base current from vbn and the CTLE input pair from vcm, so the bias block is
# solved with its loads as current sinks. This moves vcm by 36 mV at typ but vbn by only
# 0.07 mV; the larger shift of the running slice comes from the settle run below.
set bias_ports {vbn vbm vcm vshift}

proc bias_op {name {loads {}}} {
    set deck [file join $bench::dir $name.sp]
    set text "lane: bias operating point\n[bench::includes]\n[dc_supplies]\n"
    append text "xbias iref vbn vbm vcm vshift bias_ready vcc vdd 0 bias\n"
    dict for {port current} $loads {
        append text "iload$port $port 0 dc $current\n"
    }
    append text "OPTIONS\n.control\nop\nprint all\n.endc\n.end\n"
    set values [slice::op_values $deck $text]
    require $values $::bias_ports "bias operating point"
    return $values
}

# The clocking parent and its clock loads, with the bias nets as sources
proc clock_circuit {bias} {
    set text ""
    foreach port {vbn vbm} {
        append text "v$port $port 0 dc [dict get $bias $port]\n"
    }
    append text "xclk cki_p cki_n ckq_p ckq_n band4 band3 band2 band1 band0 fine7 fine6 fine5\
                 fine4 fine3 fine2 fine1 fine0 vbn vbm vcc vdd 0 clocking\n"
    append text "vdp vdp 0 dc \{vcc-0.1\}\nvdn vdn 0 dc \{vcc-0.2\}\n"
    foreach {name ckp ckn} {d0 cki_p cki_n d1 cki_n cki_p e0 ckq_p ckq_n e1 ckq_n ckq_p} {
        append text "x$name vdp vdn $ckp $ckn ${name}p ${name}n vbm vcc 0 sampler\n"
    }
    append text "xr0 vdp vdn cki_n cki_p r0p r0n vbm vcc 0 cml_latch\n"
    append text "xr1 vdp vdn cki_p cki_n r1p r1n vbm vcc 0 cml_latch\n"
    append text "xdiv cki_p cki_n c2ip c2in c2qp c2qn vbm vcc 0 cml_div2\n"
    return $text
}

# Instances of the load deck and their paths in the slice
set load_paths {
    xclk xslice.xclk xd0 xslice.xd0 xd1 xslice.xd1 xe0 xslice.xe0 xe1 xslice.xe1
    xr0 xslice.xr0 xr1 xslice.xr1 xdiv xslice.xdes.xdiv1 xctle xslice.xctle
    xbuf2i xslice.xdes.xbuf2i xbuf2q xslice.xdes.xbuf2q xbuf4 xslice.xdes.xbuf4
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
    set text "lane: loads of the bias block\n[bench::includes]\n[dc_supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[clock_circuit $bias]\n"
    foreach port {vcm vshift} {
        append text "v$port $port 0 dc [dict get $bias $port]\n"
    }
    append text "xterm inp inn vcm 0 rx_term\nxctle inp inn ctp ctn vbn vcc 0 ctle\n"
    foreach buffer {xbuf2i xbuf2q xbuf4} {
        append text "$buffer vdp vdn ${buffer}p ${buffer}n vbn vcc 0 clk_buf\n"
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
    require $values {xclk.ip load_vbn load_vbm load_vcm load_vshift} "load operating point"
    return $values
}

proc load_currents {values} {
    set loads [dict create]
    foreach port $::bias_ports {
        dict set loads $port [dict get $values load_$port]
    }
    return $loads
}

# Thermal node of an npn13G2 instance: its t node, beside the s1 node of the same instance
proc thermal_nodes {values} {
    set nodes {}
    foreach node [dict keys $values *.t] {
        if {[dict exists $values [string range $node 0 end-2].s1]} {
            lappend nodes $node
        }
    }
    return $nodes
}

# 2. Band and fine code nearest the target, on the clocking parent with the real clock loads
#
# One ngspice run a point: each starts from its operating point, and a 5 fC pulse into one ring
# node starts the ring. The period is taken over five periods after 2.2 ns, which fits down to
# 2.8 GHz. The bias nets are sources at the given values, and the HBT thermal nodes, where
# given, are sources at the settled rises of the slice, so the map sees the slice's own state.
proc map_point {bias band fine} {
    global map_stop_ns
    set name map_${band}_$fine
    set text "lane: oscillator at band $band fine $fine\n[bench::includes]\n[dc_supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[clock_circuit $bias]\n"
    set count 0
    dict for {node rise} [dict filter $bias script {node rise} {
        expr {[string match *.t $node] && ![string match xbias.* $node]}
    }] {
        append text "vthermal[incr count] $node 0 dc $rise\n"
    }
    append text "ikick xclk.ip 0 pulse(0 100u 0.3n 10p 10p 50p 1)\nOPTIONS\n"
    append text ".tran 2p ${map_stop_ns}n 0 ${::step_ps}p\n.control\nrun\nlet ckd = v(cki_p) - v(cki_n)\n"
    append text "meas tran ta when ckd=0 rise=1 td=2.2n\nmeas tran tb when ckd=0 rise=6 td=2.2n\n"
    append text "let fghz = 5e-9 / (tb - ta)\necho \"map_ghz = \$&fghz\"\n.endc\n.end\n"
    lassign [slice::op_run [file join $bench::dir $name.sp] $text] problem log
    if {$problem ne ""} {
        puts stderr "lane: map point band $band fine $fine failed, $problem"
        return {}
    }
    set figures [bench::figures $log]
    if {![dict exists $figures map_ghz] || [dict get $figures map_ghz] <= 0} {
        puts stderr "lane: map point band $band fine $fine gave no frequency"
        return {}
    }
    return [dict get $figures map_ghz]
}

proc nearest {map target} {
    set best ""
    dict for {key ghz} $map {
        set error [expr {abs($ghz - $target)}]
        if {$best eq "" || $error < $best_error} {
            set best $key
            set best_error $error
        }
    }
    return $best
}

# A point whose run fails is taken once more at the next fine code; the search stops only when
# both fail.
proc map_frequency {bias band fine} {
    foreach code [list $fine [expr {$fine < 255 ? $fine + 1 : $fine - 1}]] {
        if {[dict exists $::map [list $band $code]]} {
            return [list $code [dict get $::map [list $band $code]]]
        }
        set ghz [map_point $bias $band $code]
        if {$ghz ne ""} {
            dict set ::map [list $band $code] $ghz
            return [list $code $ghz]
        }
    }
    bench::fail "oscillator map: no frequency at band $band near fine code $fine"
}

# Fine-code slope of the map on one band, in GHz a code, from the two measured codes nearest
# the given one
proc map_slope {band fine} {
    set points {}
    dict for {key ghz} $::map {
        if {[lindex $key 0] == $band} {
            lappend points [list [expr {abs([lindex $key 1] - $fine)}] [lindex $key 1] $ghz]
        }
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        bench::fail "oscillator map: fewer than two codes measured on band $band"
    }
    lassign [lindex $points 0] -> code_a ghz_a
    lassign [lindex $points 1] -> code_b ghz_b
    set slope [expr {($ghz_b - $ghz_a) / double($code_b - $code_a)}]
    if {$slope <= 0} {
        bench::fail "oscillator map: frequency does not rise with the fine code on band $band"
    }
    return $slope
}

# f falls with the band code, so the band is found by bisection at mid fine code. On that band
# the fine code follows the secant of the measured map, which lands within a code or two in
# three or four points.
proc choose_codes {bias} {
    global target_ghz map_search_points
    set ::map [dict create]
    set low 0
    set high 31
    while {$high - $low > 1} {
        set band [expr {($low + $high) / 2}]
        lassign [map_frequency $bias $band 128] code ghz
        if {$ghz > $target_ghz} {
            set low $band
        } else {
            set high $band
        }
    }
    set mid [dict create]
    foreach band [list $low $high] {
        lassign [map_frequency $bias $band 128] code ghz
        dict set mid [list $band $code] $ghz
    }
    lassign [nearest $mid $target_ghz] band fine

    set end [expr {[dict get $mid [nearest $mid $target_ghz]] < $target_ghz ? 255 : 0}]
    map_frequency $bias $band $end
    for {set point 0} {$point < $map_search_points} {incr point} {
        set ghz [dict get $::map [list $band $fine]]
        set next [expr {$fine + int(round(($target_ghz - $ghz) / [map_slope $band $fine]))}]
        set next [expr {max(0, min(255, $next))}]
        if {$next == $fine || [dict exists $::map [list $band $next]]} {
            break
        }
        lassign [map_frequency $bias $band $next] fine ghz
    }
    set on_band [dict filter $::map script {key ghz} {expr {[lindex $key 0] == $band}}]
    set best [nearest $on_band $target_ghz]

    set table ""
    dict for {key ghz} $::map {
        append table "$key $ghz\n"
    }
    bench::write_file [file join $bench::dir map.txt] $table
    return [list {*}$best [dict get $::map $best]]
}

# 3. Delay from a transmitter bit's centre to the peak of its pulse at the sampler input. One
# UI of 30 ps edges (20 to 80 %) from the idle level, into the slice's own front end (bias,
# termination, CTLE) loaded by four samplers on static clocks.
proc pulse_delay {held} {
    set centre_ns 5.05
    set text "lane: pulse response at the sampler input\n[bench::includes]\n[slice::supplies]\n"
    append text "vdp dp 0 pwl(0 0.5 4.975n 0.5 5.025n 1 5.075n 1 5.125n 0.5)\n"
    append text "vdn dn 0 pwl(0 0.5 4.975n 0.5 5.025n 0 5.075n 0 5.125n 0.5)\n"
    append text "xtx dp dn txp txn tx_nrz\nxch txp txn chp chn channel\n"
    append text "xpadp chp vcc 0 rx_pad\nxpadn chn vcc 0 rx_pad\n"
    append text "xbias iref vbn vbm vcm vshift bias_ready vcc vdd 0 bias\n"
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

# Whole-slice runs stall now and then with the time step collapsing after a NaN in the VBIC
# temperature limiting, at a time that moves with any change of the deck. Every 5 ps run at typ
# stalled once, so runs take a 4 ps maximum step. The maximum step also moves the ring: at typ the
# settled map ran 1,000 to 1,500 ppm slower with 8 ps than with 4 ps, and a 3 ps lane ran 500 to
# 800 ppm off its 4 ps calibration run. So the map, calibration and lane runs share one step. A
# stalled calibration or lane run is made again at that step with other shunts, and only when that
# stalls too are both repeated with 3 ps. Runs have also collapsed exactly at their stop time (the
# pulse deck at 7, 7.05 and 7.5 ns, not at 8 ns), after every point up to it was solved and
# written; such a run is kept.
set step_ps 4
set stall_step_ps 3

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

# Settle, calibration and lane runs share every line but the transmitter's PWL
proc slice_deck {name band fine pwl stop_ns vectors held {output ""} {includes ""} {step ""}
                 {shunt 1e10}} {
    if {$includes eq ""} {
        set includes [bench::includes]
    }
    if {$step eq ""} {
        set step $::step_ps
    }
    set text "lane: $name\n$includes\n[slice::supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[slice::lane_loads]\n"
    append text "[slice::transmitter $pwl]\n[slice::instance]\n"
    append text "[slice::kick xslice.xclk.ip]\n[run_options $shunt]\n"
    append text "[slice::precharge $held [dict get $held xslice.vcm]]\n"
    if {$output eq ""} {
        append text ".tran 2p ${stop_ns}n 0 ${step}p uic\n"
    } else {
        lassign $output interval start
        append text ".option interp\n.tran $interval ${stop_ns}n $start ${step}p uic\n"
    }
    append text ".control\nrun\nwrite $name.raw $vectors\n.endc\n.end\n"
    set deck [file join $bench::dir $name.sp]
    bench::write_file $deck $text
    file delete [file join $bench::dir $name.raw]
    slice_run $deck $stop_ns
    return [file join $bench::dir $name.raw]
}

# Timing view of the slice, for the settle run
#
# The CMOS deserialiser holds three quarters of the slice's devices but loads the analog part
# only through the gates of its input stages, and its supply is VDD alone. So the settle run,
# which only gives the bias nets' averages, uses a copy of the deserialiser parent in which each
# CMOS cell is cut down to the devices whose gates sit on its input from cml2cmos, at a third of
# the CPU time. The calibration run must hold the whole slice: the ring's period follows the
# time steps, and the CMOS edges set many of them, so at typ the ring in the cut-down slice ran
# 100 to 440 ppm faster than in the whole one once lane_clk was running.
set timing_inputs {cmos_demux4 d cmos_clkdiv ck}

# Devices of one cell whose gate is the given port, as a subcircuit of that port and the supplies
proc input_stage {cells cell port} {
    set lines {}
    set inside 0
    foreach line [meter::lines $cells] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            set inside 1
            set ports [lsearch -all -inline -not [split [string tolower $ports]] {}]
            foreach supply {vdd vss} {
                if {$supply ni $ports} {
                    bench::fail "timing view: $cell has no $supply port"
                }
            }
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^\s*x\S+\s+\S+\s+(\S+)\s} $line -> gate]
                  && [string tolower $gate] eq $port} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        bench::fail "timing view: no device of $cell has its gate on $port"
    }
    return ".subckt ${cell}_input $port vdd vss\n[join $lines \n]\n.ends ${cell}_input"
}

# Include lines of the timing view, with the cut-down deserialiser written to the run folder
proc timing_includes {} {
    set root $bench::root
    set cells [bench::read_file [bench::env SIGNOFF_NETLIST]]
    set ports [meter::ports [list $cells]]
    set stages {}
    set output {}
    foreach line [meter::lines [bench::read_file [file join $root top deser.spice]]] {
        set tokens [lsearch -all -inline -not [split $line] {}]
        set callee [string tolower [lindex $tokens end]]
        if {[regexp -nocase {^\s*x} $line] && [dict exists $::timing_inputs $callee]} {
            set port [dict get $::timing_inputs $callee]
            set names [dict get $ports $callee]
            set nets [lrange $tokens 1 end-1]
            if {[llength $names] != [llength $nets]} {
                bench::fail "timing view: [lindex $tokens 0] has [llength $nets] nets, $callee has [llength $names] ports"
            }
            set net [lindex $nets [lsearch -exact $names $port]]
            set vdd [lindex $nets [lsearch -exact $names vdd]]
            set vss [lindex $nets [lsearch -exact $names vss]]
            lappend output "[lindex $tokens 0] $net $vdd $vss ${callee}_input"
            if {$callee ni $stages} {
                lappend stages $callee
            }
            continue
        }
        lappend output $line
    }
    if {[llength $stages] != [dict size $::timing_inputs]} {
        bench::fail "timing view: the deserialiser parent holds only $stages"
    }
    foreach cell $stages {
        lappend output [input_stage $cells $cell [dict get $::timing_inputs $cell]]
    }
    set copy [file join $bench::dir timing_deser.spice]
    bench::write_file $copy "[join $output \n]\n"

    set lines [list ".include [bench::env SIGNOFF_HEADER]" ".include [bench::env SIGNOFF_NETLIST]"]
    foreach parent {top/ctle.spice top/clocking.spice} {
        lappend lines ".include [file join $root $parent]"
    }
    lappend lines ".include $copy" ".include [file join $root build netlist rx_slice.spice]"
    foreach part {channel pad tx} {
        lappend lines ".include [file join $root benches lib $part.spice]"
    }
    return [join $lines \n]
}

# PRBS7 on the transmitter at twice a given oscillator frequency, from tx_start_ns to stop_ns
proc traffic {ghz stop_ns} {
    global tx_start_ns
    set ui_ns [expr {0.5 / $ghz}]
    set bits [expr {int(ceil(($stop_ns - $tx_start_ns) / $ui_ns)) + 1}]
    return [slice::prbs_pwl $bits $ui_ns $tx_start_ns 0x7f]
}

# Calibration run: the lane's own start with PRBS7 at the map's rate, as long as the lane run.
# Its sampling instants, with the wander within a pattern averaged out, place the lane's bits.
# The slice's slow nodes are still settling here (the ring's period moves by up to 1,000 ppm
# over 40 ns at slow_cold), which the real bias block has done long before lock, so the
# transmitter follows that drift as the phase loop would. The data-dependent wander within a
# pattern stays in the lane run as sampling jitter.
proc calibration_run {band fine held ghz stop_ns step shunt} {
    return [slice_deck calibration $band $fine [traffic $ghz $stop_ns] $stop_ns \
                "v(xslice.cki_p) v(xslice.cki_n)" $held "" "" $step $shunt]
}

# A stalled run is first made again at the same step with the shunts 10 % higher, which moves
# the stall (it moves with any change of the deck) but not the ring, whose period follows the
# step. A run that stalls after every point that is measured in it has been solved is kept:
# ngspice still writes the points up to the stall, and check, a command given the raw file,
# says whether its figures can be taken. Returns the script's result, or the STALL error of its
# last try.
proc with_stall_retry {script {check ""}} {
    foreach shunt {1e10 1.1e10} {
        if {![catch {uplevel 1 [string map [list SHUNT $shunt] $script]} result options]} {
            return $result
        }
        if {[dict get $options -errorcode] ne "STALL"} {
            return -options $options $result
        }
        puts stderr "lane: $result"
        if {$check ne "" && [regexp {^(\S+)\.sp stalled at (\S+) s} $result -> name time]} {
            set raw [file join $bench::dir $name.raw]
            if {[file exists $raw] && [{*}$check $raw]} {
                puts stderr "lane: $name.raw holds every measured point and is kept"
                set ::stalled_ns($name) [expr {$time * 1e9}]
                return $raw
            }
        }
    }
    return -options $options $result
}

# Slow nodes of the slice after a settle run: every bias net and every HBT thermal node,
# averaged over the last nanoseconds. The bias block reaches its state in the running slice only
# tens of nanoseconds after the switches open (at typ vbn ends 10 mV under its operating point,
# and the ring runs 4 % slower), so every later run starts from this state.
proc settle_run {held band fine ghz} {
    global release_ns settle_span_ns settle_average_ns step_ps stall_step_ps
    set stop_ns [expr {$release_ns + $settle_span_ns}]
    set start_ns [expr {$stop_ns - $settle_average_ns}]
    set pwl [traffic $ghz $stop_ns]
    set output [list 20p [expr {$start_ns - 0.1}]n]
    if {[catch {slice_deck settle $band $fine $pwl $stop_ns "" $held $output $::timing} raw \
             options]} {
        if {[dict get $options -errorcode] ne "STALL"} {
            error $raw [dict get $options -errorinfo]
        }
        puts stderr "lane: $raw, run again with $stall_step_ps ps"
        set raw [slice_deck settle $band $fine $pwl $stop_ns "" $held $output $::timing \
                     $stall_step_ps]
    }
    set ::env(PYTHONPATH) $bench::root
    if {[catch {exec python3 -m teal.cli averages --raw $raw --start ${start_ns}e-9 \
                    --stop ${stop_ns}e-9 2>@ stderr} output]} {
        bench::fail "settle run averages: $output"
    }
    file delete $raw
    set values [slice::read_op $output]
    set slow [dict filter $values script {node value} {
        expr {[string match xslice.xbias.* $node] || $node in {xslice.vbn xslice.vbm xslice.vcm
            xslice.vshift}}
    }]
    foreach node [thermal_nodes $values] {
        dict set slow $node [dict get $values $node]
    }
    require $slow {xslice.vbn xslice.vbm xslice.vcm xslice.vshift} "settle run"
    return $slow
}

# Clocking-deck view of the slice's slow nodes: the bias ports, and the thermal nodes of the
# clocking parent and its clock loads under their names in the clocking deck
proc clock_view {slow} {
    set view [dict create]
    foreach port $::bias_ports {
        dict set view $port [dict get $slow xslice.$port]
    }
    foreach {instance path} $::load_paths {
        if {$instance in {xctle xbuf2i xbuf2q xbuf4} || [string match xcv* $instance]} {
            continue
        }
        dict for {node rise} [renamed $slow $path $instance] {
            if {[string match *.t $node]} {
                dict set view $node $rise
            }
        }
    }
    return $view
}

# Held nets of a slice run: the slow nodes, and every other net of the clocking parent at its
# operating point at the codes
proc held_nets {slow operating} {
    set held [renamed $operating xclk xslice.xclk]
    dict for {node value} $slow {
        dict set held $node $value
    }
    return $held
}

# Operating points. The bias block is solved alone, its loads at that bias give the currents it
# must deliver, and it is solved again with them as sinks. That state and a first map start the
# settle run, whose slow nodes every later run holds. The map is then taken again in that state,
# and the loads at the chosen codes give the clocking nets that the switches hold.
set timing [timing_includes]
set unloaded [bias_op bias_unloaded]
set loads [load_currents [loads_op loads_unloaded $unloaded 15 128]]
set bias [bias_op bias_loaded $loads]
lassign [choose_codes $bias] band fine map_ghz
set operating [loads_op loads_first $bias $band $fine]
set start [renamed $bias xbias xslice.xbias]
foreach port $bias_ports {
    dict set start xslice.$port [dict get $bias $port]
}
foreach {instance path} $load_paths {
    set nets [renamed $operating $instance $path]
    foreach node [thermal_nodes $nets] {
        dict set start $node [dict get $nets $node]
    }
}
set slow [settle_run [held_nets $start $operating] $band $fine $map_ghz]

set settled [clock_view $slow]
lassign [choose_codes $settled] band fine map_ghz

# Codes from the logic: band search and reference lock in Icarus around the model, with the
# oscillator map measured in the slice's settled state in place of the model's own
set params [model::run 0]
set map_file [file join $dir map.txt]
set ::env(PYTHONPATH) $bench::root
if {[catch {exec python3 -m model.loop codes --params $params --map $map_file \
                --build [file join $dir loop] 2>@ stderr} output]} {
    bench::fail "logic on the model: $output"
}
set codes [bench::figures $output]
set band [expr {int([bench::figure $codes band])}]
set fine [expr {int([bench::figure $codes fine])}]
lassign [map_frequency $settled $band $fine] fine map_ghz
set logic_lock_us [bench::figure $codes lock_us]
set operating [loads_op loads_settled $settled $band $fine]
set held [held_nets $slow $operating]

set front [dict create]
dict for {node value} $slow {
    if {[string match xslice.xbias.* $node] || [string match xslice.xctle.* $node]
        || $node in {xslice.vbn xslice.vbm xslice.vcm xslice.vshift}} {
        dict set front [string range $node 7 end] $value
    }
}
lassign [pulse_delay $front] delay_ns pulse_peak_v

# Calibration and lane runs at one step; a stall that the shunt change does not move repeats both
# with the smaller step.
# The first compared word is the first one read a word after the first bit's lock point plus the
# latency; the PRBS runs two words past the compared bits for the alignment search and the word
# boundary.
set map_ui_ns [expr {0.5 / $map_ghz}]
set latency_bits [expr {int(ceil($latency_ns / $map_ui_ns))}]
set bits [expr {$latency_bits + $compared_bits + 3 * $word_bits}]
set calibration_stop_ns [expr {$instants_from_ns + ($bits + 16) * $map_ui_ns + $delay_ns}]
set sent [file join $dir sent.txt]
set boundaries [file join $dir boundaries.txt]
set locks [file join $dir locks.txt]
set vectors "v(xslice.cki_p) v(xslice.cki_n) v(xslice.ctp) v(xslice.ctn) v(lane_clk)\
             v(vcc) v(vdd) i(vvcc) i(vvdd)"
foreach net [slice::lane_nets] {
    append vectors " v($net)"
}
dict for {group currents} $meters {
    append vectors " [join $currents]"
}
set vdd [bench::env SIGNOFF_VDD]

# Tracks and comparison of a run, and whether a stalled run still holds them
proc track_arguments {raw} {
    global instants_from_ns delay_ns tx_start_ns bits shift_ui boundaries locks
    return [list track --raw $raw --vector xslice.cki_p --minus xslice.cki_n \
                --start ${instants_from_ns}e-9 --delay ${delay_ns}e-9 --tx-start ${tx_start_ns}e-9 \
                --bits $bits --shift-ui $shift_ui --boundaries $boundaries --locks $locks]
}

proc compare_arguments {raw} {
    global vdd lane_clock_edge sent compare_start data_lock_ns ui_ns latency_ns word_bits \
        compared_bits
    return [list compare --raw $raw --data "data{k}" --edges "edge{k}" --clock lane_clk \
                --vdd $vdd --clock-edge $lane_clock_edge --sent $sent \
                --skip-before $compare_start --lock-start ${data_lock_ns}e-9 --ui ${ui_ns}e-9 \
                --latency ${latency_ns}e-9 --search $word_bits --min-bits $compared_bits]
}

proc holds {arguments raw} {
    set ::env(PYTHONPATH) $bench::root
    return [expr {![catch {exec python3 -m teal.cli {*}[$arguments $raw] 2>@ stderr}]}]
}

foreach step [list $step_ps $stall_step_ps] {
    array unset stalled_ns
    if {![catch {
        set calibration [with_stall_retry {calibration_run $band $fine $held $map_ghz \
                                               $calibration_stop_ns $step SHUNT} \
                             {holds track_arguments}]
        set plan [bench::measure {*}[track_arguments $calibration]]
        set ui_ns [expr {[bench::figure $plan ui_s] * 1e9}]
        set period_ns [expr {2 * $ui_ns}]
        set osc_ghz [expr {1.0 / $period_ns}]
        # where the pulse peaks arrive; one UI later for each UI the transmitter is shifted
        set data_lock_ns [expr {[bench::figure $plan lock_start_s] * 1e9}]
        set lock_ns [expr {$data_lock_ns - $shift_ui * $ui_ns}]
        set stop_ns [expr {[bench::figure $plan last_boundary_s] * 1e9}]
        set compare_start [expr {$lock_ns + $latency_ns + $word_bits * $ui_ns}]e-9
        set pwl [slice::prbs_boundaries $bits $boundaries 0x7f $sent]

        # 5. The whole transistor lane
        set raw [with_stall_retry {slice_deck lane $band $fine $pwl $stop_ns $vectors $held "" \
                                       $group_metered $step SHUNT} {holds compare_arguments}]
    } message options]} {
        break
    }
    if {[dict get $options -errorcode] ne "STALL" || $step == $stall_step_ps} {
        error $message [dict get $options -errorinfo]
    }
    puts stderr "lane: $message, calibration and lane again with $stall_step_ps ps"
}

# 6. Figures over the compared window, which ends at the stall of a kept run
set compare [bench::measure {*}[compare_arguments $raw]]
set end_ns $stop_ns
foreach name {calibration lane} {
    if {[info exists stalled_ns($name)]} {
        set end_ns [expr {min($end_ns, $stalled_ns($name))}]
        bench::say ${name}_stalled_ns [format %.3f $stalled_ns($name)]
    }
}
set window_start [expr {$lock_ns + $latency_ns - 32 * $ui_ns}]e-9
set window_stop [expr {$end_ns - $ui_ns}]e-9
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
# two PRBS7 patterns, 254 bits, are 127 periods
set pattern_periods 127
set lane_period [bench::measure period --raw $raw --vector xslice.cki_p --minus xslice.cki_n \
                     --periods $pattern_periods --start $window_start --stop $window_stop]
set calibration_period [bench::measure period --raw $calibration --vector xslice.cki_p \
                            --minus xslice.cki_n --periods $pattern_periods --start $window_start \
                            --stop $window_stop]
set offset [bench::measure offset --raw $raw --vector xslice.cki_p --minus xslice.cki_n \
                --edge both --locks $locks --ui ${ui_ns}e-9 --start $window_start \
                --stop $window_stop]

# the model's eye for the same bits at the same sampling offset
set model_eye [bench::figures [model::python model.eye sequence --params $params --sent $sent \
    --offset-ui [bench::figure $offset offset_ui] --first [bench::figure $eye eye_offset] \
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
bench::say band $band
bench::say fine $fine
bench::say map_ghz [format %.5f $map_ghz]
bench::say oscillator_ghz [format %.5f $osc_ghz]
bench::say map_error_ppm [format %.0f [expr {($osc_ghz / $map_ghz - 1.0) * 1e6}]]
bench::say period_shift_ppm [format %.0f [expr {([bench::figure $lane_period period_s] \
    / [bench::figure $calibration_period period_s] - 1.0) * 1e6}]]
bench::say logic_lock_us $logic_lock_us
dict for {group part} $group_energy {
    bench::say energy_${group}_pj $part
}
bench::say pulse_peak_mv [format %.1f [expr {$pulse_peak_v * 1e3}]]
