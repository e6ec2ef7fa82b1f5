# Model bench: block runs at the corner, the parameter file, the eye and the loop figures

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable coarse_bands {0 6 12 18 24 31}
    variable target_ghz 5.0
    variable vcc_step_mv 10
    # The transfer stops at 40 GHz, four times the baud rate. Leaving out the points above it
    # moved no pulse or eye figure by more than 0.001 % at typ.
    variable ac_points 2000
    variable ac_step_hz 20e6
    variable aperture_swing_mv 100
    variable aperture_steps 8
    variable bias_ports {vbn vbm vcm vshift}
    # Oscillator points are independent runs of a few CPU seconds each, so up to three run at once
    # to shorten the block runs that the lane waits for before its whole-slice run
    variable point_jobs 3
    # Operating points of the clocking parent fail at some codes and corners after a NaN in the
    # VBIC temperature limiting, and which solver setting converges changes from code to code.
    variable op_settings {".option rshunt=1e10" "" ".option gmin=1e-11" ".option gmin=1e-10 rshunt=1e10"}
}

# Deck pieces

proc model::includes {} {
    variable root
    set lines [list ".include [bench::env SIGNOFF_HEADER]" ".include [bench::env SIGNOFF_NETLIST]"]
    foreach part {top/ctle.spice top/clocking.spice benches/lib/channel.spice
                  benches/lib/pad.spice benches/lib/tx.spice} {
        set path [file join $root $part]
        if {![file exists $path]} {
            bench::fail "missing $part"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

proc model::supplies {{vcc vcc} {iref 1}} {
    set text "vvcc vcc 0 dc \{$vcc\}\nvvdd vdd 0 dc \{vdd\}\n"
    if {$iref} {
        append text "iiref vcc iref dc 100u\n"
    }
    return $text
}

proc model::bias_sources {bias ports} {
    set text ""
    foreach port $ports {
        append text "vv$port $port 0 dc [dict get $bias $port]\n"
    }
    return $text
}

# The DAC's reference current as the bias block gives it, from VCC like its PMOS copy
proc model::dac_reference {bias} {
    return "iidac vcc idac dc [dict get $bias idac_current]\n"
}

# Load of the bias block's idac output: a copy of the DAC's reference diode behind a meter whose
# current reads as the node idac_current
proc model::dac_diode {} {
    return "vmidac idac idac_diode dc 0\nhidac idac_current 0 vmidac 1
xmdiode idac_diode idac_diode 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=255\n"
}

proc model::code_sources {band fine} {
    set text ""
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        append text "bband$bit band$bit 0 v = [expr {($band >> $bit) & 1 ? "v(vdd)" : 0}]\n"
    }
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        append text "bfine$bit fine$bit 0 v = [expr {($fine >> $bit) & 1 ? "v(vdd)" : 0}]\n"
    }
    return $text
}

# Front end from the channel to the four samplers. Both clock buffers sit with their inputs
# high, so D1 and E1 track and D0 and E0 hold, the average load of a running clock. With the
# bias block's values given, the block is in the deck and its idac output is held at its level
# by a source, which keeps the DAC's 255-cell diode out of the joint operating point.
proc model::front_end {vcc {values ""}} {
    set bias ""
    if {$values ne ""} {
        set bias "xbias iref vbn vbm vcm vshift idac bias_ready vcc vdd 0 bias\n"
        append bias "vvidac idac 0 dc [dict get $values idac]\n"
    }
    return "vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac -0.5
xtx dp dn txp txn tx_nrz
xch txp txn chp chn channel
xpadp chp vcc 0 rx_pad
xpadn chn vcc 0 rx_pad
${bias}xterm chp chn vcm 0 rx_term
xctle chp chn ctp ctn vbn vcc 0 ctle
vckh ckh 0 dc \{$vcc\}
vckl ckl 0 dc \{$vcc-0.3\}
xbufi ckh ckl cki_p cki_n vbn vcc 0 clk_buf
xbufq ckh ckl ckq_p ckq_n vbn vcc 0 clk_buf
xd0 ctp ctn cki_p cki_n d0p d0n vbm vcc 0 sampler
xd1 ctp ctn cki_n cki_p d1p d1n vbm vcc 0 sampler
xe0 ctp ctn ckq_p ckq_n e0p e0n vbm vcc 0 sampler
xe1 ctp ctn ckq_n ckq_p e1p e1n vbm vcc 0 sampler
"
}

# Clocking parent with its clock loads, data inputs at static CML levels
proc model::clocking {vcc} {
    set text "xclk cki_p cki_n ckq_p ckq_n band4 band3 band2 band1 band0 fine7 fine6 fine5\
              fine4 fine3 fine2 fine1 fine0 vbn idac dac_bypass vcc vdd 0 clocking\n"
    append text "vbypass dac_bypass 0 dc 0\nvsp sdp 0 dc \{$vcc-0.1\}\nvsn sdn 0 dc \{$vcc-0.2\}\n"
    foreach {name ckp ckn} {d0 cki_p cki_n d1 cki_n cki_p e0 ckq_p ckq_n e1 ckq_n ckq_p} {
        append text "x$name sdp sdn $ckp $ckn ${name}p ${name}n vbm vcc 0 sampler\n"
    }
    append text "xr0 sdp sdn cki_n cki_p r0p r0n vbm vcc 0 cml_latch\n"
    append text "xr1 sdp sdn cki_p cki_n r1p r1n vbm vcc 0 cml_latch\n"
    append text "xdiv cki_p cki_n c2ip c2in c2qp c2qn vbm vcc 0 cml_div2\n"
    return $text
}

# The deserialiser's clock buffers as DC loads of vbn. The converters are left out, because they
# draw only base current from vbn and their operating point needs shunts of its own.
proc model::deser_loads {} {
    set text ""
    foreach buffer {b2i b2q b4} {
        append text "x$buffer sdp sdn ${buffer}p ${buffer}n vbn vcc 0 clk_buf_slow\n"
    }
    return $text
}

# Runs

proc model::deck {name title body} {
    set deck [file join $bench::dir model_$name.sp]
    bench::write_file $deck "model: $title\n[model::includes]\n$body.end\n"
    return $deck
}

proc model::node_values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$} [string trim $line] -> node value]} {
            if {![string is double -strict $value]} {
                bench::fail "unreadable operating point value '$value' for $node"
            }
            dict set values $node $value
        }
    }
    return $values
}

