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
set latency_bits 160
set idle_periods 60
set settle_ns 3.0
set tx_start_ns 4.0
set shift_ui 0.0
if {[info exists ::env(LANE_SHIFT_UI)]} {
    set shift_ui $::env(LANE_SHIFT_UI)
}

set dir [bench::setup]
set root $bench::root

# Reset is held by the logic until the oscillator runs
proc lane_supplies {} {
    return "vvcc vcc 0 dc \{vcc\}
vvdd vdd 0 dc \{vdd\}
iiref vcc iref dc 100u
brst rst 0 v = v(vdd) * (time < 2n ? 1 : 0)"
}

# 1. Band and fine code nearest the target on the clocking parent with its real loads
proc map_deck {} {
    global target_ghz
    set text "lane: oscillator map\n[bench::includes]\n[lane_supplies]\n"
    append text "[slice::code_sources 16 128 vdd]\n"
    append text "xbias iref vbn vbm vcm vshift vcc vdd 0 bias\n"
    append text "xclk cki_p cki_n ckq_p ckq_n band4 band3 band2 band1 band0 fine7 fine6 fine5\
                 fine4 fine3 fine2 fine1 fine0 vbn vbm vcc vdd 0 clocking\n"
    foreach {name ckp ckn} {d0 cki_p cki_n d1 cki_n cki_p e0 ckq_p ckq_n e1 ckq_n ckq_p} {
        append text "x$name vcm vcm $ckp $ckn ${name}p ${name}n vbm vcc 0 sampler\n"
    }
    append text "xr0 e0p e0n cki_n cki_p r0p r0n vbm vcc 0 cml_latch\n"
    append text "xr1 e1p e1n cki_p cki_n r1p r1n vbm vcc 0 cml_latch\n"
    append text "xdiv cki_p cki_n c2ip c2in c2qp c2qn vbn vcc 0 cml_div2\n"
    append text ".control\n"
    append text ".endc\n.end\n"
    return $text
}

# 2. Idle and lane runs share every line but the transmitter's PWL
proc slice_deck {title band fine pwl stop_ns vectors} {
    set text "$title\n[bench::includes]\n[lane_supplies]\n"
    append text "[slice::code_sources $band $fine vdd]\n[slice::lane_loads]\n"
    append text "[slice::transmitter $pwl]\n[slice::instance]\n"
    append text ".tran 1p ${stop_ns}n 0 2p\n"
    append text ".control\nrun\nwrite lane.raw $vectors\n.endc\n.end\n"
    return $text
}
