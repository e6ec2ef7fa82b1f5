# Shared procedures of the command benches (lane, stress)

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable dir ""
}

proc bench::fail {message} {
    puts stderr "bench: $message"
    exit 1
}

# Fails unless every name has a value in the dictionary
proc bench::require {values names what} {
    foreach name $names {
        if {![dict exists $values $name]} {
            bench::fail "$what: no value for $name"
        }
    }
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        bench::fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc bench::read_file {path} {
    if {![file readable $path]} {
        bench::fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run folder with the kit's OSDI models and one thread
proc bench::setup {} {
    variable dir
    set dir [bench::env SIGNOFF_DIR]
    file mkdir $dir
    set osdi [file join [bench::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            bench::fail "missing kit model $path"
        }
        lappend lines "osdi $path"
    }
    bench::write_file [file join $dir .spiceinit] "[join $lines \n]\n"
    return $dir
}

# Header, cells and the parents above them, for every deck of a bench
proc bench::includes {} {
    variable root
    set lines [list ".include [bench::env SIGNOFF_HEADER]" ".include [bench::env SIGNOFF_NETLIST]"]
    foreach parent {top/ctle.spice top/clocking.spice top/deser.spice build/netlist/rx_slice.spice} {
        set path [file join $root $parent]
        if {![file exists $path]} {
            bench::fail "missing $parent (run make first)"
        }
        lappend lines ".include $path"
    }
    foreach part {channel pad tx} {
        lappend lines ".include [file join $root benches lib $part.spice]"
    }
    return [join $lines \n]
}

# ngspice in batch mode; any error line or a non-zero exit voids the run
proc bench::ngspice {deck} {
    lassign [bench::try_ngspice $deck] problem text
    if {$problem ne ""} {
        bench::fail $problem
    }
    return $text
}

# The same run, returning the problem (empty when the run is good) and the log, for searches
# that must survive one failed point
proc bench::try_ngspice {deck} {
    variable dir
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    # stderr apart, because ngspice buffers stdout and would splice warnings into its lines
    set errors [file rootname $deck].err
    set status [catch {exec ngspice -b [file tail $deck] > [file tail $log] \
                           2> [file tail $errors] << ""} result]
    cd $here
    return [bench::run_result $deck $status]
}

# Several decks at once, at most jobs of them running together, each with its own single-threaded
# ngspice. Returns the problem and log of each deck in the order given, as try_ngspice does.
proc bench::try_ngspice_all {decks jobs} {
    variable dir
    set here [pwd]
    cd $dir
    set waiting {}
    foreach deck $decks {
        set name [file rootname [file tail $deck]]
        file delete $name.status $name.status.part
        lappend waiting $name
    }
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $waiting]} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            exec sh -c "ngspice -b $name.sp > $name.log 2> $name.err < /dev/null;\
                        echo \$? > $name.status.part && mv $name.status.part $name.status" &
            lappend running $name
        }
        after 100
        set still {}
        foreach name $running {
            if {![file exists $name.status]} {
                lappend still $name
            }
        }
        set running $still
    }
    cd $here
    set results {}
    foreach deck $decks {
        set code [string trim [bench::read_file [file rootname $deck].status]]
        lappend results [bench::run_result $deck [expr {$code ne "0"}]]
    }
    return $results
}

# Problem and log of a finished run; status is non-zero when ngspice exited with an error
proc bench::run_result {deck status} {
    set log [file rootname $deck].log
    set errors [file rootname $deck].err
    set text "[bench::read_file $log]\n[bench::read_file $errors]"
    if {$status} {
        return [list "ngspice failed on [file tail $deck]: see $log" $text]
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|aborted|timestep too small} $line]} {
            return [list "ngspice reported '[string trim $line]' in [file tail $deck]: see $log" $text]
        }
    }
    return [list "" $text]
}

# name = value lines of a log or of a measurement's output
proc bench::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                bench::fail "unreadable value '$value' for $name"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc bench::figure {figures name} {
    if {![dict exists $figures $name]} {
        bench::fail "figure $name was not measured"
    }
    return [dict get $figures $name]
}

# Python measurement with name = value lines on stdout
proc bench::measure {args} {
    variable root
    set ::env(PYTHONPATH) $root
    set status [catch {exec python3 -m teal.cli {*}$args 2>@ stderr} output]
    if {$status} {
        bench::fail "measurement '[lindex $args 0]' failed: $output"
    }
    return [bench::figures $output]
}

# Exponential settling from three samples at equal spacing: the ratio of the later move to the
# earlier one, or "" when the moves do not decay towards a level
proc bench::decay_ratio {first middle last} {
    set early [expr {$middle - $first}]
    set late [expr {$last - $middle}]
    if {$early == 0 || $late / $early <= 0 || $late / $early >= 1} {
        return ""
    }
    return [expr {$late / $early}]
}

# The level that samples at equal spacing head for, at the decay ratio of their moves
proc bench::settled_level {middle last ratio} {
    return [expr {$last + ($last - $middle) * $ratio / (1 - $ratio)}]
}

proc bench::say {name value} {
    puts "$name = $value"
    flush stdout
}
