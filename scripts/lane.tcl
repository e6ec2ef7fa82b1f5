#!/usr/bin/env tclsh
# Whole receive lane on transistors: oscillator codes, idle run, transmitter placement, PRBS7 run
source [file join [file dirname [info script]] benchlib.tcl]
source [file join [file dirname [info script]] slice.tcl]

set mode [lindex $argv 0]
if {$mode ni {lane}} {
    bench::fail "usage: lane.tcl lane"
}

# Run settings, all by count
set target_ghz 5.000
set compared_bits 256
set latency_bits 128
set search_bits 192
set tail_bits 32
set lane_clock_edge rising
set idle_periods 52
set settle_ns 6.0
set tx_start_ns 6.0
set shift_ui 0.0
if {[info exists ::env(LANE_SHIFT_UI)]} {
    set shift_ui $::env(LANE_SHIFT_UI)
}

set dir [bench::setup]

# ngspice finds no operating point of the whole slice, and the bias block takes microseconds
# to start from zero, far longer than a lane run. So the supplies ramp up from zero, and during
# the first 3 ns bench switches hold every net of the bias block, scaled with VCC, at its own
# operating point at this corner, and hold the transmitter's coupling capacitors at the
# receiver's common mode. The switches open at 3 ns and the slice runs on its own from there.
# Reset is held by the logic until the oscillator runs.
set release_ns 3.0

proc lane_supplies {} {
    global release_ns
    return "vvcc vcc 0 pwl(0 0 1n \{vcc\})
vvdd vdd 0 pwl(0 0 1n \{vdd\})
iiref vcc iref pwl(0 0 1n 100u)
brst rst 0 v = v(vdd) * (time < [expr {$release_ns + 1.5}]n ? 1 : 0)"
}

proc read_op {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$} [string trim $line] -> node value]} {
            dict set values $node $value
        }
    }
    return $values
}

proc bias_op {} {
    if {[info exists ::bias_op]} {
        return $::bias_op
    }
    set deck [file join $bench::dir bias_op.sp]
    set text "lane: bias operating point\n[bench::includes]\n[dc_supplies]\n"
    append text "xbias iref vbn vbm vcm vshift vcc vdd 0 bias\n"
    append text ".control\nop\nprint all\n.endc\n.end\n"
    bench::write_file $deck $text
    set ::bias_op [read_op [bench::ngspice $deck]]
    foreach port {vbn vbm vcm vshift} {
        if {![dict exists $::bias_op $port]} {
            bench::fail "bias operating point: no value for $port"
        }
    }
    return $::bias_op
}

proc dc_supplies {} {
    return "vvcc vcc 0 dc \{vcc\}\nvvdd vdd 0 dc \{vdd\}\niiref vcc iref dc 100u"
}