proc model::operating_point {name title body} {
    set deck [model::deck $name $title "$body.control\noption sparse\nop\nprint all\n.endc\n"]
    return [model::node_values [bench::ngspice $deck]]
}

# The bias block alone, with its loads as current sinks where they are known
proc model::bias_point {name vcc {loads {}}} {
    set body "[model::supplies $vcc]xbias iref vbn vbm vcm vshift idac bias_ready vcc vdd 0 bias\n"
    append body [model::dac_diode]
    dict for {port current} $loads {
        append body "iload$port $port 0 dc $current\n"
    }
    set values [model::operating_point $name "bias operating point" $body]
    bench::require $values [concat $model::bias_ports idac_current] "bias operating point"
    return $values
}

# Currents that the slice's blocks draw from the bias nets, at the mid code of band 15
proc model::bias_loads {bias} {
    set body "[model::supplies vcc 0][model::bias_sources $bias {vbn vbm vcm}]"
    append body "[model::dac_reference $bias][model::code_sources 15 128][model::clocking vcc]"
    append body [model::deser_loads]
    append body "xterm inp inn vcm 0 rx_term\nxctle inp inn ctp ctn vbn vcc 0 ctle\n"
    append body ".control\noption sparse\nop\n"
    foreach port {vbn vbm vcm} {
        append body "let load_$port = -i(vv$port)\necho \"load_$port = \$&load_$port\"\n"
    }
    append body ".endc\n"
    set figures [bench::figures [bench::ngspice [model::deck loads "loads of the bias block" $body]]]
    set loads [dict create]
    foreach port {vbn vbm vcm} {
        dict set loads $port [bench::figure $figures load_$port]
    }
    return $loads
}

