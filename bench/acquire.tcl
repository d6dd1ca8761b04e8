# ==============================================================================
# acquire.tcl  injection-off tracking loop and park from block runs
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] pump.tcl]

set settle 0
source [file join [file dirname [info script]] operating.tcl]

# ------------------------------------------------------------------------------
# Pump and park
# ------------------------------------------------------------------------------

set currents [pump::currents]
set park     [pump::park]

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# With injection off the loop gain at zero error reads neither the
# correction curve nor the PFD zero and the kicks, which stay at zero here;
# the model bench measures them.
lassign [blocks::tuning_points $band] tuned_vctrl tuned_freq
set params [file join $dir acquire_params.json]
blocks::write_params $params [dict create \
    bands [dict create $band [list $tuned_vctrl $tuned_freq]] window [list $low $high] \
    currents $currents park $park filter [pump::filter $vlock] \
    zero_low_ps 0 zero_high_ps 0 offset_ps 0 kick_rise_ps 0 kick_fall_ps 0]
set model [sim::python rebec.model acquisition $params --band $band \
    --pump [file join $dir pump_currents.txt]]

sim::figure window_low_v  $low
sim::figure window_high_v $high
dict for {name values} $model {
    foreach value $values {
        sim::figure $name $value
    }
}
