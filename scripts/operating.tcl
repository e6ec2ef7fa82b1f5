# Held nets of a biased slice, for a start as the lane makes it

namespace eval operating {
    variable bias_ports {vbn vbm vcm vshift idac}
}

# Every net of the bias block at its operating point, under its name in the slice
proc operating::held_bias {} {
    variable bias_ports
    set deck [file join $bench::dir bias.sp]
    set text "stress: bias operating point\n[bench::includes]\n"
    append text "vvcc vcc 0 dc \{vcc\}\nvvdd vdd 0 dc \{vdd\}\niiref vcc iref dc 100u\n"
    append text "xbias iref vbn vbm vcm vshift idac ready vcc vdd 0 bias\n"
    append text "xmdiode idac idac 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=255\n"
    append text "OPTIONS\n.control\nop\nprint all\n.endc\n.end\n"
    set values [slice::op_values $deck $text]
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

# Every net of the oscillator's DAC at its operating point, with its reference diode at the
# bias block's idac level, the filter bypass open and the core's itune node as a source. A DAC
# left free while its reference and the codes ramp in 1 ns pumps its source nodes to several
# volts through the channel charge of its long cells, and its filtered gate line would take
# microseconds to charge, so the switches hold it too. The whole clocking parent is not solved,
# because its operating point returns NaN at 105 C and 2.625 V with every solver setting the
# lane uses.
proc operating::held_dac {held band fine} {
    set deck [file join $bench::dir dac.sp]
    set text "stress: DAC operating point\n[bench::includes]\n"
    append text "vvcc vcc 0 dc \{vcc\}\nvvdd vdd 0 dc \{vdd\}\n[slice::code_sources $band $fine vdd]\n"
    append text "vvidac idac 0 dc [dict get $held xslice.idac]\nvbypass bypass 0 dc 0\n"
    append text "vitune itune 0 dc \{vcc-1.6\}\n"
    append text "xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 itune idac bypass vcc vdd 0 vco_dac\n"
    append text "OPTIONS\n.control\nop\nprint all\n.endc\n.end\n"
    set values [slice::op_values $deck $text]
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