# The nodes of the bias block and the front end, as a start for their joint operating point,
# which does not converge from scratch (the VBIC temperature limiting receives a NaN)
proc model::front_nodeset {bias} {
    set body "[model::supplies vcc 0][model::bias_sources $bias {vbn vbm vcm}][model::front_end vcc]"
    set front [model::operating_point front_op "front end on the bias values" $body]
    bench::require $front {ctp ctn cki_p} "front end operating point"
    set text ""
    foreach values [list $bias $front] {
        dict for {node value} $values {
            if {$node ni {iref idac idac_current idac_diode}} {
                append text ".nodeset v($node)=$value\n"
            }
        }
    }
    return $text
}

# 1. Front end: transfer by .ac, noise at the sampler input by .noise (sparse solver)
#
# The joint operating point of the bias block and the front end converges only from a close
# start, and which start works changes with the bias values it was solved at (at typ the
# unloaded bias block's values work and the loaded ones do not). So each set of bias values
# is tried in turn as the start, with the default solver, with gmin stepped by a factor of 3
# and with gmin 1e-11 S and 10 Gohm shunts, which the joint operating point with the bias
# block's ready checks needed at typ. The unloaded start takes every setting before the loaded
# one gets a try.
#
# Direct iteration does not solve this deck, so the point always comes from ngspice's gmin or
# source stepping or its transient fallback. At slow_cold both steppings failed after about a
# CPU minute and the transient fallback then solved it in seconds, so the first setting goes
# straight to the transient (optran). At slow_hot true gmin stepping failed with its default
# factor of 10 and converged with 3. Which factor gets through changes with small changes to
# the cells.
proc model::front_attempts {starts} {
    set attempts {}
    foreach bias $starts {
        foreach setting {"optran 0 0 0 100n 10u 0" "" "option gminfactor=3"
                         "option gmin=1e-11 rshunt=1e10"} {
            lappend attempts $bias $setting
        }
    }
    return $attempts
}

# A failed operating point takes about two CPU minutes, and every analysis after it in the same
# deck would fail again at the same cost. So the .ac deck, which keeps its operating point for
# vbn, vbm and vcm, runs alone, and the .noise deck only follows when it converged. Both decks
# start from the same nodes with the same setting, so ngspice takes the same path to the same
# operating point.
proc model::front_run {starts} {
    variable ac_points
    variable ac_step_hz
    set stop [expr {$ac_points * $ac_step_hz}]
    set problem ""
    foreach {bias setting} [model::front_attempts $starts] {
        set start "[model::supplies][model::front_end vcc $bias][model::front_nodeset $bias]"
        append start ".control\noption sparse\n$setting\n"
        set body "${start}option keepopinfo\nac lin $ac_points $ac_step_hz $stop\n"
        append body "write model_front_ac.raw v(ctp) v(ctn) v(dp) v(dn)\n"
        append body "setplot op1\nprint v(vbn) v(vbm) v(vcm)\n.endc\n"
        lassign [bench::try_ngspice [model::deck front "front end transfer" $body]] problem log
        if {$problem eq ""} {
            set body "${start}noise v(ctp, ctn) vdp dec 20 1e6 3e10\n"
            append body "let noise_mv = onoise_total * 1000\necho \"noise_mv = \$&noise_mv\"\n.endc\n"
            lassign [bench::try_ngspice [model::deck front_noise "front end noise" $body]] problem noise_log
        }
        if {$problem eq ""} {
            break
        }
        puts stderr "model: $problem"
    }
    if {$problem ne ""} {
        bench::fail "front end: no start gave an operating point"
    }
    set noise [bench::figure [bench::figures $noise_log] noise_mv]
    if {!($noise > 0)} {
        bench::fail "front end noise came out as $noise mV"
    }
    set joint [dict create]
    foreach line [split $log \n] {
        if {[regexp {^v\((vbn|vbm|vcm)\) = ([-+0-9.eE]+)$} [string trim $line] -> port value]} {
            dict set joint $port $value
        }
    }
    bench::require $joint {vbn vbm vcm} "front end operating point"
    return [list [file join $bench::dir model_front_ac.raw] $noise $joint]
}

