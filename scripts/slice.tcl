# Deck pieces around rx_slice, shared by the lane and stress benches

namespace eval slice {
    variable release_ns 2.0
    variable op_settings {".option rshunt=1e10" ".option gmin=1e-11" ".option gmin=1e-10 rshunt=1e10"}
}

# Supplies at their DC values, for operating points
proc slice::dc_supplies {} {
    return "vvcc vcc 0 dc \{vcc\}\nvvdd vdd 0 dc \{vdd\}\niiref vcc iref dc 100u"
}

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
            fine2 fine1 fine0 rst dac_bypass lane_clk bias_ready [slice::lane_nets] vcc vdd 0 rx_slice"
}

# Bench transmitter, channel and pads in front of the slice
proc slice::transmitter {pwl} {
    return "$pwl
xtx dp dn txp txn tx_nrz
xch txp txn chp chn channel
xpadp chp vcc 0 rx_pad
xpadn chn vcc 0 rx_pad"
}

# Bench transmitter timed from the I clock at the sampler clock pins. Every crossing of the I
# clock launches one bit of a PRBS7 register (x^7 + x^6 + 1, seed 0x7f, oldest bit sent first),
# after a fixed retiming delay, so the transmitter follows the ring in the same run however the
# simulated ring's frequency moves. The source idles at 0 V differential until the first crossing
# after start_ns. The XSPICE parts add 4 ps to the delay, and the DAC's 50 ps ramp (30 ps from
# 20 to 80 %) puts the middle of each edge 25 ps later, so a bit's edge is centred
# delay_ps + 29 ps after its crossing. The crossing is found at the first time point past it,
# which adds up to one time step of launch jitter; the lane measures it.
namespace eval slice {
    variable launch_extra_ps 29.0
}

proc slice::clocked_transmitter {clock_p clock_n delay_ps start_ns} {
    if {!($delay_ps >= 1.0)} {
        bench::fail "transmitter: retiming delay $delay_ps ps is below 1 ps"
    }
    set lines [list \
        "vtxgo txgo 0 pwl(0 0 ${start_ns}n 0 [expr {$start_ns + 0.01}]n 1)" \
        "atxclock \[%vd($clock_p $clock_n)\] \[txi\] txsense" \
        "atxgo \[txgo\] \[txgod\] txsense" \
        ".model txsense adc_bridge(in_low=0.5m in_high=0.5m rise_delay=1p fall_delay=1p)" \
        "atxhalf txi txid txhalf" \
        ".model txhalf d_buffer(rise_delay=50p fall_delay=50p)" \
        "atxdouble \[txi txid\] txck txxor" \
        "atxfeed \[txr6 txr5\] txfb txxor" \
        ".model txxor d_xor(rise_delay=1p fall_delay=1p)"]
    set previous txfb
    for {set stage 0} {$stage < 7} {incr stage} {
        lappend lines "atxr$stage $previous txck txnul txnul txr$stage txr${stage}b txone"
        set previous txr$stage
    }
    lappend lines "atxen txgod txck txnul txnul txen txenb txzero" \
        ".model txone d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)" \
        ".model txzero d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)" \
        "atxretime txr6 txbit txretime" "atxreen txen txon txretime" \
        ".model txretime d_buffer(rise_delay=${delay_ps}p fall_delay=${delay_ps}p)" \
        "atxdac \[txbit txon\] \[txbita txona\] txdac" \
        ".model txdac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)" \
        "btxp dp 0 v = 0.5 + (v(txbita) - 0.5) * v(txona)" \
        "btxn dn 0 v = 0.5 - (v(txbita) - 0.5) * v(txona)"
    return [join $lines \n]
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

proc slice::read_op {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$} [string trim $line] -> node value]} {
            dict set values $node $value
        }
    }
    return $values
}

# Operating points of the clocking parent return NaN at some codes after the VBIC temperature
# limiting received a NaN (band 15 fine 128 and band 14 fine 255 at typ). Which of a few solver
# settings converges changes from code to code, so a deck with an operating point is run with
# each in turn until one gives a good run. OPTIONS in the deck text stands for the setting.
proc slice::op_run {deck text} {
    variable op_settings
    foreach setting $op_settings {
        bench::write_file $deck [string map [list OPTIONS $setting] $text]
        lassign [bench::try_ngspice $deck] problem log
        if {$problem eq ""} {
            return [list "" $log]
        }
        puts stderr $problem
    }
    return [list "no solver setting gave an operating point for [file tail $deck]" $log]
}

proc slice::op_values {deck text} {
    lassign [slice::op_run $deck $text] problem log
    if {$problem ne ""} {
        bench::fail $problem
    }
    return [slice::read_op $log]
}

# ngspice finds no operating point of the whole slice, and the bias block takes microseconds
# to start from zero, far longer than a lane run. So the supplies ramp up from zero, and during
# the first 2 ns bench switches hold the bias block, the clocking parent and the HBT thermal
# nodes at their settled values at this corner, scaled with VCC, and hold the transmitter's
# coupling capacitors at the receiver's common mode. The switches open at 2 ns and the slice
# runs on its own from there. Reset is held by the logic until the oscillator runs and falls
# with a 50 ps edge; a step there stalled the time step in the demux behind it. These runs stand
# for the slice after the sequencer's settle state, so the DAC filter's bypass stays open and
# the switches hold its gate line instead.
proc slice::supplies {} {
    variable release_ns
    return "vvcc vcc 0 pwl(0 0 1n \{vcc\})
vvdd vdd 0 pwl(0 0 1n \{vdd\})
iiref vcc iref pwl(0 0 1n 100u)
vrst rst 0 pwl(0 0 1n \{vdd\} [expr {$release_ns + 1.5}]n \{vdd\} [expr {$release_ns + 1.55}]n 0)
vbypass dac_bypass 0 dc 0"
}

# Start-up switches. held maps nets of the deck to their values; each is held at its value
# scaled with VCC as it ramps. vcm is the receiver's common mode for the coupling capacitors.
proc slice::precharge {held vcm {transmitter 1}} {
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
    if {$transmitter} {
        lappend lines "bcouple couple 0 v = $vcm * v(vcc) / $vcc" \
            "scouplep txp couple start 0 swcouple" "scouplen txn couple start 0 swcouple" \
            "scapp xtx.capp 0 start 0 swcouple" "scapn xtx.capn 0 start 0 swcouple"
    }
    return [join $lines \n]
}

# A transient has no noise to start a symmetric ring, so a 5 fC kick stands in for it
proc slice::kick {node} {
    variable release_ns
    return "ikick $node 0 pulse(0 100u [expr {$release_ns + 0.5}]n 10p 10p 50p 1)"
}
