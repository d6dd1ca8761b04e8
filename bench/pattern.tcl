# ==============================================================================
# pattern.tcl  output edges moved by one injected pulse
# ==============================================================================

namespace eval pattern {}

# Both runs end 8.75 ring periods after the reference edge, which covers the
# pulser's delay, up to two output periods from the injected fall to its rise
# at clk_out, and 23 output periods after that rise.
set ::pattern::after_periods 8.75

# ------------------------------------------------------------------------------
# Pulsed run and its quiet twin
# ------------------------------------------------------------------------------

# The correction runs' deck with clk_out written, one ngspice run for both.
# The quiet twin keeps the same reference edge, so that the edge's own kick
# and the pulser's draw drop out of the difference.
proc pattern::runs {name band vctrl level tref stop} {
    set dir [sim::workdir]
    set control ""
    set files {}
    foreach {run inject} {pulsed 1 quiet 0} {
        set file ${name}_$run.txt
        append control "alterparam tref = $tref\nalterparam inject = $inject\nreset\n"
        append control "tran 1.5p $stop 0 1.5p uic\n"
        append control "wrdata $file v(p0) v(inj) v(vdd) v(vvirt) v(vrep) v(ref_src) v(clk_out)\n"
        append control "rusage time\n"
        lappend files [file join $dir $file]
    }
    blocks::ring_deck $name $band $vctrl $level $control
    return $files
}

# ------------------------------------------------------------------------------
# Displacement of the output edges
# ------------------------------------------------------------------------------

# One pulse at `error_ps` against the lock point, placed on the probe's
# fall as the correction runs place theirs, with the correction's own probe,
# since the deck and its start are the same. Returns the shift of each of the
# 24 rises of clk_out from the injected edge on, pulsed less quiet, less the
# step that the pulse leaves, in ps.
proc pattern::displacement {name band vctrl level frequency lock_ps error_ps probe} {
    set period [expr {1.0 / $frequency}]
    set edge   [expr {$::blocks::probe_periods * $period}]
    set share [format %.6f [expr {1e-12 * ($lock_ps + $error_ps) * $frequency}]]
    set tref  [dict get [sim::python rebec.ring targets --probe $probe --probe-edge $edge \
        --first [blocks::pulsed_fall $frequency] $share] tref]
    set stop  [expr {$tref + $::pattern::after_periods * $period}]
    lassign [pattern::runs ${name}_pattern $band $vctrl $level $tref $stop] pulsed quiet
    foreach file [list $pulsed $quiet] {
        blocks::start_rail $file
    }
    set result [sim::python rebec.pattern --pulsed $pulsed --quiet $quiet]
    set shifts [dict get $result edge_shift_ps]
    if {[llength $shifts] != 24} {
        error "pattern run gave [llength $shifts] edge shifts"
    }
    return $shifts
}