# 2. One oscillator point. The bias nets are held at the values the bias block takes in the
# front end's joint operating point, because the ring's operating point does not converge with
# the bias block in the deck. A 5 fC pulse into one ring node starts the ring, and the period
# is taken over five periods after 2.2 ns. The I and Q clocks at the sampler pins go to
# model_NAME_clock.txt for the I-to-Q phase and duty.
proc model::point_body {name bias band fine vcc} {
    set body "[model::supplies $vcc 0][model::bias_sources $bias {vbn vbm}][model::dac_reference $bias]"
    append body "[model::code_sources $band $fine][model::clocking $vcc]"
    append body "ikick xclk.ip 0 pulse(0 100u 0.3n 10p 10p 50p 1)\n"
    set devices {}
    foreach device {xq9 xq12} {
        lappend devices "@q.xclk.xcore.$device.qnpn13g2\[ic\]"
    }
    append body ".save v(cki_p) v(cki_n) v(ckq_p) v(ckq_n) v(xclk.ip) [join $devices]\n"
    append body ".tran 2p 4.4n 0 5p\n.control\noption sparse\nrun\n"
    append body "let ckd = v(cki_p) - v(cki_n)\nlet ckq = v(ckq_p) - v(ckq_n)\n"
    append body "set wr_singlescale\nset wr_vecnames\nwrdata model_${name}_clock.txt ckd ckq\n"
    append body "meas tran ta when ckd=0 rise=1 td=2.2n\nmeas tran tb when ckd=0 rise=6 td=2.2n\n"
    append body "meas tran high max v(xclk.ip) from=2.2n to=4.4n\n"
    append body "meas tran low min v(xclk.ip) from=2.2n to=4.4n\n"
    append body "meas tran itail avg [lindex $devices 0] from=ta to=tb\n"
    append body "meas tran icross avg [lindex $devices 1] from=ta to=tb\n"
    append body "let ghz = 5e-9 / (tb - ta)\nlet swing = high - low\nlet stage_ma = (itail + icross) * 1e3\n"
    append body "echo \"ghz = \$&ghz\"\necho \"swing_v = \$&swing\"\necho \"stage_ma = \$&stage_ma\"\n"
    append body ".endc\n"
    return $body
}

proc model::point_deck {name bias band fine vcc setting} {
    return [model::deck $name "oscillator at band $band fine $fine" \
                "$setting\n[model::point_body $name $bias $band $fine $vcc]"]
}

# Problem of a finished point (empty when good) and its figures
proc model::point_figures {deck problem log} {
    foreach line [split $log \n] {
        if {$problem eq "" && [string match "*meas*failed*" $line]} {
            set problem "[string trim $line] in [file tail $deck]"
        }
    }
    set figures {}
    if {$problem eq ""} {
        set figures [bench::figures $log]
        foreach name {ghz swing_v stage_ma} {
            if {![dict exists $figures $name]} {
                set problem "no $name in [file tail $deck]"
            }
        }
    }
    if {$problem eq "" && !([dict get $figures ghz] > 1.0 && [dict get $figures ghz] < 20.0)} {
        set problem "[dict get $figures ghz] GHz in [file tail $deck]"
    }
    return [list $problem $figures]
}

# One point, with each solver setting in turn from the given one on
proc model::oscillator_point {name bias band fine {vcc vcc} {first 0}} {
    foreach setting [lrange $model::op_settings $first end] {
        set deck [model::point_deck $name $bias $band $fine $vcc $setting]
        lassign [model::point_figures $deck {*}[bench::try_ngspice $deck]] problem figures
        if {$problem eq ""} {
            return $figures
        }
        puts stderr "model: band $band fine $fine: $problem"
    }
    return {}
}

# Several points at once with the first solver setting; a point that fails goes on alone with
# the other settings. Each request is a name, bias values, band, fine code and supply. Returns
# the figures of each point in the order given, empty for a point that failed throughout.
proc model::oscillator_points {requests} {
    variable point_jobs
    set decks {}
    foreach request $requests {
        lassign $request name bias band fine vcc
        lappend decks [model::point_deck $name $bias $band $fine $vcc [lindex $model::op_settings 0]]
    }
    set results {}
    foreach request $requests deck $decks run [bench::try_ngspice_all $decks $point_jobs] {
        lassign $request name bias band fine vcc
        lassign [model::point_figures $deck {*}$run] problem figures
        if {$problem ne ""} {
            puts stderr "model: band $band fine $fine: $problem"
            set figures [model::oscillator_point $name $bias $band $fine $vcc 1]
        }
        lappend results $figures
    }
    return $results
}

