# ==============================================================================
# spurs.tcl  mismatch run of the output path and injection timing
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] spurs_output.tcl]
source [file join [file dirname [info script]] spurs_offset.tcl]

set dir    [sim::workdir]
set corner [sim::env SIGNOFF_CORNER tt]
set fref   312.5e6
set tref   [expr {1.0 / $fref}]

# Seeds 1 to 20 in the sign-off; make spurs100 sets REBEC_SPUR_SEEDS=100.
set first [sim::env REBEC_SPUR_FIRST 1]
set count [sim::env REBEC_SPUR_SEEDS 20]
if {![string is integer -strict $first] || ![string is integer -strict $count] || $count < 1} {
    error "seeds: first '$first', count '$count'"
}

# ------------------------------------------------------------------------------
# Nominal operating point
# ------------------------------------------------------------------------------

# Found once without mismatch; every seed starts from it, so that a seed's
# figures show its own mismatch and not a search of its own.
set found [preset::find [expr {8 * $fref}] $tref 1]
set band  [dict get $found band]
set vlock [dict get $found vctrl]
set level [list [dict get $found run vvirt] [dict get $found run vrep]]

# ------------------------------------------------------------------------------
# Seeds
# ------------------------------------------------------------------------------

set records [file join $dir seeds.jsonl]
set fh [open $records w]
for {set seed $first} {$seed < $first + $count} {incr seed} {
    set output [spurs::output::run $seed $band $vlock $level]
    set offset [spurs::offset::run $seed $band $vlock $level]
    dict set output output_cpu_s [dict get $output cpu_s]
    dict set offset offset_cpu_s [dict get $offset cpu_s]
    set record [dict remove [dict merge $output $offset] cpu_s seed]
    set fields [list "\"seed\": $seed"]
    dict for {name value} $record {
        if {![string is double -strict $value]} {
            error "seed $seed: $name reads '$value'"
        }
        lappend fields [format {"%s": %.9g} $name $value]
    }
    puts $fh "\{[join $fields {, }]\}"
    flush $fh
}
close $fh

# ------------------------------------------------------------------------------
# Worst over the seeds
# ------------------------------------------------------------------------------

sim::figure preset_band    $band
sim::figure preset_vctrl_v $vlock
dict for {name values} [sim::python rebec.mismatch $records --seeds $count] {
    foreach value $values {
        sim::figure $name $value
    }
}
