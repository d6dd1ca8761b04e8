# ==============================================================================
# noise.tcl  charge-kick transients and bias-point noise of a circuit
# ==============================================================================

namespace eval noise {}

# Noise sweep of every bias-point analysis
set ::noise::sweep "dec 10 1e3 1e10"

# Kick pulse: a triangle of this base, so that its peak current is
# charge / (width / 2)
set ::noise::kick_width 2e-12

# ------------------------------------------------------------------------------
# Circuit text
# ------------------------------------------------------------------------------

# A circuit is deck text with its own sources and .ic lines, as the benches
# write it. It is split into its sub-circuit definitions and parameters, which
# stay at the top level, its element lines, which become the body of one copy,
# and its start levels as a list of node and value.
proc noise::parts {circuit} {
    set library {}
    set body {}
    set start {}
    set inside 0
    set target body
    foreach line [split $circuit \n] {
        set word [string tolower [lindex [regexp -inline {^\s*\S+} $line] 0]]
        set word [string trim $word]
        if {[string index $word 0] eq "+"} {
            if {$target eq "start"} {
                error "continued .ic line: give each .ic on one line"
            }
            lappend $target $line
            continue
        }
        if {$inside || $word eq ".subckt"} {
            lappend library $line
            set inside [expr {$word ne ".ends"}]
            set target library
            continue
        }
        switch -glob -- $word {
            .param - .include - .lib - .option* - .model - .func - .global {
                lappend library $line
                set target library
            }
            .ic {
                foreach {- node value} [regexp -all -inline -nocase {v\(([^)]+)\)\s*=\s*(\S+)} $line] {
                    lappend start $node $value
                }
                set target start
            }
            .tran - .control - .endc - .end - .op - .save - .noise - .ac - .dc - .nodeset {
                error "circuit text holds '$word'; give elements, sub-circuits and .ic lines only"
            }
            default {
                lappend body $line
                set target body
            }
        }
    }
    return [dict create library [join $library \n] body [join $body \n] start $start]
}

# Nodes that an independent voltage source of the circuit ties to ground.
# A source between two other nodes is refused, because holding both of its
# nodes would close a loop of sources.
proc noise::fixed {body} {
    set nodes {}
    foreach line [split $body \n] {
        if {[regexp -nocase {^\s*(v\S*)\s+(\S+)\s+(\S+)} $line -> name plus minus]} {
            if {$minus ne "0" && [string tolower $minus] ne "gnd"} {
                error "source $name lies between $plus and $minus; tie it to ground"
            }
            lappend nodes [string tolower $plus]
        }
    }
    return $nodes
}

# Copies of the circuit, each its own instance of one sub-circuit
proc noise::copies {parts labels} {
    set text "[dict get $parts library]\n.subckt noise_copy\n[dict get $parts body]\n.ends noise_copy\n"
    foreach label $labels {
        append text "X$label noise_copy\n"
        set ics {}
        foreach {node value} [dict get $parts start] {
            lappend ics "v(x$label.$node)=$value"
        }
        if {[llength $ics]} {
            append text ".ic [join $ics { }]\n"
        }
    }
    return $text
}

