# ==============================================================================
# sim.tcl  ngspice run helpers for the command benches
# ==============================================================================

namespace eval sim {}

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

proc sim::env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "environment variable $name is not set"
    }
    return $default
}

# Passive scale of the corner (res or cap), 1.0 outside signoff by default
proc sim::scale {kind} {
    set name [string toupper $kind]_SCALE
    return [sim::env SIGNOFF_$name [sim::env REBEC_$name 1.0]]
}

# Maximum time step of a transient. Below 0 C the kit's devices stall ngspice
# ("timestep too small" at the band switches' gates) at any step above
# 1.5 ps, so cold corners take 1.5 ps whatever the bench asks.
proc sim::step {nominal} {
    set temp [sim::env SIGNOFF_TEMP [sim::env REBEC_TEMP 25]]
    set seconds [expr {[string map {p e-12} $nominal]}]
    if {$temp < 0 && $seconds > 1.5e-12} {
        return 1.5p
    }
    return $nominal
}

proc sim::vdd {} {
    return [sim::env SIGNOFF_VDD [sim::env REBEC_VDD 0.7]]
}

# Outside signoff the corner comes from REBEC_PROCESS, REBEC_VDD, REBEC_TEMP and
# the scales (typical by default), so that a block's deck also runs alone.
proc sim::header {} {
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        return $::env(SIGNOFF_HEADER)
    }
    set process [string toupper [sim::env REBEC_PROCESS tt]]
    set lines [list "* standalone [string tolower $process]" \
        ".include [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_$process.pm]" \
        ".option seed=[sim::env REBEC_SEED 1]" \
        ".temp [sim::env REBEC_TEMP 25]" \
        ".param vdd=[sim::env REBEC_VDD 0.7]" \
        ".param res_scale=[sim::env REBEC_RES_SCALE 1.0]" \
        ".param cap_scale=[sim::env REBEC_CAP_SCALE 1.0]"]
    foreach inc $::sim::INCLUDES {
        lappend lines ".include [file join $::sim::ROOT $inc]"
    }
    return [sim::write [file join [sim::workdir] standalone_header.spice] \
        "[join $lines \n]\n"]
}

proc sim::netlist {} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        return $::env(SIGNOFF_NETLIST)
    }
    set lines {"* standalone cells"}
    foreach cell $::sim::CELLS {
        set path [file join $::sim::ROOT spice $cell.sp]
        if {[file exists $path]} {
            lappend lines ".include $path"
        }
    }
    return [sim::write [file join [sim::workdir] standalone_cells.spice] \
        "[join $lines \n]\n"]
}

# Leaf cells and includes, as listed in signoff/rebec.toml
set ::sim::CELLS {refbuf reprail pulser pfd cp lpf vmon ring div8 combiner outbuf}
set ::sim::INCLUDES {spice/wire_0.15f.inc spice/mismatch.inc}

proc sim::workdir {} {
    set dir [sim::env SIGNOFF_DIR [file join $::sim::ROOT build run standalone]]
    file mkdir $dir
    return $dir
}

set ::sim::ROOT [file normalize [file join [file dirname [info script]] ..]]

# ------------------------------------------------------------------------------
# Run one deck
# ------------------------------------------------------------------------------

# ngspice can abort a transient and still exit 0, so the log is read too.
# A transient that stalls ("timestep too small", seen at the band switches
# at any step from 1.5 ps up, depending on the exact step sequence) is run
# once more at nine tenths of its time step; its first log is kept, and
# stalls.txt in the run folder lists every such rerun.
proc sim::run {dir deck {retry 1}} {
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    puts $fh "osdi [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]"
    close $fh

    # Each run's user and system CPU seconds are added to cpu.txt in the run
    # folder, which .ci/run sums by bench and corner.
    set name [file rootname [file tail $deck]]
    set log [file join $dir $name.log]
    set status [catch {
        exec bash -c "cd '$dir' && TIMEFORMAT='$name %U %S' && \
            { time ngspice -b '[file tail $deck]' > '$log' 2>&1 ; } 2>> cpu.txt"
    } message]

    set fh [open $log r]
    set text [read $fh]
    close $fh
    if {$retry && [regexp -line {(?i)timestep too small.*} $text stall]} {
        file rename -force $log [file join $dir $name.stalled.log]
        set fh [open $deck r]
        set old [read $fh]
        close $fh
        sim::write $deck [sim::finer $old]
        set fh [open [file join $dir stalls.txt] a]
        puts $fh "$name: $stall; run again at nine tenths of its step"
        close $fh
        return [sim::run $dir $deck 0]
    }
    if {$status} {
        error "ngspice failed on $deck (see $log): $message"
    }
    # A singular matrix met inside gmin stepping that then completes is only
    # a step of the operating-point search; any other one stops the bench.
    # The warning can also come just before gmin stepping starts (pump
    # currents at ff, 125 C and 0.665 V).
    set checked [regsub -all {Warning: singular matrix:[^\n]*\n\s*\n(?:Note: Starting dynamic gmin stepping\n)?Note: Dynamic gmin stepping completed} $text {}]
    foreach pattern {
        {(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)^error}
        {(?i)\merror:} {(?i)no such vector} {(?i)measure.*failed}
        {(?i)singular matrix} {(?i)doAnalyses: .*}
    } {
        if {[regexp -line $pattern $checked line]} {
            error "ngspice run $deck failed: $line (see $log)"
        }
    }
    return $text
}

