# Deck pieces around rx_slice, shared by the lane and stress benches

namespace eval slice {}

# Static codes from the logic, at the level of a supply node (a net name or {vdd})
proc slice::code_sources {band fine supply} {
    set lines {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set on [expr {($band >> $bit) & 1}]
        lappend lines "bband$bit band$bit 0 v = [expr {$on ? "v($supply)" : 0}]"
    }
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set on [expr {($fine >> $bit) & 1}]
        lappend lines "bfine$bit fine$bit 0 v = [expr {$on ? "v($supply)" : 0}]"
    }
    return [join $lines \n]
}

# The logic's inputs on every lane and on lane_clk (estimate of a flop's pin and its wire)
proc slice::lane_loads {} {
    set lines {}
    for {set k 0} {$k < 32} {incr k} {
        lappend lines "cdata$k data$k 0 5f" "cedge$k edge$k 0 5f"
    }
    lappend lines "clane lane_clk 0 10f"
    lappend lines "cready bias_ready 0 5f"
    return [join $lines \n]
}

proc slice::lane_nets {} {
    set nets {}
    for {set k 0} {$k < 32} {incr k} { lappend nets data$k }
    for {set k 0} {$k < 32} {incr k} { lappend nets edge$k }
    return $nets
}

proc slice::instance {} {
    return "xslice chp chn iref band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3\
            fine2 fine1 fine0 rst lane_clk bias_ready [slice::lane_nets] vcc vdd 0 rx_slice"
}

# Bench transmitter, channel and pads in front of the slice
proc slice::transmitter {pwl} {
    return "$pwl
xtx dp dn txp txn tx_nrz
xch txp txn chp chn channel
xpadp chp vcc 0 rx_pad
xpadn chn vcc 0 rx_pad"
}

# Seeded PRBS7 as PWL sources on dp and dn, and the bits as 0 and 1 in sent if it is given
proc slice::prbs_pwl {bits ui_ns start_ns {seed 0x5b} {sent ""}} {
    set ::env(PYTHONPATH) $bench::root
    set options [list --bits $bits --ui-ns $ui_ns --start-ns $start_ns --seed $seed]
    if {$sent ne ""} {
        lappend options --sent $sent
    }
    if {[catch {exec python3 -m teal.prbs {*}$options 2>@ stderr} pwl]} {
        bench::fail "PRBS7 PWL: $pwl"
    }
    return $pwl
}