# Every code of the list that the map does not hold yet, measured together
proc model::measure {bias codes} {
    variable map
    variable failed
    set requests {}
    foreach code $codes {
        lassign $code band fine
        if {![dict exists $map $code] && ![dict exists $failed $code]} {
            lappend requests [list map_${band}_$fine $bias $band $fine vcc]
        }
    }
    foreach request $requests figures [model::oscillator_points $requests] {
        model::keep [lrange $request 2 3] $figures
    }
}

# A point into the map, or into the failed ones, which are never run again
proc model::keep {code figures} {
    variable map
    variable points
    variable failed
    if {![dict size $figures]} {
        dict set failed $code 1
        return
    }
    dict set map $code [dict get $figures ghz]
    dict set points $code $figures
}

proc model::frequency {bias band fine} {
    variable map
    variable failed
    foreach code [list $fine [expr {$fine < 255 ? $fine + 1 : $fine - 1}]] {
        set key [list $band $code]
        if {![dict exists $map $key] && ![dict exists $failed $key]} {
            model::keep $key [model::oscillator_point map_${band}_$code $bias $band $code]
        }
        if {[dict exists $map $key]} {
            return [list $code [dict get $map $key]]
        }
    }
    bench::fail "oscillator map: no frequency at band $band near fine code $fine"
}

# Period is close to linear in the band code, so the coarse bands at mid code place the one
# nearest the target; it and its neighbours are then measured, and the nearest gets its
# fine-code ends.
proc model::oscillator_map {bias} {
    variable coarse_bands
    variable target_ghz
    variable map [dict create]
    variable points [dict create]
    variable failed [dict create]
    model::measure $bias [lmap band $coarse_bands {list $band 128}]
    set periods {}
    foreach band $coarse_bands {
        lappend periods $band [expr {1.0 / [lindex [model::frequency $bias $band 128] 1]}]
    }
    set guess ""
    foreach {band period} $periods {
        if {$guess eq "" || abs(1.0 / $period - $target_ghz) < $closest} {
            set guess $band
            set closest [expr {abs(1.0 / $period - $target_ghz)}]
        }
    }
    foreach {band_a period_a} [lrange $periods 0 end-2] {band_b period_b} [lrange $periods 2 end] {
        set band [expr {$band_a + (1.0 / $target_ghz - $period_a) / ($period_b - $period_a) * ($band_b - $band_a)}]
        if {$band >= $band_a && $band <= $band_b} {
            set guess [expr {int(round($band))}]
        }
    }
    set neighbours {}
    foreach band [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
        if {$band >= 0 && $band <= 31} {
            lappend neighbours $band
        }
    }
    model::measure $bias [lmap band $neighbours {list $band 128}]
    set best ""
    foreach band $neighbours {
        lassign [model::frequency $bias $band 128] code ghz
        if {$best eq "" || abs($ghz - $target_ghz) < $best} {
            set best [expr {abs($ghz - $target_ghz)}]
            set nearest [list $band $code]
        }
    }
    model::measure $bias [list [list [lindex $nearest 0] 0] [list [lindex $nearest 0] 255]]
    foreach fine {0 255} {
        model::frequency $bias [lindex $nearest 0] $fine
    }
    set text ""
    foreach key [lsort -command model::by_code [dict keys $map]] {
        append text "$key [dict get $map $key]\n"
    }
    bench::write_file [file join $bench::dir model_map.txt] $text
    return $nearest
}

proc model::by_code {a b} {
    foreach index {0 1} {
        set order [expr {[lindex $a $index] - [lindex $b $index]}]
        if {$order != 0} {
            return $order
        }
    }
    return 0
}

