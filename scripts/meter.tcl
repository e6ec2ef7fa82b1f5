# Supply meters of the block groups, for the lane's energy per group

namespace eval meter {
    # VCC groups by instance: rx_slice's own instances, then the deserialiser parent's
    variable groups {
        rx_slice {
            xbias bias xctle ctle xclk oscillator
            xd0 samplers xd1 samplers xe0 samplers xe1 samplers xr0 samplers xr1 samplers
        }
        deser {
            xdiv1 dividers xdiv2 dividers xbuf2i demux xbuf2q demux xbuf4 demux
            xl1* demux xl2* demux xcv* converters
        }
    }
    variable paths {rx_slice xslice deser xslice.xdes}
}

# Netlist lines with continuations joined
proc meter::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc meter::ports {texts} {
    set ports [dict create]
    foreach text $texts {
        foreach line [meter::lines $text] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
                dict set ports [string tolower $name] [lsearch -all -inline -not [split $rest] {}]
            }
        }
    }
    return $ports
}

proc meter::group {table instance} {
    dict for {pattern group} $table {
        if {[string match $pattern $instance]} {
            return $group
        }
    }
    return ""
}

# One subcircuit with the VCC pin of each grouped instance on its group's net, and a 0 V meter
# from that net to vcc. A meter's current is negative while its group draws, as a supply's is.
proc meter::metered {text subckt table ports} {
    set output {}
    set inside 0
    set used {}
    foreach line [meter::lines $text] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            foreach group $used {
                lappend output "vmeter_$group vcc_$group vcc 0"
            }
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*x} $line]} {
            set tokens [lsearch -all -inline -not [split $line] {}]
            set instance [lindex $tokens 0]
            set callee [string tolower [lindex $tokens end]]
            set group [meter::group $table $instance]
            if {$group ne ""} {
                if {![dict exists $ports $callee]} {
                    bench::fail "meters: no ports known for $callee of $instance"
                }
                set names [dict get $ports $callee]
                if {[llength $names] != [llength $tokens] - 2} {
                    bench::fail "meters: $instance has [expr {[llength $tokens] - 2}] nets, $callee has [llength $names] ports"
                }
                set position [lsearch -exact $names vcc]
                if {$position < 0 || [lindex $tokens [expr {$position + 1}]] ne "vcc"} {
                    bench::fail "meters: $instance has no vcc pin on vcc"
                }
                lset tokens [expr {$position + 1}] vcc_$group
                if {$group ni $used} {
                    lappend used $group
                }
                set line [join $tokens]
            }
        }
        lappend output $line
    }
    if {![llength $used]} {
        bench::fail "meters: no grouped instance found in $subckt"
    }
    return [join $output \n]
}

# Copies of rx_slice and the deserialiser parent with meters, in the run folder. Returns the
# include lines that stand for bench::includes in a metered deck, and the meters as a
# dictionary of group to ngspice current vectors.
proc meter::includes {dir} {
    variable groups
    variable paths
    set root $bench::root
    set sources [dict create rx_slice [file join $root build netlist rx_slice.spice] \
                     deser [file join $root top deser.spice]]
    set texts [list [bench::read_file [bench::env SIGNOFF_NETLIST]]]
    foreach parent {ctle clocking deser} {
        lappend texts [bench::read_file [file join $root top $parent.spice]]
    }
    lappend texts [bench::read_file [dict get $sources rx_slice]]
    set ports [meter::ports $texts]

    set meters [dict create]
    set copies [dict create]
    dict for {subckt table} $groups {
        set text [meter::metered [bench::read_file [dict get $sources $subckt]] $subckt $table $ports]
        set copy [file join $dir metered_$subckt.spice]
        bench::write_file $copy "$text\n"
        dict set copies $subckt $copy
        foreach group [lsort -unique [dict values $table]] {
            dict lappend meters $group "i(v.[dict get $paths $subckt].vmeter_$group)"
        }
    }

    set lines [list ".include [bench::env SIGNOFF_HEADER]" ".include [bench::env SIGNOFF_NETLIST]" \
                   ".include [file join $root top ctle.spice]" \
                   ".include [file join $root top clocking.spice]" \
                   ".include [dict get $copies deser]" ".include [dict get $copies rx_slice]"]
    foreach part {channel pad tx} {
        lappend lines ".include [file join $root benches lib $part.spice]"
    }
    return [list [join $lines \n] $meters]
}
