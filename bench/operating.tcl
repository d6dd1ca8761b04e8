# ==============================================================================
# operating.tcl  control window and the 2.5 GHz operating point
# ==============================================================================

set dir    [sim::workdir]
set vdd    [sim::vdd]
set corner [sim::env SIGNOFF_CORNER tt]
set fref   312.5e6
set tref   [expr {1.0 / $fref}]

# ------------------------------------------------------------------------------
# Control window
# ------------------------------------------------------------------------------

lassign [blocks::window vmon "vmon trip points"] window seconds
set ::blocks::cpu [expr {$::blocks::cpu + $seconds}]
set low  [dict get $window window_low_v]
set high [dict get $window window_high_v]

# ------------------------------------------------------------------------------
# Ring tuning and injection at 2.5 GHz
# ------------------------------------------------------------------------------

set ends  [list $low [expr {0.5 * ($low + $high)}] $high]
# A bench that pulses the ring sets settle, for the levels the pulses start at.
set found [preset::find 2.5e9 $tref $settle]
set band  [dict get $found band]
set vlock [dict get $found vctrl]
if {$settle} {
    set level [list [dict get $found run vvirt] [dict get $found run vrep]]
}
set ends [lmap vctrl $ends {format %.4f $vctrl}]
foreach vctrl $ends {
    preset::frequency $band $vctrl $tref
}
