# ==============================================================================
# logic.tcl  sequencer synthesis, reset test and cocotb bench
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]

cd $::sim::ROOT

set dir     [sim::workdir]
set sources [lsort [glob [file join $::sim::ROOT rtl *.sv]]]

proc figure_of {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name in the output"
    }
    return $value
}

foreach tool {yosys iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "missing tool: $tool"
    }
}

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# Yosys's own latch and warning counts; slang reports its elaboration
# warnings on one summary line.
set script [file join $dir synth.ys]
sim::write $script "read_slang [join $sources]
synth -top rebec_ctrl
tee -o [file join $dir synth_stat.txt] stat
"
sim::timed synth "TMPDIR=/tmp yosys -q -l '[file join $dir synth.full.log]' -s '$script'"
set fh [open [file join $dir synth.full.log] r]
set text [read $fh]
close $fh
set fh [open [file join $dir synth_stat.txt] r]
set stat [read $fh]
close $fh
if {![regexp {Build succeeded: (\d+) errors, (\d+) warnings} $text -> errors slang_warnings]} {
    error "no slang build summary in the Yosys log"
}
if {![regexp {(\d+)\s+cells\M} $stat -> cells]} {
    error "no cell count in the Yosys statistics"
}
set warnings [expr {$slang_warnings + [regexp -all -line {^Warning:} $text]}]
set latches  [regexp -all -nocase {\$_?DLATCH} $stat]
sim::figure synth_cells    $cells
sim::figure synth_warnings $warnings
sim::figure synth_latches  $latches

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

set vvp [file join $dir reset.vvp]
sim::timed reset_build "iverilog -g2012 -o '$vvp' [join $sources] '[file join $::sim::ROOT bench logic reset_tb.sv]'"
set text [sim::timed reset "vvp -n '$vvp'"]
set samples [figure_of $text reset_samples]
if {$samples < 1000} {
    error "reset test checked $samples cycles"
}
sim::figure unknown_outputs [figure_of $text unknown_outputs]

# ------------------------------------------------------------------------------
# Reference watch over divider ratios
# ------------------------------------------------------------------------------

set vvp [file join $dir ref_watch.vvp]
sim::timed ref_watch_build "iverilog -g2012 -o '$vvp' [join $sources] '[file join $::sim::ROOT bench logic ref_watch_tb.sv]'"
set text [sim::timed ref_watch "vvp -n '$vvp'"]
if {[figure_of $text watch_runs] != 8} {
    error "reference watch test ran [figure_of $text watch_runs] of 8 ratios"
}
set watch_misses 0
foreach name {watch_false_trips watch_missed_stops watch_stuck_losses} {
    incr watch_misses [figure_of $text $name]
}
sim::figure ref_watch_misses  $watch_misses
sim::figure ref_watch_edges   [figure_of $text watch_worst_edges]

# ------------------------------------------------------------------------------
# Sequencer cases around the loop model
# ------------------------------------------------------------------------------

set records [file join $dir logic_cases.jsonl]
file delete $records
sim::timed cocotb "env PYTHONPATH='$::sim::ROOT' python3 -m rebec.logic run '[file join $dir cocotb]' '$records'"
set misses [file join $dir logic_misses.txt]
set summary [sim::python rebec.logic summary $records --misses $misses]
set fh [open $misses r]
foreach line [split [string trim [read $fh]] \n] {
    if {$line ne ""} {
        puts "missed check: $line"
    }
}
close $fh

# Yosys's warnings and latches, and the watch test's misses, count as
# failed cases of the bench
set failures [expr {[dict get $summary failures] + ($warnings > 0) + ($latches > 0)
                    + ($watch_misses > 0)}]
sim::figure failures $failures
foreach name {out_of_band_flagged lock_us_min lock_us_max railed_spur_dbc
              aperture_lock_us_min aperture_lock_us_median aperture_lock_us_max
              ref_lost_edges_max ref_lost_ns_max ref_relock_us_max} {
    sim::figure $name [dict get $summary $name]
}
