# ==============================================================================
# model.tcl  block runs at the corner and the fitted loop model
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] pattern.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] ringnoise.tcl]
source [file join [file dirname [info script]] blocknoise.tcl]

set settle 1
source [file join [file dirname [info script]] operating.tcl]

# two points either side of lock points down to -12 ps
set shares {-0.07 -0.05 -0.025 -0.01 0.0 0.01 0.025 0.05}
set correction [blocks::correction nominal $band $vlock $level 2.5e9 $shares]
set div_lag    [blocks::div_lag nominal $band $vlock $level 2.5e9 $correction]

# ------------------------------------------------------------------------------
# Band map for the lock from reset
# ------------------------------------------------------------------------------

# Bands 0 and 15, the nominal band and the middle of the wider gap between
# them give every band's period at the window's centre as a cubic in the
# code, and the nominal band's curve gives each band's window ends. A slow
# band runs long enough for four of its periods after the start, guessed
# from a period linear in the code through bands 0 and the nominal one.
set codes [lsort -integer -unique [list 0 $band 15]]
if {$band - 0 >= 15 - $band} {
    lappend codes [expr {$band / 2}]
} else {
    lappend codes [expr {($band + 15 + 1) / 2}]
}
set codes [lsort -integer -unique $codes]
if {[llength $codes] != 4} {
    error "band map: bands $codes"
}
set centre [lindex $ends 1]
set measured [list "$band:[join [lmap vctrl $ends {preset::frequency $band $vctrl $tref}] ,]"]
set fastest [expr {1.0 / [preset::frequency 0 $centre $tref]}]
set nominal [expr {1.0 / [preset::frequency $band $centre $tref]}]
foreach code $codes {
    if {$code == $band} {
        continue
    }
    set guess [expr {$fastest + ($nominal - $fastest) * $code / max($band, 1)}]
    set stop  [format %.3gn [expr {max(3.0, 1e9 * (1.2e-9 + 4.4 * $guess))}]]
    lappend measured "$code:[preset::frequency $code $centre $tref $stop]"
}

# ------------------------------------------------------------------------------
# Pump, filter park, the PFD zero and the logic load's move
# ------------------------------------------------------------------------------

set currents [pump::currents]
set park     [pump::park]

# PFD zero against the lock point in each gain state, from the pin skew of
# zero pump charge (replica delay plus the skew after the replica)
set preset  [dict get $found run]
set lock_ps [dict get $correction lock_ps]
set delay   [pump::replica_delay $vlock $level]
set rail    $::blocks::start_rail_mv
foreach gain {low high} {
    set zero [pump::zero $gain $vlock $level $delay]
    set rail [expr {max($rail, abs([dict get $zero zero_start_rail_${gain}_mv]))}]
    set pin($gain) [expr {[dict get $zero replica_delay_${gain}_ps] + [dict get $zero zero_${gain}_ps]}]
    set offset($gain) [blocks::offset_ps $preset $lock_ps $pin($gain) $div_lag]
}

# The same preset run with clk_ref and clk_div bare: the PFD zero moves by
# the change of the divider edge against the reference edge at the PFD.
set bare [preset::run $band $vlock $tref 0]
set move [expr {1e12 * (([dict get $preset div_delay] - [dict get $preset ref_delay])
    - ([dict get $bare div_delay] - [dict get $bare ref_delay]))}]

# ------------------------------------------------------------------------------
# Range ends: 250 MHz into 2.0 GHz and 333 MHz into 2.67 GHz
# ------------------------------------------------------------------------------

# Each end gets its own band and vctrl, a correction curve of four pulses
# 5 and 15 ps either side of the nominal lock point, the divider's lag and
# the PFD-and-pump zero with gain high at its own reference period. The
# ring bench holds the three lock points within 2 ps of each other, and four
# points read lock and beta for an end lock up to 5 ps off the nominal one.
# The band search shares its tuning runs with the 2.5 GHz search.
proc range_end {end frequency tag lock_ps} {
    set period [expr {8.0 / $frequency}]
    set found  [preset::find $frequency $period 1]
    set band   [dict get $found band]
    set vctrl  [dict get $found vctrl]
    set level  [list [dict get $found run vvirt] [dict get $found run vrep]]
    set shares {}
    foreach step {-15 -5 5 15} {
        lappend shares [format %.6f [expr {1e-12 * ($lock_ps + $step) * $frequency}]]
    }
    set correction [blocks::correction $end $band $vctrl $level $frequency $shares]
    set lag  [blocks::div_lag $end $band $vctrl $level $frequency $correction $end]
    set zero [pump::zero high $vctrl $level "" $period $tag]
    set pin  [expr {[dict get $zero replica_delay_high_${tag}_ps] + [dict get $zero zero_high_${tag}_ps]}]
    set lock [dict get $correction lock_ps]
    return [dict create band $band vctrl $vctrl level $level frequency $frequency \
        lock_ps $lock beta [dict get $correction beta] table [dict get $correction table] \
        probe [dict get $correction probe] \
        offset_ps [blocks::offset_ps [dict get $found run] $lock $pin $lag] \
        start_rail_mv [expr {abs([dict get $zero zero_start_rail_high_${tag}_mv])}]]
}