# 3. Sampler aperture: bisection of the setup and hold times of d0 for a step of the given
# swing, clocked through a clk_buf from 30 ps data-level edges, its output into a cml_latch
proc model::sampler_run {name bias data_pwl} {
    set vcc [bench::env SIGNOFF_VCC]
    set body "[model::supplies vcc 0][model::bias_sources $bias {vbn vbm}]"
    append body "vcip cip 0 pulse(\{vcc-0.3\} \{vcc\} 85p 30p 30p 70p 200p)\n"
    append body "vcin cin 0 pulse(\{vcc\} \{vcc-0.3\} 85p 30p 30p 70p 200p)\n"
    append body "rcip cip bip 100\nrcin cin bin 100\n"
    append body "xbuf bip bin ckp ckn vbn vcc 0 clk_buf\n"
    append body "vdata dsrc 0 $data_pwl\n"
    append body "bdp dpx 0 v = $vcc - 0.15 + 0.5 * v(dsrc)\nbdn dnx 0 v = $vcc - 0.15 - 0.5 * v(dsrc)\n"
    append body "rdp dpx dp 86\nrdn dnx dn 86\n"
    append body "xdut dp dn ckp ckn qp qn vbm vcc 0 sampler\n"
    append body "xload qp qn ckn ckp lp ln vbm vcc 0 cml_latch\n"
    append body ".tran 0.5p 0.42n\n.control\noption sparse\nrun\n"
    append body "let ckd = v(ckp) - v(ckn)\nmeas tran crossing when ckd=0 rise=2\n"
    append body "let qd = v(qp) - v(qn)\nmeas tran decision find qd at=0.4n\n"
    append body "echo \"crossing_s = \$&crossing\"\necho \"decision_v = \$&decision\"\n.endc\n"
    set log [bench::ngspice [model::deck $name "sampler aperture" $body]]
    foreach line [split $log \n] {
        if {[string match "*meas*failed*" $line]} {
            bench::fail "sampler run $name: [string trim $line]"
        }
    }
    set figures [bench::figures $log]
    return [list [bench::figure $figures crossing_s] [bench::figure $figures decision_v]]
}

# Data source in volts differential: level changes at the given times (ps), 20 ps ramps
proc model::steps {initial changes} {
    variable aperture_swing_mv
    set amplitude [expr {$aperture_swing_mv / 1000.0}]
    set level [expr {$initial * $amplitude}]
    set points "0 $level"
    foreach {time next} $changes {
        set value [expr {$next * $amplitude}]
        append points " [format %.3f [expr {$time - 10}]]p $level [format %.3f [expr {$time + 10}]]p $value"
        set level $value
    }
    return "pwl($points)"
}

proc model::aperture {bias} {
    variable aperture_steps
    lassign [model::sampler_run aperture_idle $bias [model::steps -1 {}]] crossing decision
    if {$decision > -0.2} {
        bench::fail "sampler aperture: a held zero reads $decision V"
    }
    set edge [expr {$crossing * 1e12}]

    # setup: latest rise before the edge that is still taken
    set early [expr {$edge - 60}]
    set late [expr {$edge + 20}]
    for {set step 0} {$step < $aperture_steps} {incr step} {
        set time [expr {($early + $late) / 2}]
        lassign [model::sampler_run aperture_setup $bias [model::steps -1 [list $time 1]]] -> decision
        if {$decision > 0} {
            set early $time
        } else {
            set late $time
        }
    }
    set setup [expr {$edge - ($early + $late) / 2}]

    # hold: earliest fall after a one that still leaves the one taken
    set start [expr {$edge - 80}]
    set early [expr {$edge - 60}]
    set late [expr {$edge + 20}]
    for {set step 0} {$step < $aperture_steps} {incr step} {
        set time [expr {($early + $late) / 2}]
        lassign [model::sampler_run aperture_hold $bias \
                     [model::steps -1 [list $start 1 $time -1]]] -> decision
        if {$decision > 0} {
            set late $time
        } else {
            set early $time
        }
    }
    set hold [expr {($early + $late) / 2 - $edge}]
    return [list $setup $hold]
}

# I-to-Q phase and I duty error of an oscillator point, from the same crossings as its period
proc model::quadrature {name} {
    set table [file join $bench::dir model_${name}_clock.txt]
    if {![file exists $table]} {
        bench::fail "oscillator point $name wrote no clock table"
    }
    return [bench::figures [model::python teal.quadrature $table --settle-ns 2.2]]
}