# Deck with every transient's time step, and its maximum step where given,
# at nine tenths
proc sim::finer {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.?tran)\s+(.*)$} $line -> head rest]} {
            set words [regexp -all -inline {\S+} $rest]
            lset words 0 [sim::shorter [lindex $words 0]]
            if {[llength $words] >= 4 && [regexp {^[0-9.]} [lindex $words 3]]} {
                lset words 3 [sim::shorter [lindex $words 3]]
            }
            set line "$head [join $words { }]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc sim::shorter {value} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $value -> number suffix]} {
        error "time step '$value' is not a number"
    }
    return [format %.4g [expr {0.9 * $number}]]$suffix
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

proc sim::write {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Common head of every deck: corner, models, the cells under test.
proc sim::head {title} {
    return "* $title\n.include [sim::header]\n.include [sim::netlist]\n"
}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

# The kit's cell netlists name their FinFETs M..., which ngspice's OSDI
# models refuse, so a renamed copy is written into the run folder.
proc sim::kitcell {cell dir} {
    set source [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_R.sp]
    set fh [open $source r]
    set text [read $fh]
    close $fh

    # the cell and the parasitic sub-circuits of its extracted view
    set lines {}
    set keep 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {$name eq $cell || [string match "PM_${cell}%*" $name]}]
            if {$name eq $cell} {
                set found 1
            }
        }
        if {$keep} {
            # BSIM-CMG takes the fin count, not a drawn width
            if {[regexp {^M\S+\s} $line]} {
                regsub -nocase {\s[Ww]=\S+} "N$line" "" line
            }
            lappend lines $line
            if {[regexp -nocase {^\.ends} $line]} {
                set keep 0
            }
        }
    }
    if {!$found} {
        error "cell $cell is not in $source"
    }
    return [sim::write [file join $dir $cell.spice] "[join $lines \n]\n"]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Only `name = number` lines reach signoff; a figure that is not a finite
# number stops the bench.
proc sim::figure {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "figure $name has no numeric value: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# CPU seconds of a run, from ngspice's own account (rusage in the deck).
proc sim::cpu_seconds {log} {
    if {![regexp {Total (?:analysis|CPU) time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "no CPU time in the ngspice log"
    }
    return $seconds
}

# ------------------------------------------------------------------------------
# Measurement scripts
# ------------------------------------------------------------------------------

# Runs a module of the rebec package and returns its `name = value` lines as
# a dict; a list value holds repeated names in order.
# Runs a tool in the run folder, adding its CPU seconds to cpu.txt; the
# tool's output goes to NAME.log and is returned.
proc sim::timed {name command} {
    set dir [sim::workdir]
    set log [file join $dir $name.log]
    set status [catch {
        exec bash -c "cd '$dir' && TIMEFORMAT='$name %U %S' && \
            { time $command > '$log' 2>&1 ; } 2>> cpu.txt"
    } message]
    set fh [open $log r]
    set text [read $fh]
    close $fh
    if {$status} {
        error "$name failed (see $log): $message"
    }
    return $text
}

proc sim::python {module args} {
    set command [list env PYTHONPATH=$::sim::ROOT python3 -m $module {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "$module failed: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$module printed an unparsed line: $line"
        }
        dict lappend result $name $value
    }
    return $result
}
