# ==============================================================================
# model.tcl  block runs at the corner and the fitted loop model
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] ports.tcl]

set dir    [sim::workdir]
set vdd    [sim::vdd]
set corner [sim::env SIGNOFF_CORNER tt]
set fref   312.5e6
set tref   [expr {1.0 / $fref}]

# ------------------------------------------------------------------------------
# Control window
# ------------------------------------------------------------------------------

# vmon's own trips on a slow ramp, less 10 mV a side, as in the ring bench
set deck [sim::write [file join $dir vmon.sp] "[sim::head {model: vmon trip points}]
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vc    vctrl 0 pwl(0 0.1 100n 0.1 1.6u 0.55)
Xvmon vctrl vlow vhigh vdd vss vmon
.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10p 1.6u 0 10p
wrdata vmon.txt v(vctrl) v(vlow) v(vhigh) v(vdd)
rusage time
.endc
.end
"]
blocks::count_cpu [sim::run $dir $deck]
set window [sim::python rebec.ring window [file join $dir vmon.txt]]
set low  [dict get $window window_low_v]
set high [dict get $window window_high_v]

# ------------------------------------------------------------------------------
# Ring tuning and injection at 2.0, 2.5 and 2.67 GHz
# ------------------------------------------------------------------------------

set ends  [list $low [expr {0.5 * ($low + $high)}] $high]
set bands {}
set injection {}
foreach name {nominal low high} fring {2.5e9 2.0e9 2.6667e9} {
    set found [preset::find $fring [expr {8.0 / $fring}]]
    set band  [dict get $found band]
    set vlock [dict get $found vctrl]
    dict set operating $name [dict create band $band vctrl $vlock found $found]

    # both window ends of the nominal band, for Kvco where the loop can sit
    if {$name eq "nominal"} {
        foreach vctrl $ends {
            preset::frequency $band [format %.4f $vctrl] [expr {8.0 / $fring}]
        }
    }
    lappend bands $band

    # The range ends take a fine pass about the nominal lock point, as a
    # share of their own period.
    set shares {-0.05 -0.025 -0.01 0.0 0.01 0.025 0.05}
    if {$name ne "nominal"} {
        set centre [expr {1e-12 * [dict get $injection nominal lock_ps] * $fring}]
        set shares {}
        foreach step {-3 -2 -1 0 1 2 3} {
            lappend shares [format %.5f [expr {$centre + 0.01 * $step}]]
        }
    }
    dict set injection $name [blocks::correction $name $band $vlock $fring $shares]
}

# band ends at the window middle
foreach band {0 15} {
    preset::frequency $band 0.31 $tref
    lappend bands $band
}

# ------------------------------------------------------------------------------
# Pump, filter park and the PFD zero
# ------------------------------------------------------------------------------

set currents [pump::currents]
set park     [pump::park]
# The logic's load here is its equivalent (one flip-flop and the same charge
# a rising edge on each port), because the sixteen extracted kit flip-flops
# of the full load cost over ten CPU minutes; `make ports` runs the full one.
set move     [ports::load_move [dict get $operating nominal band] \
    [dict get $operating nominal vctrl] 0 3.2e-9 3 equivalent]

# PFD zero against the lock point in each gain state, from the pin skew of
# zero pump charge (replica delay plus the skew after the replica)
set preset  [dict get $operating nominal found run]
set lock_ps [dict get $injection nominal lock_ps]
set delay [pump::replica_delay]
foreach gain {low high} {
    set zero [pump::zero $gain $delay]
    set pin($gain) [expr {[dict get $zero replica_delay_${gain}_ps] + [dict get $zero zero_${gain}_ps]}]
    set offset($gain) [blocks::offset_ps $preset $lock_ps $pin($gain)]
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

set tuned [dict create]
foreach band [lsort -integer -unique $bands] {
    lassign [blocks::tuning_points $band] vctrl freq
    if {[llength $vctrl] >= 3} {
        dict set tuned $band [list $vctrl $freq]
    }
}
set tables [dict create]
foreach name {nominal low high} {
    dict set tables $name [dict get $injection $name table]
}
set params [file join $dir model_params.json]
blocks::write_params $params [dict create bands $tuned window [list $low $high] \
    injection $tables currents $currents park $park \
    zero_low_ps $pin(low) zero_high_ps $pin(high) offset_ps $offset(high) \
    kick_rise_ps [dict get $injection nominal drift_ps] kick_fall_ps 0]
set model [sim::python rebec.model figures $params --band [dict get $operating nominal band]]

sim::figure window_low_v  $low
sim::figure window_high_v $high
foreach name {nominal low high} {
    sim::figure ${name}_band    [dict get $operating $name band]
    sim::figure ${name}_beta    [dict get $injection $name beta]
    sim::figure ${name}_lock_ps [dict get $injection $name lock_ps]
}
sim::figure offset_ps          $offset(high)
sim::figure offset_low_gain_ps $offset(low)
sim::figure pfd_zero_move_ps   [dict get $move pfd_zero_move_ps]
dict for {name values} [dict remove $model park_ns] {
    foreach value $values {
        sim::figure $name $value
    }
}
sim::figure block_cpu_s $::blocks::cpu
