#!/usr/bin/env tclsh
# Whole slice at the row's supply and temperature: power-up with VCC ahead of VDD, then data
source [file join [file dirname [info script]] benchlib.tcl]
source [file join [file dirname [info script]] slice.tcl]

# Run settings, all by count
set vcc_rise_ns 1.0
set vdd_start_ns 2.0
set vdd_rise_ns 1.0
set tx_start_ns 5.0
set data_bits 60
set ui_ns 0.1
set stop_ns [expr {$tx_start_ns + $data_bits * $ui_ns + 1.0}]

set dir [bench::setup]

# Supplies ramp from zero: VCC first, VDD after it, the logic's codes and reset with VDD.
# Output is interpolated to 5 ps to keep the raw file small; the SOA check itself sees every
# time point.
set vdd_on [expr {$vdd_start_ns + $vdd_rise_ns}]
set text "stress: power-up with VCC ahead of VDD, then PRBS7\n[bench::includes]\n"
append text ".option warn=1 maxwarns=100000 savecurrents interp klu method=trap rshunt=1e10\n"
append text "vvcc vcc 0 pwl(0 0 ${vcc_rise_ns}n \{vcc\})\n"
append text "vvdd vdd 0 pwl(0 0 ${vdd_start_ns}n 0 ${vdd_on}n \{vdd\})\n"
append text "iiref vcc iref pwl(0 0 ${vcc_rise_ns}n 100u)\n"
append text "[slice::code_sources 14 128 vdd]\n"
append text "brst rst 0 v = v(vdd) * (time < [expr {$vdd_on + 1.0}]n ? 1 : 0)\n"
append text "[slice::lane_loads]\n"
append text "[slice::transmitter [slice::prbs_pwl $data_bits $ui_ns $tx_start_ns]]\n"
append text "[slice::instance]\n"
append text ".tran 5p ${stop_ns}n 0 5p\n"
append text ".control\nrun\nwrite stress.raw all\nlisting expand > stress.listing\n"
append text "meas tran vbn_end find v(xslice.vbn) at=[expr {$stop_ns - 0.1}]n\n"
append text "echo \"stress_vbn_v = \$&vbn_end\"\n.endc\n.end\n"
bench::write_file [file join $dir stress.sp] $text

set figures [bench::figures [bench::ngspice [file join $dir stress.sp]]]

set soa [bench::measure soa --log [file join $dir stress.log] --deck [file join $dir stress.sp]]
set lv [bench::measure lvmax --listing [file join $dir stress.listing] \
            --raw [file join $dir stress.raw]]
set emitter [bench::measure emitter --listing [file join $dir stress.listing] \
                 --raw [file join $dir stress.raw]]
bench::say soa_devices [bench::figure $soa soa_devices]
bench::say lv_max_v [bench::figure $lv lv_max_v]
bench::say hbt_ie_max_ma [bench::figure $emitter hbt_ie_max_ma]
bench::say stress_vbn_v [bench::figure $figures stress_vbn_v]

# the run data is large and read once
file delete [file join $dir stress.raw]