# The DAC's gate line after its filter bypass opens, for the oscillator's settling: the DAC
# alone on the bias block's reference current at the oscillator's codes, the bypass closed from
# the start and opened at 10 ns. Three samples at equal spacing after the switch's step give the
# filter's time constant and the level the line heads for, whose distance from the level before
# opening is the residual the ring sees.
proc model::dac_settling {bias band fine} {
    set open_ns 10
    set stop_us 6.03
    set after_us [expr {$open_ns / 1000.0 + 0.02}]
    set middle_us [expr {($after_us + $stop_us) / 2}]
    set body "[model::supplies vcc 0][model::dac_reference $bias][model::code_sources $band $fine]"
    append body "vitune itune 0 dc \{vcc-1.6\}\n"
    append body "vbypass bypass 0 pwl(0 \{vdd\} ${open_ns}n \{vdd\} [expr {$open_ns + 0.1}]n 0)\n"
    append body "xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 itune idac bypass vcc vdd 0 vco_dac\n"
    append body ".tran 10n ${stop_us}u 0 20n\n.control\noption sparse\nrun\n"
    set samples [list before [expr {$open_ns / 1000.0 - 0.001}] after $after_us \
                     middle $middle_us end $stop_us]
    # The levels are echoed in microvolts from the one before opening, since ngspice prints
    # six digits and the moves are a few hundred microvolts on half a volt.
    foreach {sample time} $samples {
        append body "meas tran $sample find v(xdac.vgate) at=${time}u\n"
        append body "meas tran ${sample}_current find i(vitune) at=${time}u\n"
    }
    foreach {sample time} $samples {
        append body "let moved = ($sample - before) * 1e6\necho \"${sample}_uv = \$&moved\"\n"
        append body "let moved = ${sample}_current / before_current - 1\n"
        append body "echo \"${sample}_current_move = \$&moved\"\n"
    }
    append body "echo \"before_v = \$&before\"\n.endc\n"
    set figures [bench::figures [bench::ngspice [model::deck dac_settling "DAC reference settling" $body]]]
    foreach {sample time} $samples {
        set level($sample) [expr {[bench::figure $figures ${sample}_uv] * 1e-6}]
        set current($sample) [bench::figure $figures ${sample}_current_move]
    }
    set ratio [bench::decay_ratio $level(after) $level(middle) $level(end)]
    if {$ratio eq ""} {
        set early [expr {$level(middle) - $level(after)}]
        set late [expr {$level(end) - $level(middle)}]
        bench::fail "DAC reference moved $early V then $late V after opening, no time constant"
    }
    set final [bench::settled_level $level(middle) $level(end) $ratio]
    set current_final [bench::settled_level $current(middle) $current(end) $ratio]
    return [dict create dac_ref_tau_us [expr {-($middle_us - $after_us) / log($ratio)}] \
                dac_ref_step_mv [expr {1e3 * ($level(after) - $level(before))}] \
                dac_ref_residual_mv [expr {1e3 * ($final - $level(before))}] \
                dac_ref_current_move $current_final]
}

proc model::python {module args} {
    variable root
    set ::env(PYTHONPATH) $root
    set status [catch {exec python3 -m $module {*}$args 2>@ stderr} output]
    if {$status} {
        bench::fail "python3 -m $module [lindex $args 0] failed: $output"
    }
    return $output
}