proc noise::deck {name title text control} {
    set dir [sim::workdir]
    set deck [sim::write [file join $dir $name.sp] "[sim::head $title]
$text
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
$control
rusage time
.endc
.end
"]
    return [sim::run $dir $deck]
}

# ------------------------------------------------------------------------------
# Probe and node list
# ------------------------------------------------------------------------------

# A short transient of one copy, as the kick run starts. Returns the
# waveforms of its `edges` nodes in <name>_probe.txt, from which the kicks
# are placed, and every node that can be held: the copy's vectors less the
# devices' internal nodes (named with '#') and the nodes that the circuit's
# own sources tie to ground.
proc noise::probe {name circuit stop step edges} {
    set dir   [sim::workdir]
    set parts [noise::parts $circuit]
    set saved {}
    foreach edge $edges {
        lappend saved v(xquiet.$edge)
    }
    set log [noise::deck ${name}_probe "$name: probe and node list" [noise::copies $parts quiet] \
        "tran $step $stop 0 $step uic\nwrdata ${name}_probe.txt [join $saved { }]\ndisplay"]
    set fixed [noise::fixed [dict get $parts body]]
    set nodes {}
    foreach {- vector} [regexp -all -inline -line {^\s+xquiet\.(\S+)\s*:\s*voltage} $log] {
        if {[string first # $vector] < 0 && [lsearch -exact $fixed $vector] < 0} {
            lappend nodes $vector
        }
    }
    if {[llength $nodes] == 0} {
        error "$name: the probe shows no node of the copy"
    }
    return [dict create nodes [lsort $nodes] wave [file join $dir ${name}_probe.txt]]
}

# ------------------------------------------------------------------------------
# Kick transient
# ------------------------------------------------------------------------------

# One PWL current source a copy puts `charge` into `node` at each time of
# `times`, as a triangle of kick_width centred on the time.
proc noise::kick_source {label node times charge} {
    set half [expr {0.5 * $::noise::kick_width}]
    set peak [expr {$charge / $half}]
    set points [list 0 0]
    foreach time $times {
        lappend points [format %.9e [expr {$time - $half}]] 0 [format %.9e $time] \
            [format %.6e $peak] [format %.9e [expr {$time + $half}]] 0
    }
    return "Ikick_$label 0 x$label.$node pwl([join $points { }])"
}

# The circuit once quiet and once for each kicked copy in `copies`, a list of
# label, node, charge, settling time (in periods) and kick times, in one
# transient, so that every copy takes the same time steps. The quiet copy's
# nodes in `held` go to <name>_nodes.txt for the bias points, every copy's
# `edges` nodes and kicked node to <name>_wave.txt, and the kicks are listed
# in <name>_kicks.txt. With `start` empty in place of uic, the .ic levels
# hold their nodes through an operating point instead, which also settles
# the devices' internal nodes, so that a run can start in the middle of an
# edge.
proc noise::kick_run {name circuit copies edges stop step held {start uic}} {
    set dir   [sim::workdir]
    set parts [noise::parts $circuit]
    set labels quiet
    set sources {}
    set saved {}
    foreach edge $edges {
        lappend saved v(xquiet.$edge)
    }
    set rows [list "copy node time charge settle"]
    foreach {label node charge settle times} $copies {
        if {$label eq "quiet" || [lsearch -exact $labels $label] >= 0} {
            error "kicked copy label '$label' is taken"
        }
        lappend labels $label
        lappend sources [noise::kick_source $label $node $times $charge]
        foreach edge $edges {
            lappend saved v(x$label.$edge)
        }
        if {[lsearch -exact $edges $node] < 0} {
            lappend saved v(x$label.$node)
        }
        foreach time $times {
            lappend rows [format "%s %s %.12e %.6e %g" $label $node $time $charge $settle]
        }
    }
    set kicks [sim::write [file join $dir ${name}_kicks.txt] "[join $rows \n]\n"]

    set bias {}
    foreach node $held {
        lappend bias v(xquiet.$node)
    }
    set text "[noise::copies $parts $labels]\n[join $sources \n]\n.save [join [concat $saved $bias] { }]"
    set log [noise::deck $name "$name: charge kicks" $text \
        "tran $step $stop 0 $step $start\nwrdata ${name}_wave.txt [join $saved { }]\nwrdata ${name}_nodes.txt [join $bias { }]"]
    return [dict create wave [file join $dir ${name}_wave.txt] nodes [file join $dir ${name}_nodes.txt] \
        kicks $kicks log $log]
}

# ------------------------------------------------------------------------------
# Bias-point noise
# ------------------------------------------------------------------------------

# Bias table: a header of time and node names, then one row a bias point.
proc noise::read_bias {path} {
    set fh [open $path r]
    set header [gets $fh]
    set rows {}
    while {[gets $fh line] >= 0} {
        if {[string trim $line] ne ""} {
            if {[llength $line] != [llength $header]} {
                close $fh
                error "$path: a row of [llength $line] values under [llength $header] names"
            }
            lappend rows $line
        }
    }
    close $fh
    if {[lindex $header 0] ne "time" || [llength $rows] == 0} {
        error "$path: no bias points"
    }
    return [list [lrange $header 1 end] $rows]
}

# One copy with every node of the bias table held by its own source at each
# bias point in turn. The noise current through the source of each node in
# `nodes` is read through a 1-ohm CCVS, one noise analysis a node and point,
# into <name>_<node>.txt; the held levels and the sources' currents of each
# point go to <name>_op_v.txt and <name>_op_i.txt. The share of each device
# in `devices` (instance paths in the copy, such as xring.nmn0a) goes to
# <name>_<node>_devices.txt.
proc noise::hold_run {name circuit bias nodes {devices {}}} {
    set dir   [sim::workdir]
    set parts [noise::parts $circuit]
    dict set parts start {}
    lassign [noise::read_bias $bias] held rows

    set holds {}
    set index [dict create]
    set number 0
    foreach node $held {
        dict set index $node $number
        lappend holds "Vhold$number xquiet.$node 0 dc [lindex $rows 0 [expr {$number + 1}]]"
        incr number
    }
    set sense {}
    set files {}
    set shares {}
    foreach node $nodes {
        if {![dict exists $index $node]} {
            error "$name: node $node is not in the bias table"
        }
        set number [llength $sense]
        lappend sense "Hsense$number sense$number 0 Vhold[dict get $index $node] 1"
        dict set files $node [file join $dir ${name}_$node.txt]
        if {[llength $devices]} {
            dict set shares $node [file join $dir ${name}_${node}_devices.txt]
        }
    }
    set vectors {}
    foreach device $devices {
        set leaf [lindex [::split $device .] end]
        lappend vectors onoise_[string tolower [string index $leaf 0]].xquiet.[string tolower $device]
    }
    set sweep $::noise::sweep
    if {[llength $devices]} {
        append sweep " 1"
    }

    set levels {}
    set currents {}
    for {set number 0} {$number < [llength $held]} {incr number} {
        lappend levels v(xquiet.[lindex $held $number])
        lappend currents i(Vhold$number)
    }
    set control "set appendwrite\n"
    set first 1
    foreach row $rows {
        for {set number 0} {$number < [llength $held]} {incr number} {
            append control "alter Vhold$number dc = [lindex $row [expr {$number + 1}]]\n"
        }
        # after 'destroy all' a new plot does not become the current one
        append control "op\nsetplot op1\n"
        if {$first} {
            append control "display\n"
            set first 0
        }
        append control "wrdata ${name}_op_v.txt [join $levels { }]\n"
        append control "wrdata ${name}_op_i.txt [join $currents { }]\ndestroy all\n"
        foreach node $nodes number [lsearch -all $nodes *] {
            append control "noise v(sense$number) Vnoise_in $sweep\nsetplot noise1\n"
            append control "wrdata ${name}_$node.txt onoise_spectrum\n"
            if {[llength $devices]} {
                append control "wrdata ${name}_${node}_devices.txt [join $vectors { }]\n"
            }
            append control "destroy all\n"
        }
    }
    foreach path [concat [dict values $files] [dict values $shares] \
                      [file join $dir ${name}_op_v.txt] [file join $dir ${name}_op_i.txt]] {
        file delete $path
    }

    set text "[noise::copies $parts quiet]\n[join $holds \n]\n[join $sense \n]
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k"
    set log [noise::deck $name "$name: held bias points" $text $control]
    noise::check_held $name $log $held [noise::fixed [dict get $parts body]]
    return [dict create noise $files devices $shares op_v [file join $dir ${name}_op_v.txt] \
        op_i [file join $dir ${name}_op_i.txt] log $log]
}

# A hold on a misspelt node would leave the real node free, so every node of
# the copy at the first operating point must be held or tied by the circuit.
proc noise::check_held {name log held fixed} {
    set free {}
    set seen 0
    foreach {- vector} [regexp -all -inline -line {^\s+xquiet\.(\S+)\s*:\s*voltage} $log] {
        incr seen
        if {[string first # $vector] < 0 && [lsearch -exact $held $vector] < 0
            && [lsearch -exact $fixed $vector] < 0} {
            lappend free $vector
        }
    }
    if {$seen == 0} {
        error "$name: no node listing of the operating point in the log"
    }
    if {[llength $free]} {
        error "$name: nodes left free at the bias points: [join $free {, }]"
    }
}

# ------------------------------------------------------------------------------
# CPU
# ------------------------------------------------------------------------------

# User and system seconds of the runs in the run folder's cpu.txt whose deck
# name starts with `prefix`
proc noise::cpu {prefix} {
    set path [file join [sim::workdir] cpu.txt]
    if {![file exists $path]} {
        error "no cpu.txt in [sim::workdir]"
    }
    set fh [open $path r]
    set total 0.0
    set runs 0
    while {[gets $fh line] >= 0} {
        if {[llength $line] == 3 && [string match "$prefix*" [lindex $line 0]]} {
            set total [expr {$total + [lindex $line 1] + [lindex $line 2]}]
            incr runs
        }
    }
    close $fh
    if {$runs == 0} {
        error "cpu.txt holds no run named $prefix*"
    }
    return $total
}
