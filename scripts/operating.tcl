# Start of a biased slice as the lane starts it (procedures taken from lane.tcl)

namespace eval operating {
    variable bias_ports {vbn vbm vcm vshift}
    variable release_ns 3.0
    variable settings {".option rshunt=1e10" ".option gmin=1e-11" ".option gmin=1e-10 rshunt=1e10"}
}

proc operating::read_op {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$} [string trim $line] -> node value]} {
            dict set values $node $value
        }
    }
    return $values
}

# Each solver setting is tried in turn; OPTIONS in the deck text stands for the setting
proc operating::op_values {deck text} {
    variable settings
    foreach setting $settings {
        bench::write_file $deck [string map [list OPTIONS $setting] $text]
        lassign [bench::try_ngspice $deck] problem log
        if {$problem eq ""} {
            return [operating::read_op $log]
        }
        puts stderr "stress: $problem"
    }
    bench::fail "no solver setting gave an operating point for [file tail $deck]"
}

# Every net of the bias block at its operating point, under its name in the slice
proc operating::held_bias {} {
    variable bias_ports
    set deck [file join $bench::dir bias.sp]
    set text "stress: bias operating point\n[bench::includes]\n"
    append text "vvcc vcc 0 dc \{vcc\}\nvvdd vdd 0 dc \{vdd\}\niiref vcc iref dc 100u\n"
    append text "xbias iref vbn vbm vcm vshift ready vcc vdd 0 bias\n"
    append text "OPTIONS\n.control\nop\nprint all\n.endc\n.end\n"
    set values [operating::op_values $deck $text]
    set held [dict create]
    dict for {node value} $values {
        if {[string match xbias.* $node] && ![string match *#branch $node]} {
            dict set held xslice.$node $value
        }
    }
    foreach port $bias_ports {
        if {![dict exists $values $port]} {
            bench::fail "bias operating point: no value for $port"
        }
        dict set held xslice.$port [dict get $values $port]
    }
    return $held
}

# Every net of the oscillator's DAC at its operating point, with vbm from held and the core's
# itune node as a source. A DAC left free while vbm and the codes ramp in 1 ns pumps its source
# nodes to several volts through the channel charge of its long cells, so the switches hold it
# too. The whole clocking parent is not solved, because its operating point returns NaN at
# 105 C and 2.625 V with every solver setting the lane uses.
proc operating::held_dac {held band fine} {
    set deck [file join $bench::dir dac.sp]
    set text "stress: DAC operating point\n[bench::includes]\n"
    append text "vvcc vcc 0 dc \{vcc\}\nvvdd vdd 0 dc \{vdd\}\n[slice::code_sources $band $fine vdd]\n"
    append text "vvbm vbm 0 dc [dict get $held xslice.vbm]\nvitune itune 0 dc \{vcc-1.6\}\n"
    append text "xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 itune vbm vcc vdd 0 vco_dac\n"
    append text "OPTIONS\n.control\nop\nprint all\n.endc\n.end\n"
    set values [operating::op_values $deck $text]
    set count 0
    dict for {node value} $values {
        if {[string match xdac.* $node] && ![string match *#branch $node]} {
            dict set held xslice.xclk.$node $value
            incr count
        }
    }
    if {$count < 8} {
        bench::fail "DAC operating point: only $count nets"
    }
    return $held
}

# Supplies ramp in 1 ns, and reset falls 1.5 ns after the switches open
proc operating::supplies {} {
    variable release_ns
    return "vvcc vcc 0 pwl(0 0 1n \{vcc\})
vvdd vdd 0 pwl(0 0 1n \{vdd\})
iiref vcc iref pwl(0 0 1n 100u)
vrst rst 0 pwl(0 0 1n \{vdd\} [expr {$release_ns + 1.5}]n \{vdd\} [expr {$release_ns + 1.55}]n 0)"
}

# Start-up switches: each held net follows its value scaled with VCC until release_ns, and
# the transmitter's coupling capacitors sit at the receiver's common mode
proc operating::precharge {held vcm} {
    variable release_ns
    set vcc [bench::env SIGNOFF_VCC]
    set lines [list ".model swstart sw vt=0.5 vh=0.1 ron=10 roff=1e12" \
                   ".model swcouple sw vt=0.5 vh=0.1 ron=0.05 roff=1e12" \
                   "vstart start 0 pwl(0 1 ${release_ns}n 1 [expr {$release_ns + 0.1}]n 0)"]
    set count 0
    dict for {name value} $held {
        incr count
        lappend lines "bstart$count held$count 0 v = $value * v(vcc) / $vcc" \
            "sstart$count $name held$count start 0 swstart"
    }
    if {$count < 5} {
        bench::fail "start-up switches: only $count nets to hold"
    }
    lappend lines "bcouple couple 0 v = $vcm * v(vcc) / $vcc" \
        "scouplep txp couple start 0 swcouple" "scouplen txn couple start 0 swcouple" \
        "scapp xtx.capp 0 start 0 swcouple" "scapn xtx.capn 0 start 0 swcouple"
    return [join $lines \n]
}

# A transient has no noise to start a symmetric ring, so a 5 fC kick stands in for it
proc operating::kick {node} {
    variable release_ns
    return "ikick $node 0 pulse(0 100u [expr {$release_ns + 0.5}]n 10p 10p 50p 1)"
}
