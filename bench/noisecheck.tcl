# ==============================================================================
# noisecheck.tcl  kick linearity and the ring's left-out nodes
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] ringnoise.tcl]

# The ring run's record at the same corner gives vvirt's ISF
if {[llength $argv] != 1 || ![file exists [lindex $argv 0]]} {
    error "usage: noisecheck.tcl ring_noise.json (the ring run's record)"
}
set record [file normalize [lindex $argv 0]]

set dir  [sim::workdir]
set tref [expr {1.0 / 312.5e6}]
set step [sim::step 1.5p]

set found  [preset::find 2.5e9 $tref]
set band   [dict get $found band]
set vctrl  [dict get $found vctrl]
set vvirt  [dict get $found run vvirt]
set period [expr {1.0 / [preset::frequency $band $vctrl $tref]}]
set mid    [format %.6f [expr {0.5 * $vvirt}]]
set circuit [noise::ring_circuit $band $vctrl $vvirt]

# ------------------------------------------------------------------------------
# Kicks
# ------------------------------------------------------------------------------

# p0 at half, once and twice the charge, stage 0's stack midpoints, and the
# plates of its lowest band bit that is on and of the lowest that is off
for {set bit 0} {$bit < 4} {incr bit} {
    set state [expr {($band >> $bit) & 1}]
    if {![info exists plate($state)]} {
        set plate($state) b0$bit
    }
}
set q $::noise::charge
set kicked [list p0_half p0 [expr {0.5 * $q}] p0 p0 $q p0_double p0 [expr {2 * $q}] \
    mn0 xring.mn0 $q mp0 xring.mp0 $q $plate(1) xring.$plate(1) $q $plate(0) xring.$plate(0) $q]

set probe [noise::probe noise_check $circuit $::noise::first_kick $step $::noise::edges]
set settle [dict get $::noise::settle tap]
set plan [sim::python rebec.isf schedule [dict get $probe wave] --edge {*}$::noise::edges --level $mid \
    --period $period --count $::noise::tap_phases --settle $settle --margin $::noise::margin]
set copies {}
foreach {label node charge} $kicked {
    lappend copies $label $node $charge $settle [dict get $plan time]
}
set stop [expr {[dict get $plan start] + ([dict get $plan cycles] + 0.25) * $period}]
set run [noise::kick_run noise_check_kicks $circuit $copies $::noise::edges [format %.6e $stop] $step \
    [dict get $probe nodes]]

dict for {name values} [sim::python rebec.isf linearity [dict get $run wave] \
        --kicks [dict get $run kicks] --edge {*}$::noise::edges --level $mid --reference p0] {
    sim::figure $name $values
}

# ------------------------------------------------------------------------------
# Stage 0 device by device
# ------------------------------------------------------------------------------

# Each device's channel noise weighed by the ISF difference of its drain and
# source, against the weight that the ring run's node sum over p0, p1, p2 and
# vvirt gives it
set devices [list xring.nmn0b:p0:xring.mn0 xring.nmn0a:xring.mn0:vss \
    xring.nmp0b:p0:xring.mp0 xring.nmp0a:xring.mp0:vvirt xring.ninj0:p0:vss \
    xring.nsw0[string index $plate(1) end]:xring.$plate(1):vss \
    xring.nsw0[string index $plate(0) end]:xring.$plate(0):vss \
    xring.nhead:vvirt:vdd xring.nbase:vvirt:vdd]
set names {}
foreach device $devices {
    lappend names [lindex [split $device :] 0]
}
set sensed [list p0 xring.mn0 xring.mp0 vvirt xring.$plate(1) xring.$plate(0)]

set bias [file join $dir noise_check_bias.txt]
sim::python rebec.isf bias [dict get $run nodes] --edge p0 --level $mid \
    --points $::noise::bias_count --out $bias
set hold [noise::hold_run noise_check_hold $circuit $bias $sensed $names]
set shares {}
dict for {node path} [dict get $hold devices] {
    lappend shares $node=$path
}
dict for {name values} [sim::python rebec.isf devices [dict get $run wave] \
        --kicks [dict get $run kicks] --edge {*}$::noise::edges --level $mid --bias $bias \
        --op-levels [dict get $hold op_v] --op-currents [dict get $hold op_i] \
        --shares {*}$shares --device {*}$devices --counted p0 p1 p2 vvirt --record $record] {
    sim::figure $name $values
}
sim::figure check_cpu_s [noise::cpu noise_check]
