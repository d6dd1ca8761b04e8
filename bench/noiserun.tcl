# ==============================================================================
# noiserun.tcl  free-running ring noise at the 2.5 GHz operating point
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] ringnoise.tcl]

set tref [expr {1.0 / 312.5e6}]

# ------------------------------------------------------------------------------
# Operating point, as the model bench finds it
# ------------------------------------------------------------------------------

set found [preset::find 2.5e9 $tref]
set band  [dict get $found band]
set vctrl [dict get $found vctrl]
set level [list [dict get $found run vvirt] [dict get $found run vrep]]
sim::figure band    $band
sim::figure vctrl_v $vctrl
sim::figure vvirt_v [lindex $level 0]

# ------------------------------------------------------------------------------
# Ring noise
# ------------------------------------------------------------------------------

set json [noise::ring $band $vctrl $level]
puts "record: $json"