# The whole model bench; with loop 0 the block runs and the parameter file alone, for the lane
proc model::run {{loop 1}} {
    variable vcc_step_mv
    set dir [bench::setup]
    set corner [bench::env SIGNOFF_CORNER]
    set vcc [bench::env SIGNOFF_VCC]
    set temp [bench::env SIGNOFF_TEMP]

    # bias block with the slice's DC loads
    set unloaded [model::bias_point bias_unloaded vcc]
    set loads [model::bias_loads $unloaded]
    set bias [model::bias_point bias_loaded vcc $loads]

    lassign [model::front_run [list $unloaded $bias]] ac noise_mv held
    dict set held idac_current [dict get $bias idac_current]

    lassign [model::oscillator_map $held] band code
    set ring [dict get $model::points [list $band $code]]
    set clock [model::quadrature map_${band}_$code]

    # VCC pushing on the same point. The held bias values and the DAC's reference current move
    # as the bias block alone moves between the two supplies, so the figure holds the bias
    # block's own share, which the vco bench leaves out.
    set step [expr {$vcc_step_mv / 1000.0}]
    set requests {}
    foreach {name sign} {low - high +} {
        set supply "vcc${sign}$step"
        set alone [model::bias_point bias_$name $supply $loads]
        set moved [dict create]
        foreach port {vbn vbm idac_current} {
            dict set moved $port [expr {[dict get $held $port] + [dict get $alone $port] - [dict get $bias $port]}]
        }
        lappend requests [list push_$name $moved $band $code $supply]
    }
    foreach request $requests figures [model::oscillator_points $requests] {
        lassign $request name - - - supply
        if {![dict size $figures]} {
            bench::fail "VCC pushing: no frequency at $supply V"
        }
        set pushed([string range $name 5 end]) [dict get $figures ghz]
    }

    lassign [model::aperture $held] setup hold

    # The loop sees the ring settle with the DAC's reference after the bypass opens
    set reference {}
    if {$loop} {
        set settling [model::dac_settling $held $band $code]
        dict for {name value} $settling {
            if {$name ne "dac_ref_current_move"} {
                bench::say $name [format %.4f $value]
            }
        }
        set reference [list --dac-ref-tau-us=[dict get $settling dac_ref_tau_us] \
                           --dac-ref-move=[dict get $settling dac_ref_current_move] \
                           --band=$band --fine=$code]
    }

    set params [file join $dir params.json]
    # Values are joined to their options with =, because argparse reads a negative number
    # with an exponent (-4.4e-06) as an option of its own.
    set output [model::python model.blocks --corner $corner --ac $ac --noise-mv=$noise_mv \
                    --setup-ps=$setup --hold-ps=$hold --map [file join $dir model_map.txt] \
                    --ring-ghz=[bench::figure $ring ghz] \
                    --ring-current-ma=[bench::figure $ring stage_ma] \
                    --ring-swing-v=[bench::figure $ring swing_v] --vcc=$vcc --temp=$temp \
                    --pushing-low-ghz=$pushed(low) --pushing-high-ghz=$pushed(high) \
                    --pushing-step-mv=$vcc_step_mv \
                    --iq-phase-deg=[bench::figure $clock iq_phase_deg] \
                    --i-duty-error=[bench::figure $clock i_duty_error] {*}$reference \
                    --out $params]
    set blocks [bench::figures $output]
    set eyes [bench::figures [model::python model.eye summary --params $params]]
    foreach name {eye_pd_mv eye_prbs_mv pulse_main_mv cursor_m1_mv cursor_p1_mv cursor_p2_mv
                  lock_offset_ui eye_prbs_lock_mv} {
        bench::say $name [bench::figure $eyes $name]
    }
    foreach name {noise_mv_rms rj_ui_rms sampler_offset_mv aperture_ps aperture_delay_ps
                  osc_pushing_ppm_mv phase_noise_dbc_hz_1mhz iq_phase_deg i_duty_error} {
        bench::say $name [bench::figure $blocks $name]
    }
    bench::say osc_band $band
    bench::say osc_ghz [bench::figure $ring ghz]

    if {$loop} {
        bench::say dac_ref_residual_ppm [bench::figure $blocks dac_ref_residual_ppm]
        model::loop_figures $params
    }
    return $params
}

# Loop around the model, and the BER from the bathtub at the worst offset that the loop saw
proc model::loop_figures {params} {
    set loop [bench::figures [model::python model.loop figures --params $params \
                                  --build [file join $bench::dir loop]]]
    foreach name {lock_us phase_error_ui jtol_uipp cid_bit_errors} {
        bench::say $name [bench::figure $loop $name]
    }
    set worst [bench::figure $loop phase_error_offset_ui]
    set ber [bench::figures [model::python model.eye ber --params $params --offset-ui $worst --both-signs]]
    bench::say ber [bench::figure $ber ber]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] benchlib.tcl]
    model::run
}