# The clocking parent with the real clock loads of the slice. Its operating point does not
# converge with the bias block in it, so here the bias nets are sources at the bias block's own
# operating-point voltages; the idle run then measures the oscillator on the real bias block.
proc clock_circuit {} {
    set text ""
    foreach port {vbn vbm} {
        append text "v$port $port 0 dc [dict get [bias_op] $port]\n"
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

# Operating point of the oscillator at its codes, for the start-up switches of the slice
proc clock_op {band fine} {
    set deck [file join $bench::dir clock_op.sp]
    set text "lane: oscillator operating point\n[bench::includes]\n[dc_supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[clock_circuit]\n"
    append text ".control\nop\nprint all\n.endc\n.end\n"
    bench::write_file $deck $text
    set values [read_op [bench::ngspice $deck]]
    if {![dict exists $values xclk.ip]} {
        bench::fail "oscillator operating point: no value for the ring"
    }
    return $values
}

# Start-up switches. Each net of a block's operating point (thermal nodes of the HBTs too) is
# held at its value scaled with VCC; held maps an operating point's instance name to its path here.
proc precharge {held {transmitter 1}} {
    global release_ns
    set vcc [bench::env SIGNOFF_VCC]
    set lines [list ".model swstart sw vt=0.5 vh=0.1 ron=10 roff=1e12" \
                   ".model swcouple sw vt=0.5 vh=0.1 ron=0.05 roff=1e12" \
                   "vstart start 0 pwl(0 1 ${release_ns}n 1 [expr {$release_ns + 0.1}]n 0)"]
    set count 0
    foreach {values instance path} $held {
        dict for {node value} $values {
            if {[string match $instance.* $node]} {
                set name $path[string range $node [string length $instance] end]
            } elseif {$instance eq "xbias" && $node in {vbn vbm vcm vshift}} {
                set name [string range $path 0 end-5]$node
            } else {
                continue
            }
            incr count
            lappend lines "bstart$count held$count 0 v = $value * v(vcc) / $vcc" \
                "sstart$count $name held$count start 0 swstart"
        }
    }
    if {$count < 5} {
        bench::fail "start-up switches: only $count nets to hold"
    }
    if {$transmitter} {
        set vcm [dict get [bias_op] vcm]
        lappend lines "bcouple couple 0 v = $vcm * v(vcc) / $vcc" \
            "scouplep txp couple start 0 swcouple" "scouplen txn couple start 0 swcouple" \
            "scapp xtx.capp 0 start 0 swcouple" "scapn xtx.capn 0 start 0 swcouple"
    }
    return [join $lines \n]
}

# A transient has no noise to start a symmetric ring, so a 5 fC kick stands in for it
proc kick {node} {
    global release_ns
    return "ikick $node 0 pulse(0 100u [expr {$release_ns + 0.5}]n 10p 10p 50p 1)"
}

# KLU is about twice as fast as the sparse solver here; no run of this bench has an operating
# point of its own to solve. Without the 10 Gohm shunts the clock converter's pull-down stalls the
# time step just after the supplies reach their values.
proc run_options {} {
    return ".option method=trap klu rshunt=1e10"
}

# 1. Band and fine code nearest the target, on the clocking parent with the real clock loads.
# One ngspice run a point: each starts from its operating point, and a 5 fC pulse into one ring
# node starts the ring. The band is found by bisection (f falls with band), then the fine code.
proc map_point {band fine} {
    set name map_${band}_$fine
    set text "lane: oscillator at band $band fine $fine\n[bench::includes]\n[dc_supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[clock_circuit]\n"
    append text "ikick xclk.ip 0 pulse(0 100u 0.3n 10p 10p 50p 1)\n"
    append text ".tran 2p 3.5n 0 5p\n.control\nrun\nlet ckd = v(cki_p) - v(cki_n)\n"
    append text "meas tran ta when ckd=0 rise=1 td=2.2n\nmeas tran tb when ckd=0 rise=6 td=2.2n\n"
    append text "let fghz = 5e-9 / (tb - ta)\necho \"map_ghz = \$&fghz\"\n.endc\n.end\n"
    set deck [file join $bench::dir $name.sp]
    bench::write_file $deck $text
    set ghz [bench::figure [bench::figures [bench::ngspice $deck]] map_ghz]
    if {$ghz <= 0} {
        bench::fail "oscillator map: no frequency at band $band fine $fine"
    }
    return $ghz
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

proc choose_codes {} {
    global target_ghz
    set map [dict create]
    set low 0
    set high 31
    for {set step 0} {$step < 5} {incr step} {
        set band [expr {($low + $high) / 2}]
        set ghz [map_point $band 128]
        dict set map [list $band 128] $ghz
        if {$ghz > $target_ghz} {
            set low $band
        } else {
            set high $band
        }
    }
    foreach band [list $low $high] {
        if {![dict exists $map [list $band 128]]} {
            dict set map [list $band 128] [map_point $band 128]
        }
    }
    set band [lindex [nearest $map $target_ghz] 0]

    # f rises with the fine code
    set low 0
    set high 255
    for {set step 0} {$step < 8} {incr step} {
        set fine [expr {($low + $high) / 2}]
        if {![dict exists $map [list $band $fine]]} {
            dict set map [list $band $fine] [map_point $band $fine]
        }
        if {[dict get $map [list $band $fine]] < $target_ghz} {
            set low $fine
        } else {
            set high $fine
        }
    }
    foreach fine [list $low $high] {
        if {![dict exists $map [list $band $fine]]} {
            dict set map [list $band $fine] [map_point $band $fine]
        }
    }
    set table ""
    dict for {key ghz} $map {
        append table "$key $ghz\n"
    }
    bench::write_file [file join $bench::dir map.txt] $table
    set best [nearest [dict filter $map script {key ghz} {expr {[lindex $key 0] == $band}}] $target_ghz]
    return [list {*}$best [dict get $map $best]]
}

# 2. Delay from a transmitter bit's centre to the peak of its pulse at the sampler input.
# The front end is the slice's own (bias, termination, CTLE) loaded by four samplers.
proc pulse_delay {} {
    set ui_ns 0.1
    set centre_ns 5.05
    set text "lane: pulse response at the sampler input\n[bench::includes]\n[lane_supplies]\n"
    append text "vdp dp 0 pwl(0 0.5 4.95n 0.5 4.975n 1 5.125n 1 5.15n 0.5)\n"
    append text "vdn dn 0 pwl(0 0.5 4.95n 0.5 4.975n 0 5.125n 0 5.15n 0.5)\n"
    append text "xtx dp dn txp txn tx_nrz\nxch txp txn chp chn channel\n"
    append text "xpadp chp vcc 0 rx_pad\nxpadn chn vcc 0 rx_pad\n"
    append text "xbias iref vbn vbm vcm vshift vcc vdd 0 bias\n"
    append text "xterm chp chn vcm 0 rx_term\n"
    append text "xctle chp chn ctp ctn vbn vcc 0 ctle\n"
    append text "vckh ckh 0 dc \{vcc-0.9\}\nvckl ckl 0 dc \{vcc-1.2\}\n"
    foreach name {d0 d1 e0 e1} {
        append text "x$name ctp ctn ckh ckl ${name}p ${name}n vbm vcc 0 sampler\n"
    }
    append text "[run_options]\n[precharge [list [bias_op] xbias xbias]]\n"
    append text ".tran 1p 7n 0 2p uic\n.control\nrun\nlet ctd = v(ctp) - v(ctn)\n"
    # the centre of the main lobe at 90 % of the peak
    append text "meas tran peak max ctd from=5n to=7n\nlet level = 0.9 * peak\n"
    append text "meas tran early when ctd=\$&level rise=1 td=5n\n"
    append text "meas tran late when ctd=\$&level fall=1 td=5n\nlet tpeak = (early + late) / 2\n"
    append text "echo \"pulse_peak_v = \$&peak\"\necho \"pulse_peak_s = \$&tpeak\"\n.endc\n.end\n"
    set deck [file join $bench::dir pulse.sp]
    bench::write_file $deck $text
    set figures [bench::figures [bench::ngspice $deck]]
    return [expr {[bench::figure $figures pulse_peak_s] * 1e9 - $centre_ns}]
}

# 3. Idle and lane runs share every line but the transmitter's PWL
proc slice_deck {name band fine pwl stop_ns vectors} {
    set text "lane: $name\n[bench::includes]\n[lane_supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[slice::lane_loads]\n"
    append text "[slice::transmitter $pwl]\n[slice::instance]\n"
    set held [list [bias_op] xbias xslice.xbias [clock_op $band $fine] xclk xslice.xclk]
    append text "[kick xslice.xclk.ip]\n[run_options]\n[precharge $held]\n"
    append text ".tran 2p ${stop_ns}n 0 5p uic\n"
    append text ".control\nrun\nwrite $name.raw $vectors\n.endc\n.end\n"
    set deck [file join $bench::dir $name.sp]
    bench::write_file $deck $text
    bench::ngspice $deck
    return [file join $bench::dir $name.raw]
}

set idle_pwl "vdp dp 0 dc 0.5\nvdn dn 0 dc 0.5"
set clock_vectors "v(xslice.cki_p) v(xslice.cki_n)"

lassign [choose_codes] band fine map_ghz
set delay_ns [pulse_delay]

# Idle run: period and I edges at the sampler clock pins, with at most two fine-code corrections
set idle_stop_ns [expr {$settle_ns + $idle_periods * 0.2 + 0.4}]
for {set attempt 0} {$attempt < 3} {incr attempt} {
    set raw [slice_deck idle $band $fine $idle_pwl $idle_stop_ns $clock_vectors]
    set idle [bench::measure period --raw $raw --vector xslice.cki_p --minus xslice.cki_n \
                  --periods $idle_periods --start ${settle_ns}e-9]
    set period_ns [expr {[bench::figure $idle period_s] * 1e9}]
    set osc_ghz [expr {1.0 / $period_ns}]
    set error [expr {$osc_ghz / $target_ghz - 1.0}]
    if {abs($error) < 0.0005} {
        break
    }
    # about 156 ppm a code
    set step [expr {int(round(-$error / 156e-6))}]
    if {$step == 0} {
        break
    }
    set fine [expr {max(0, min(255, $fine + $step))}]
}
set last_edge_ns [expr {[bench::figure $idle last_edge_s] * 1e9}]
set ui_ns [expr {$period_ns / 2.0}]

# Transmitter placed so each bit's pulse peak reaches the samplers at a data clock edge
set bits [expr {$compared_bits + $search_bits + $tail_bits}]
set first [expr {int(ceil(($tx_start_ns + $delay_ns + 0.5 * $ui_ns - $last_edge_ns) / $ui_ns))}]
set lock_ns [expr {$last_edge_ns + $first * $ui_ns}]
set tx_ns [expr {$lock_ns - $delay_ns - (0.5 + $shift_ui) * $ui_ns}]
set sent [file join $dir sent.txt]
set pwl [slice::prbs_pwl $bits $ui_ns $tx_ns 0x7f $sent]
set stop_ns [expr {$tx_ns + $bits * $ui_ns}]
set skip_words [expr {int(floor(($lock_ns + $latency_bits * $ui_ns) / (32 * $ui_ns)))}]

# 4. The whole transistor lane
set vectors "$clock_vectors v(xslice.ctp) v(xslice.ctn) v(lane_clk) v(vcc) v(vdd) i(vvcc) i(vvdd)"
foreach net [slice::lane_nets] {
    append vectors " v($net)"
}
set raw [slice_deck lane $band $fine $pwl $stop_ns $vectors]

# 5. Figures over the compared window
set window_start [expr {$lock_ns + $latency_bits * $ui_ns}]e-9
set window_stop [expr {$stop_ns - $ui_ns}]e-9
set vdd [bench::env SIGNOFF_VDD]
set compare [bench::measure compare --raw $raw --data "data{k}" --edges "edge{k}" --clock lane_clk \
                 --vdd $vdd --clock-edge $lane_clock_edge --sent $sent \
                 --skip-words $skip_words --max-offset $search_bits --min-bits $compared_bits]
set eye [bench::measure eye --raw $raw --vector xslice.ctp --minus xslice.ctn \
             --clock xslice.cki_p --clock-minus xslice.cki_n --clock-edge both \
             --start $window_start --stop $window_stop --sent $sent --max-offset $search_bits \
             --min-bits 100]
set energy [bench::measure energy --raw $raw --supply "vcc,i(vvcc)" --supply "vdd,i(vvdd)" \
                --start $window_start --stop $window_stop --ui ${ui_ns}e-9]
set offset [bench::measure offset --raw $raw --vector xslice.cki_p --minus xslice.cki_n \
                --edge both --lock-start ${lock_ns}e-9 --ui ${ui_ns}e-9 --start ${lock_ns}e-9 \
                --stop $window_stop]

bench::say errors [bench::figure $compare errors]
bench::say edge_errors [bench::figure $compare edge_errors]
bench::say bits [bench::figure $compare bits]
bench::say edge_bits [bench::figure $compare edge_bits]
bench::say rate_gbd [format %.5f [expr {1.0 / $ui_ns}]]
bench::say eye_height_mv [bench::figure $eye eye_height_mv]
bench::say energy_pj [bench::figure $energy energy_pj]
bench::say sampling_offset_ui [bench::figure $offset offset_ui]
bench::say sampling_drift_ui [bench::figure $offset drift_ui]
bench::say band $band
bench::say fine $fine
bench::say oscillator_ghz [format %.5f $osc_ghz]
bench::say period_spread_ppm [bench::figure $idle spread_ppm]
