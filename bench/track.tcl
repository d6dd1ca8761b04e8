# ==============================================================================
# track.tcl  tracking loop margins and bandwidth from block runs
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] pump.tcl]

source [file join [file dirname [info script]] operating.tcl]

# ------------------------------------------------------------------------------
# Injection strength near the lock point
# ------------------------------------------------------------------------------

# The margins are taken at zero error, so the curve needs only the points
# that bracket the lock point (down to -12 ps) for its slope.
set shares     {-0.05 -0.025 -0.01 0.0 0.01}
set correction [blocks::correction track $band $vlock $level 2.5e9 $shares]

# ------------------------------------------------------------------------------
# Pump and park
# ------------------------------------------------------------------------------

set currents [pump::currents]
set park     [pump::park]

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# The PFD zero and the kicks do not enter the loop gain at zero error, so
# this bench leaves them at zero; the model bench measures them.
lassign [blocks::tuning_points $band] tuned_vctrl tuned_freq
set params [file join $dir track_params.json]
blocks::write_params $params [dict create \
    bands [dict create $band [list $tuned_vctrl $tuned_freq]] window [list $low $high] \
    injection [dict create nominal [dict get $correction table]] \
    currents $currents park $park \
    zero_low_ps 0 zero_high_ps 0 offset_ps 0 kick_rise_ps 0 kick_fall_ps 0]
set model [sim::python rebec.model figures $params --band $band \
    --pump [file join $dir pump_currents.txt]]

sim::figure window_low_v  $low
sim::figure window_high_v $high
sim::figure start_rail_mv $::blocks::start_rail_mv
foreach name {band vctrl_v kvco_ghz_per_v kvco_low_ghz_per_v kvco_high_ghz_per_v beta
              icp_low_ua icp_high_ua icp_low_at_low_end_ua icp_high_at_low_end_ua
              icp_low_at_high_end_ua icp_high_at_high_end_ua pm_on_deg pm_off_deg
              bw_on_mhz_min bw_on_mhz_max bw_off_mhz tau_on_ns} {
    sim::figure $name [dict get $model $name]
}
