#!/usr/bin/env tclsh
# Ring phase drift through 72 identical digits, with the real bias block and the data path's bias loads
source [file join [file dirname [info script]] benchlib.tcl]
source [file join [file dirname [info script]] slice.tcl]

# Run settings, all by count
set target_ghz 5.000
set ui_ns 0.1
set run_bits 72
set fit_bits 127
set settle_bits 100
set after_bits 8
set seed 0x7f
set step_ps 1
set search_step_ps 4
set search_stop_ns 4.4
set kick_ns 1.5
set release_ns 3.0
set tx_start_ns 3.5
set bias_release_ns 6.0

set dir [bench::setup]
set includes [bench::includes]

# CPU seconds of every child process that has ended, from /proc
proc child_cpu {} {
    set fields [split [string trim [bench::read_file /proc/self/stat]]]
    set ticks [expr {[lindex $fields 15] + [lindex $fields 16]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# Data path and its bias loads
#
# The four samplers sit on the CTLE output and the edge latches on the edge samplers, as in
# rx_slice. The deserialiser's first clock buffers and its second divider with xbuf4 load the
# first divider and the bias lines as in top/deser.spice.
proc front_end {} {
    return "xtx dp dn txp txn tx_nrz
xch txp txn chp chn channel
xpadp chp vcc 0 rx_pad
xpadn chn vcc 0 rx_pad
xterm chp chn vcm 0 rx_term
xctle chp chn ctp ctn vbn vcc 0 ctle"
}

proc clock_loads {} {
    set text ""
    foreach {name ckp ckn} {d0 cki_p cki_n d1 cki_n cki_p e0 ckq_p ckq_n e1 ckq_n ckq_p} {
        append text "x$name ctp ctn $ckp $ckn ${name}p ${name}n vbm vcc 0 sampler\n"
    }
    append text "xr0 e0p e0n cki_n cki_p r0p r0n vbm vcc 0 cml_latch\n"
    append text "xr1 e1p e1n cki_p cki_n r1p r1n vbm vcc 0 cml_latch\n"
    append text "xdiv1 cki_p cki_n c2ip c2in c2qp c2qn vbm vcc 0 cml_div2\n"
    append text "xbuf2i c2ip c2in k2ip k2in vbn vcc 0 clk_buf_slow\n"
    append text "xbuf2q c2qp c2qn k2qp k2qn vbn vcc 0 clk_buf_slow\n"
    append text "xdiv2 k2ip k2in c4ip c4in c4qp c4qn vbm vcc 0 cml_div2\n"
    append text "xbuf4 c4ip c4in k4p k4n vbn vcc 0 clk_buf_slow\n"
    return $text
}

# The DAC filter's bypass is open, as after the settle state
proc clocking {} {
    return "xclk cki_p cki_n ckq_p ckq_n band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4\
            fine3 fine2 fine1 fine0 vbn idac dac_bypass vcc vdd 0 clocking\nvbypass dac_bypass 0 dc 0"
}

# 1. Bias block at its operating point with the front end as its load
#
# ngspice finds no operating point of the whole deck (gmin and source stepping fail, and the
# transient operating point leaves vcm near 1.5 V on the coupling capacitors), nor of the bias
# block with the samplers on static clocks. The bias block with the termination and CTLE solves.
# The clocking parent and its clock loads draw base current from vbn and nothing from vbm, so
# they are added as a sink on vbn, taken from their own operating point. Without it vbn fell
# 2 mV when the start-up switches opened. The idac output feeds a copy of the DAC's reference
# diode.
proc bias_op {{vbn_load 0}} {
    set deck [file join $bench::dir bias.sp]
    set text "cid: bias with the front end\n$::includes\n[slice::dc_supplies]\n"
    append text "xbias iref vbn vbm vcm vshift idac bias_ready vcc vdd 0 bias\n"
    append text "xmdiode idac idac 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=255\n"
    append text "vdp dp 0 dc 0.5\nvdn dn 0 dc 0.5\n[front_end]\niload vbn 0 dc $vbn_load\n"
    append text "OPTIONS\n.control\nop\nprint all\n.endc\n.end\n"
    set values [slice::op_values $deck $text]
    bench::require $values {vbn vbm vcm vshift idac} "bias operating point"
    set held [dict create]
    dict for {node value} $values {
        if {[string match xbias.* $node] || $node in {vbn vbm vcm vshift idac}} {
            dict set held $node $value
        }
    }
    return $held
}

# Clocking parent and its clock loads with the bias nets as sources and the data at its idle
# level, for the code search and the start-up state of the ring
proc clock_deck {bias band fine} {
    set text "[slice::dc_supplies]\n[slice::code_sources $band $fine vdd]\n[clocking]\n[clock_loads]"
    foreach port {vbn vbm idac} {
        append text "v$port $port 0 dc [dict get $bias $port]\n"
    }
    append text "vctp ctp 0 dc \{vcc-0.15\}\nvctn ctn 0 dc \{vcc-0.15\}\n"
    return $text
}

proc clock_op {bias band fine} {
    set deck [file join $bench::dir clocking.sp]
    set text "cid: clocking parent at band $band fine $fine\n$::includes\n"
    append text "[clock_deck $bias $band $fine]\nOPTIONS\n.control\nop\nprint all\n"
    append text "let vbn_load = -i(vvbn)\nprint vbn_load\n.endc\n.end\n"
    set values [slice::op_values $deck $text]
    bench::require $values {xclk.ip xclk.in vbn_load} "clocking operating point"
    return [list [dict filter $values key xclk.*] [dict get $values vbn_load]]
}

# 2. Band nearest the target at mid fine code
#
# One run a point from its operating point, with a 5 fC kick into one ring node, at a 4 ps step.
# A 4 ps step puts the ring about 450 ppm slower than 1 ps, well inside a band step.
proc search_point {bias band} {
    global search_step_ps search_stop_ns
    set name search_$band
    set text "cid: ring at band $band fine 128\n$::includes\n[clock_deck $bias $band 128]\n"
    append text "ikick xclk.ip 0 pulse(0 100u 0.3n 10p 10p 50p 1)\nOPTIONS\n"
    append text ".tran 2p ${search_stop_ns}n 0 ${search_step_ps}p\n.control\nrun\n"
    append text "let ckd = v(cki_p) - v(cki_n)\n"
    append text "meas tran ta when ckd=0 rise=1 td=2.2n\nmeas tran tb when ckd=0 rise=6 td=2.2n\n"
    append text "let fghz = 5e-9 / (tb - ta)\necho \"search_ghz = \$&fghz\"\n.endc\n.end\n"
    lassign [slice::op_run [file join $bench::dir $name.sp] $text] problem log
    if {$problem ne ""} {
        bench::fail "code search at band $band: $problem"
    }
    set figures [bench::figures $log]
    if {![dict exists $figures search_ghz] || [dict get $figures search_ghz] <= 0} {
        bench::fail "code search: no frequency at band $band"
    }
    return [dict get $figures search_ghz]
}

# f falls with the band code
proc choose_band {bias} {
    global target_ghz
    set low 0
    set high 31
    set found [dict create]
    while {$high - $low > 1} {
        set band [expr {($low + $high) / 2}]
        set ghz [search_point $bias $band]
        dict set found $band $ghz
        if {$ghz > $target_ghz} {
            set low $band
        } else {
            set high $band
        }
    }
    set best ""
    foreach band [list $low $high] {
        if {![dict exists $found $band]} {
            dict set found $band [search_point $bias $band]
        }
        set error [expr {abs([dict get $found $band] - $target_ghz)}]
        if {$best eq "" || $error < $best_error} {
            set best $band
            set best_error $error
        }
    }
    return [list $best [dict get $found $best]]
}

# 3. The run
#
# Supplies ramp from zero. Start-up switches hold the bias block and the DAC at the states solved
# above, scaled with VCC, and the coupling capacitors at vcm. The ring is kicked while vbm is
# still held: its start moves the drains of every tail on vbm, and their Cgd put vbm 2.4 mV high
# at typ, which then took over 40 ns to settle through the DAC's gate capacitance. For the same
# reason the DAC is let go before vbm, since its source nodes run away from their balanced
# operating point once the ring runs, and the DAC's Cgs then moved vbm 0.2 mV. So the coupling
# capacitors and the DAC are let go first, the traffic starts, and the bias nets follow with the
# ring and its loads running. The traffic is 100 bits of PRBS7 to settle, one pattern for the
# fit, then the run of identical digits and PRBS7 again.
proc start_switches {bias dac vcm} {
    global release_ns bias_release_ns
    set vcc [bench::env SIGNOFF_VCC]
    set lines [list ".model swstart sw vt=0.5 vh=0.1 ron=10 roff=1e12" \
                   ".model swcouple sw vt=0.5 vh=0.1 ron=0.05 roff=1e12"]
    foreach {control time} [list early $release_ns late $bias_release_ns] {
        lappend lines "v$control $control 0 pwl(0 1 ${time}n 1 [expr {$time + 0.1}]n 0)"
    }
    set count 0
    foreach {held control} [list $bias late $dac early] {
        dict for {name value} $held {
            incr count
            lappend lines "bstart$count held$count 0 v = $value * v(vcc) / $vcc" \
                "sstart$count $name held$count $control 0 swstart"
        }
    }
    lappend lines "bcouple couple 0 v = $vcm * v(vcc) / $vcc" \
        "scouplep txp couple early 0 swcouple" "scouplen txn couple early 0 swcouple" \
        "scapp xtx.capp 0 early 0 swcouple" "scapn xtx.capn 0 early 0 swcouple"
    return [join $lines \n]
}

proc run_deck {bias dac band fine pwl stop_ns} {
    global step_ps
    set text "cid: ring drift through identical digits\n$::includes\n"
    append text "vvcc vcc 0 pwl(0 0 1n \{vcc\})\nvvdd vdd 0 pwl(0 0 1n \{vdd\})\n"
    append text "iiref vcc iref pwl(0 0 1n 100u)\n"
    append text "[slice::code_sources $band $fine vdd]\n"
    append text "xbias iref vbn vbm vcm vshift idac bias_ready vcc vdd 0 bias\n"
    append text "[clocking]\n[clock_loads]$pwl\n[front_end]\n"
    append text "cready bias_ready 0 5f\nikick xclk.ip 0 pulse(0 100u ${::kick_ns}n 10p 10p 50p 1)\n"
    append text ".option method=trap klu rshunt=1e10\n"
    append text "[start_switches $bias $dac [dict get $bias vcm]]\n"
    append text ".tran 1p ${stop_ns}n 0 ${step_ps}p uic\n.control\nrun\n"
    append text "write run.raw v(cki_p) v(cki_n) v(ctp) v(ctn) v(vbn) v(vbm) v(vcm) v(vshift)\
                 v(idac) v(xclk.xdac.vgate)\n"
    append text ".endc\n.end\n"
    set deck [file join $bench::dir run.sp]
    bench::write_file $deck $text
    file delete [file join $bench::dir run.raw]
    set before [child_cpu]
    bench::ngspice $deck
    return [list [file join $bench::dir run.raw] [expr {[child_cpu] - $before}]]
}

set bias [bias_op]
lassign [choose_band $bias] band search_ghz
set fine 128
lassign [clock_op $bias $band $fine] clock_nets vbn_load
set bias [bias_op $vbn_load]
set dac [dict filter $clock_nets key xclk.xdac.*]
if {[dict size $dac] < 8} {
    bench::fail "clocking operating point: only [dict size $dac] DAC nets"
}

set bits [expr {$settle_bits + $fit_bits + $run_bits + $after_bits}]
set ::env(PYTHONPATH) $bench::root
if {[catch {exec python3 -m teal.prbs --bits $bits --ui-ns $ui_ns --start-ns $tx_start_ns \
                --seed $seed --run $run_bits --run-after [expr {$settle_bits + $fit_bits}] \
                --sent [file join $dir sent.txt] 2>@ stderr} pwl]} {
    bench::fail "PRBS7 PWL: $pwl"
}
# the channel and CTLE delay the last bits by about 0.5 ns
set stop_ns [expr {$tx_start_ns + $bits * $ui_ns + 0.8}]
lassign [run_deck $bias $dac $band $fine $pwl $stop_ns] raw run_cpu

# The moves of vbn and of the DAC's gate line within the run set the limits of their pushing
# rows on the vco bench
set result [bench::measure drift --raw $raw --vector cki_p --minus cki_n --data ctp --data-minus ctn \
                --ui ${ui_ns}e-9 --run-bits $run_bits --fit-bits $fit_bits \
                --line vbn=vbn --line dac_ref=xclk.xdac.vgate]

bench::say drift_ui [bench::figure $result drift_ui]
bench::say wander_ui [bench::figure $result wander_ui]
bench::say ring_ghz [format %.5f [bench::figure $result ring_ghz]]
bench::say run_ui [format %.2f [bench::figure $result run_ui]]
foreach line {vbn dac_ref} {
    bench::say ${line}_before_v [format %.6f [bench::figure $result ${line}_before_v]]
    bench::say ${line}_move_mv [format %.4g [bench::figure $result ${line}_move_mv]]
}
bench::say band $band
bench::say fine $fine
bench::say search_ghz [format %.4f $search_ghz]
bench::say vbn_load_ua [format %.2f [expr {$vbn_load * 1e6}]]
bench::say run_cpu_s [format %.1f $run_cpu]
bench::say bench_cpu_s [format %.1f [child_cpu]]
