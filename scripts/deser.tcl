#!/usr/bin/env tclsh
# Deserialiser timing windows: one transient of benches/deser.sp per pair of source delays
source [file join [file dirname [info script]] benchlib.tcl]

# Run settings, all by count
set max_points 16

set dir [bench::setup]
set header [bench::env SIGNOFF_HEADER]
set netlist [bench::env SIGNOFF_NETLIST]
set ::env(PYTHONPATH) $bench::root

set deck [bench::read_file [file join $bench::root benches deser.sp]]
set delay_line {^\.param td1=([0-9.]+)p td3=([0-9.]+)p$}
if {[regexp -all -line $delay_line $deck] != 1} {
    bench::fail "benches/deser.sp needs exactly one line '.param td1=...p td3=...p'"
}
regexp -line $delay_line $deck -> td1 td3
set title [lindex [split $deck \n] 0]
set body [join [lrange [split $deck \n] 1 end] \n]

# a folder used before may still hold another run's points
foreach stale [glob -nocomplain -directory $dir deser_point*] {
    file delete $stale
}

proc window {args} {
    set status [catch {exec python3 -m teal.window {*}$args $bench::dir 2>@ stderr} output]
    if {$status} {
        bench::fail "teal.window $args failed: $output"
    }
    return $output
}

proc run_point {index td1 td3} {
    global title body header netlist delay_line
    set point [file join $bench::dir deser_point_$index]
    set delays ".param td1=${td1}p td3=${td3}p"
    set text "$title\n.include $header\n.include $netlist\n[regsub -line $delay_line $body $delays]\n"
    bench::write_file $point.sp $text
    bench::ngspice $point.sp
    set table [file join $bench::dir deser_point]
    if {![file exists $table]} {
        bench::fail "deser_point_$index.sp (td1 = ${td1}p, td3 = ${td3}p) wrote no table"
    }
    file rename -force $table $point
    set record [open [file join $bench::dir deser_points.txt] a]
    puts $record "$index $td1 $td3"
    close $record
}

# Each point gives every window one more phase. teal.window picks the next delays until
# both edges of every window are bracketed to its resolution.
set resolved 0
for {set index 0} {$index < $max_points} {incr index} {
    run_point $index $td1 $td3
    set next [bench::figures [window --next]]
    set resolved [bench::figure $next resolved]
    if {$resolved} {
        break
    }
    set td1 [bench::figure $next td1_ps]
    set td3 [bench::figure $next td3_ps]
}
if {!$resolved} {
    bench::fail "window edges still unresolved after $max_points points, see [file join $dir deser_points.txt]"
}

foreach line [split [window] \n] {
    puts $line
}