set range [dict create]
set range_tables [dict create]
set range_offsets [dict create]
foreach end {low high} frequency {2.0e9 2.6667e9} tag {250mhz 333mhz} {
    set found_end [range_end $end $frequency $tag $lock_ps]
    dict set range $end $found_end
    dict set range_tables $end [dict get $found_end table]
    dict set range_offsets offset_${end}_ps [dict get $found_end offset_ps]
    set rail [expr {max($rail, $::blocks::start_rail_mv, [dict get $found_end start_rail_mv])}]
    sim::figure band_$end        [dict get $found_end band]
    sim::figure vctrl_${end}_v   [dict get $found_end vctrl]
    sim::figure lock_ps_$end     [dict get $found_end lock_ps]
    sim::figure beta_$end        [dict get $found_end beta]
    sim::figure offset_${end}_ps [dict get $found_end offset_ps]
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# Kicks: the rising edge's drift from the quiet run; the falling edge's is
# left at zero, because the ring bench holds every edge's kick under 0.3 ps
# over whole reference periods (row kick).
lassign [blocks::tuning_points $band] tuned_vctrl tuned_freq
set params [file join $dir model_params.json]
set fields [dict create \
    bands [dict create $band [list $tuned_vctrl $tuned_freq]] window [list $low $high] \
    injection [dict merge [dict create nominal [dict get $correction table]] $range_tables] \
    currents $currents park $park filter [pump::filter $vlock] \
    zero_low_ps $pin(low) zero_high_ps $pin(high) offset_ps $offset(high) \
    kick_rise_ps [dict get $correction drift_ps] kick_fall_ps 0 {*}$range_offsets]
blocks::write_params $params $fields
set model [sim::python rebec.model figures $params --band $band \
    --pump [file join $dir pump_currents.txt]]

# ------------------------------------------------------------------------------
# Reference spur: the injected edge
# ------------------------------------------------------------------------------

# One pulse at the model's steady pre-pulse error beside its quiet twin gives
# the displacement of each output edge, which the spur estimate adds to the
# drift ramp.
set shifts [pattern::displacement nominal $band $vlock $level 2.5e9 $lock_ps \
    [dict get $model steady_error_ps] [dict get $correction probe]]
dict set fields edge_displacement_ps $shifts
dict for {end found_end} $range {
    dict set fields edge_displacement_${end}_ps [pattern::displacement $end \
        [dict get $found_end band] [dict get $found_end vctrl] [dict get $found_end level] \
        [dict get $found_end frequency] [dict get $found_end lock_ps] \
        [dict get $model steady_error_${end}_ps] [dict get $found_end probe]]
}
set rail [expr {max($rail, $::blocks::start_rail_mv)}]
blocks::write_params $params $fields
set model [dict merge $model [sim::python rebec.model spur $params]]
sim::figure edge_shift0_ps [lindex $shifts 0]
sim::figure edge_shift1_ps [lindex $shifts 1]

# ------------------------------------------------------------------------------
# Lock from reset: the sequencer RTL around this corner's model
# ------------------------------------------------------------------------------

set cases [file join $dir lock]
file mkdir $cases
file copy -force $params [file join $cases model_params_$corner.json]
sim::python rebec.model bandmap {*}$measured --out [file join $cases band_map_$corner.toml] \
    --corner $corner --window $low $high --park-level [dict get $park park_level_v] \
    --park-tau-ns [dict get $park park_tau_ns]
set text [sim::timed lock "env PYTHONPATH='$::sim::ROOT' python3 -m rebec.logic lock \
    '[file join $cases build]' '[file join $cases lock_cases.jsonl]' --cases '$cases' \
    --corner $corner --traces '$cases'"]
set locks [regexp -all -inline -line {^lock_\w+ = \S+$} $text]
if {[llength $locks] != 6} {
    error "lock run printed [llength $locks] of its 6 figures"
}
foreach line $locks {
    regexp {^(\w+) = (\S+)$} $line -> name value
    sim::figure $name $value
}

# ------------------------------------------------------------------------------
# Random jitter: block noise through the model
# ------------------------------------------------------------------------------

# The ring's noise free-running at the operating point, and the pump's and
# both edges' at the free-running ring's vvirt; the model shapes each by
# the loop with injection on and sums them at the output.
set ring_noise  [noise::ring $band $vlock $level]
set block_noise [file join $dir block_noise.json]
set free        [blocknoise::ring $band $vlock]
set vvirt_free  [dict get $free vvirt]
foreach figures [list \
        [blocknoise::pump $vlock [list $vvirt_free $vvirt_free] $block_noise] \
        [blocknoise::reference_edge $band $vvirt_free $block_noise] \
        [blocknoise::output_edge $free $block_noise]] {
    dict for {name value} $figures {
        sim::figure $name $value
    }
}
set jitter [sim::python rebec.model jitter $params --band $band \
    --pump [file join $dir pump_currents.txt] --ring $ring_noise --blocks $block_noise \
    --temperature [sim::env SIGNOFF_TEMP [sim::env REBEC_TEMP 25]] \
    --plot [file join $dir phase_noise.png] --title "Rebec $corner, injection on (model estimate)"]
dict for {name values} $jitter {
    foreach value $values {
        sim::figure $name $value
    }
}

set model [dict remove $model park_ns]

sim::figure window_low_v       $low
sim::figure window_high_v      $high
sim::figure offset_ps          $offset(high)
sim::figure offset_low_gain_ps $offset(low)
sim::figure pfd_zero_move_ps   $move
sim::figure start_rail_mv      $rail
dict for {name values} $model {
    foreach value $values {
        sim::figure $name $value
    }
}
