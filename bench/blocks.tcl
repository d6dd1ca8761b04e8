# ==============================================================================
# blocks.tcl  block runs that fit the loop model
# ==============================================================================

namespace eval blocks {}

# ------------------------------------------------------------------------------
# Control window
# ------------------------------------------------------------------------------

# vmon's trips on a rising ramp, less 10 mV a side. The solver stalls at a trip
# unless vctrl moves slowly there (0.3 mV/ns, gear), so the ramp is slow only
# across a band from 25 mV below to 30 mV above each ladder tap and fast
# between them; the trips lie 1 to 9 mV above the taps in every corner. The
# measurement fails unless the ramp is slow for 30 ns either side of a trip.
# The step is 8 ps, because at 10 ps this ramp stalled at the high trip at
# ff_cold.
set ::blocks::vmon_taps   {0.214 0.671}
set ::blocks::vmon_below  0.025
set ::blocks::vmon_above  0.030
set ::blocks::vmon_slow   0.3e6
set ::blocks::vmon_fast   5e6
set ::blocks::vmon_settle 30e-9
set ::blocks::vmon_step   8p

proc blocks::vmon_ramp {vdd} {
    set bands {}
    foreach tap $::blocks::vmon_taps {
        lappend bands [expr {$tap * $vdd - $::blocks::vmon_below}] \
            [expr {$tap * $vdd + $::blocks::vmon_above}]
    }
    set time  10e-9
    set level 0.1
    set points [list 0 $level $time $level]
    set slow 0
    foreach target $bands {
        set rate [expr {$slow ? $::blocks::vmon_slow : $::blocks::vmon_fast}]
        set time [expr {$time + ($target - $level) / $rate}]
        set level $target
        lappend points [format %.6g $time] [format %.6g $level]
        set slow [expr {!$slow}]
    }
    return [list "pwl([join $points { }])" $time]
}

# Returns the window dict and the run's CPU seconds.
proc blocks::window {name title} {
    set dir [sim::workdir]
    lassign [blocks::vmon_ramp [sim::vdd]] ramp stop
    set deck [sim::write [file join $dir $name.sp] "[sim::head $title]
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vc    vctrl 0 $ramp
Xvmon vctrl vlow vhigh vdd vss vmon
.options method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran $::blocks::vmon_step [format %.6g $stop] 0 $::blocks::vmon_step
wrdata $name.txt v(vctrl) v(vlow) v(vhigh) v(vdd)
rusage time
.endc
.end
"]
    set log [sim::run $dir $deck]
    set window [sim::python rebec.ring window --slow-rate $::blocks::vmon_slow \
        --settle $::blocks::vmon_settle [file join $dir $name.txt]]
    return [list $window [sim::cpu_seconds $log]]
}

# ------------------------------------------------------------------------------
# Loaded ring with its pulser
# ------------------------------------------------------------------------------

# The ring carries every load it has in the IP (divider, combiner and output
# buffer). The reference is one rising edge at tref; with inject = 0 the
# pulser still runs, but its pulse is kept off p0, which gives the drift of
# the reference edge alone. vvirt and vrep start at `level`, the pair of
# levels that the preset run settled to.
proc blocks::ring_circuit {band vctrl level} {
    lassign $level vvirt vrep
    return "[preset::bits $band 1 1 0]
.param tref=1 inject=1
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vctrl vctrl 0 $vctrl
Vref  ref_src 0 pulse(0 {vdd} {tref} 20p 20p 100n 200n)
Rref  ref_src ref_in 100
Rinj  inj inj_ring {inject > 0.5 ? 1m : 1t}
Rquiet inj_ring vss {inject > 0.5 ? 1t : 1m}
[blocks::loaded_ring inj_ring][preset::start {} $vctrl $vrep $vvirt][preset::rail_start {} $vvirt $band]"
}

# Reference buffer, pulser and rail, and the ring with every load it has in
# the IP; `inj` is the ring's injection node.
proc blocks::loaded_ring {inj} {
    return "Xrefbuf   ref_in ref_pfd ref_inj clk_ref vdd vss refbuf
Xreprail  vvirt vrep vdd vss reprail
Xpulser   ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss pulser
Xring     vctrl band0 band1 band2 band3 $inj p0 p1 p2 vvirt vdd vss ring
Xdiv8     p0 vvirt div clk_div vdd vss div8
Xcombiner p0 p1 p2 vvirt comb vdd vss combiner
Xoutbuf   comb clk_out vdd vss outbuf
Cpfd  ref_pfd 0 1f
Cclk  clk_ref 0 2.5f
Cdiv  div     0 1f
Cdivl clk_div 0 5.3f
Cout  clk_out 0 10f
"
}

# Two 64-fin tap buffers on each tap, each into 10 fF, for the benches that
# stand them in for the divider's and the combiner's inputs
proc blocks::tap_loads {} {
    return {.subckt bench_tap a y vvirt vss
Nmp y a vvirt vvirt pmos_lvt nfin=64
Nmn y a vss   vss   nmos_lvt nfin=64
.ends bench_tap
Xtap0a p0 y0a vvirt vss bench_tap
Xtap0b p0 y0b vvirt vss bench_tap
Xtap1a p1 y1a vvirt vss bench_tap
Xtap1b p1 y1b vvirt vss bench_tap
Xtap2a p2 y2a vvirt vss bench_tap
Xtap2b p2 y2b vvirt vss bench_tap
Cy0a y0a vss {10f*cap_scale}
Cy0b y0b vss {10f*cap_scale}
Cy1a y1a vss {10f*cap_scale}
Cy1b y1b vss {10f*cap_scale}
Cy2a y2a vss {10f*cap_scale}
Cy2b y2b vss {10f*cap_scale}}
}

# One ngspice run with a tran for each reference edge time in `times`.
proc blocks::runs {name band vctrl level times inject stop_after} {
    set dir [sim::workdir]
    set control ""
    set files {}
    set index 0
    foreach time $times {
        set file [format %s_%02d.txt $name $index]
        append control "alterparam tref = $time\nalterparam inject = $inject\nreset\n"
        append control "tran 1.5p [expr {$time + $stop_after}] 0 1.5p uic\n"
        append control "wrdata $file v(p0) v(inj) v(vdd) v(vvirt) v(vrep) v(div) v(ref_src)\nrusage time\n"
        lappend files [file join $dir $file]
        incr index
    }
    blocks::ring_deck $name $band $vctrl $level $control
    foreach file $files {
        blocks::start_rail $file
    }
    return $files
}

# The loaded ring's deck with the given control lines, run and counted
proc blocks::ring_deck {name band vctrl level control} {
    set dir [sim::workdir]
    set deck [sim::write [file join $dir $name.sp] "[sim::head "$name, band $band, vctrl $vctrl"]
[blocks::ring_circuit $band $vctrl $level]
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
$control
.endc
.end
"]
    blocks::count_cpu [sim::run $dir $deck]
}

set ::blocks::cpu 0.0

# ------------------------------------------------------------------------------
# Replica rail at the reference edge
# ------------------------------------------------------------------------------

# Every run that measures the pulse must start with vrep settled on vvirt.
# |vrep - vvirt| is read over the last whole period of p0 before the
# reference edge, as the ring bench reads it, and the worst is kept for the
# bench's figure.
set ::blocks::start_rail_mv 0.0

proc blocks::start_rail {file} {
    set offset [dict get [sim::python rebec.ring start-rail $file] start_rail_mv]
    puts "start rail [file tail $file]: |vrep - vvirt| = [format %.3f $offset] mV"
    set ::blocks::start_rail_mv [expr {max($::blocks::start_rail_mv, $offset)}]
    return $offset
}

proc blocks::count_cpu {log} {
    foreach {- seconds} [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $log] {
        set ::blocks::cpu [expr {$::blocks::cpu + $seconds}]
    }
}

# ------------------------------------------------------------------------------
# Injection correction curve
# ------------------------------------------------------------------------------

# A probe run puts one pulse after 15 ring periods; its free-running falls set
# the reference edge for each wanted phase error (a share of the period). The
# probe stops 0.4 ns after its edge, once the pulse has started, and the other
# runs 5.75 periods after theirs, a period past the fall that the shift is read
# at. The pulses fall on the sixth fall, about 2 ns in, because the ring's and
# the rail's start moves vrep by a few mV for up to 1.6 ns, and the probe runs
# long enough for the divider's lag to be read on a fall from there on, which
# may be seven falls later. Returns beta, the lock point and slopes, the
# replica drift, and the table.
set ::blocks::first_fall   5
set ::blocks::probe_periods 15.0

# A ring faster than 2.5 GHz takes its pulses on a later fall, no earlier in
# time than the sixth at 2.5 GHz, because at 2.67 GHz the sixth fall left
# vrep 1.0 mV off vvirt (tt).
proc blocks::pulsed_fall {frequency} {
    set scaled [expr {int(ceil($::blocks::first_fall * $frequency / 2.5e9 - 1e-6))}]
    return [expr {max($::blocks::first_fall, $scaled)}]
}

proc blocks::correction {name band vctrl level frequency shares} {
    set period [expr {1.0 / $frequency}]
    set edge   [expr {$::blocks::probe_periods * $period}]
    set probe  [lindex [blocks::runs ${name}_probe $band $vctrl $level [list $edge] 1 0.4e-9] 0]
    set first  [blocks::pulsed_fall $frequency]
    set quiet_at [dict get [sim::python rebec.ring targets --probe $probe \
        --probe-edge $edge --first $first 0.0] tref]
    set targets [sim::python rebec.ring targets --probe $probe --probe-edge $edge \
        --first $first {*}$shares]
    set runs  [blocks::runs ${name}_pulsed $band $vctrl $level [dict get $targets tref] 1 \
        [expr {5.75 * $period}]]
    set quiet [lindex [blocks::runs ${name}_quiet $band $vctrl $level [list $quiet_at] 0 \
        [expr {5.75 * $period}]] 0]
    set table [file join [sim::workdir] ${name}_correction.txt]
    set result [sim::python rebec.ring correction --free $probe --quiet $quiet \
        --table $table {*}$runs]
    dict set result table $table
    dict set result probe $probe
    return $result
}

# The divider's edge follows p0's fall, which the pulse sharpens in lock, so
# its lag is read on an injected fall: the first retimed fall from the
# correction runs' pulse fall on takes a pulse at the lock point. p0 is read at the mid-level that the
# lock point is read at. Returns the lag in ps, and prints it beside the
# free-running lag of the same fall, with a tag before the unit where given.
proc blocks::div_lag {name band vctrl level frequency correction {tag ""}} {
    set period [expr {1.0 / $frequency}]
    set probe  [dict get $correction probe]
    set vdd    [sim::vdd]
    set free   [sim::python rebec.preset $probe --vdd $vdd --retimed-after 0 \
        --first [blocks::pulsed_fall $frequency]]
    set share  [format %.6f [expr {1e-12 * [dict get $correction lock_ps] * $frequency}]]
    set tref   [dict get [sim::python rebec.ring targets --probe $probe \
        --probe-edge [expr {$::blocks::probe_periods * $period}] --first [dict get $free index] \
        $share] tref]
    set run [lindex [blocks::runs ${name}_retimed $band $vctrl $level [list $tref] 1 \
        [expr {1.5 * $period}]] 0]
    set injected [sim::python rebec.preset $run --vdd $vdd \
        --retimed-after [expr {[dict get $free fall] - 0.25 * $period}]]
    set lag [expr {1e12 * [dict get $injected lag]}]
    set tag [expr {$tag eq "" ? "" : "_$tag"}]
    sim::figure div_lag_free${tag}_ps [expr {1e12 * [dict get $free lag]}]
    sim::figure div_lag${tag}_ps $lag
    return $lag
}

# ------------------------------------------------------------------------------
# Model parameter file
# ------------------------------------------------------------------------------

proc blocks::json_list {values} {
    set items {}
    foreach value $values {
        lappend items [format %.9g $value]
    }
    return "\[[join $items {, }]\]"
}

# Columns of a correction table as error_ps and shift_ps lists.
proc blocks::curve {table} {
    set fh [open $table r]
    gets $fh
    set error {}
    set shift {}
    while {[gets $fh line] >= 0} {
        if {[llength $line] < 2} {
            continue
        }
        lappend error [lindex $line 0]
        lappend shift [lindex $line 1]
    }
    close $fh
    if {[llength $error] < 3} {
        error "correction table $table has [llength $error] points"
    }
    return [dict create error_ps $error shift_ps $shift]
}

# Filter capacitors at this corner, as C1,C2 for the measurements
proc blocks::filter_caps {} {
    set scale [sim::scale cap]
    return [format %.6e,%.6e [expr {50e-12 * $scale}] [expr {2e-12 * $scale}]]
}

# Tuning points of one band that the preset search has run
proc blocks::tuning_points {band} {
    set vctrl {}
    set freq {}
    foreach key [lsort [dict keys $::preset::done "$band *"]] {
        lappend vctrl [lindex $key 1]
        lappend freq [dict get $::preset::done $key frequency]
    }
    return [list $vctrl $freq]
}

# JSON text of nested sections: each section is a list of name, kind, value,
# where kind is number, list or section.
proc blocks::json {items {indent "  "}} {
    set lines {}
    foreach {name kind value} $items {
        switch $kind {
            number  { set text [format %.9g $value] }
            string  { set text "\"$value\"" }
            list    { set text [blocks::json_list $value] }
            section { set text [blocks::json $value "$indent  "] }
            default { error "unknown JSON kind $kind" }
        }
        lappend lines "$indent\"$name\": $text"
    }
    return "\{\n[join $lines ",\n"]\n[string range $indent 2 end]\}"
}

# The model's parameter file. fields holds: bands (band to {vctrl freq}
# lists), window, injection (nominal, low and high to a correction table;
# a missing end takes the nominal table), currents (pump::currents), park
# (pump::park), zero_low_ps, zero_high_ps, offset_ps, kick_rise_ps and
# kick_fall_ps, and where measured offset_low_ps, offset_high_ps,
# edge_displacement_ps and its _low_ps and _high_ps ends (24 values each,
# pattern::displacement), and optionally f_ref (312.5 MHz if left out).
proc blocks::write_params {path fields} {
    set fref 312.5e6
    if {[dict exists $fields f_ref]} {
        set fref [dict get $fields f_ref]
    }
    set bands {}
    dict for {band points} [dict get $fields bands] {
        lassign $points vctrl freq
        lappend bands $band section [list vctrl list $vctrl freq list $freq]
    }
    set injection {}
    set tables [expr {[dict exists $fields injection] ? [dict get $fields injection] : {}}]
    foreach name [expr {[dict size $tables] ? {nominal low high} : {}}] {
        set table [expr {[dict exists $tables $name] ? [dict get $tables $name]
                                                     : [dict get $tables nominal]}]
        set curve [blocks::curve $table]
        lappend injection $name section [list error_ps list [dict get $curve error_ps] \
            shift_ps list [dict get $curve shift_ps]]
    }
    set currents [dict get $fields currents]
    set park [dict get $fields park]
    set items [list \
        corner    string [sim::env SIGNOFF_CORNER [sim::env REBEC_PROCESS tt]] \
        f_ref     number $fref \
        ratio     number 8 \
        res_scale number [sim::scale res] \
        cap_scale number [sim::scale cap] \
        vdd       number [sim::vdd] \
        tuning    section [list window list [dict get $fields window] bands section $bands] \
        pump      section [list \
            i_up_low  number [expr {1e-6 * [dict get $currents icp_up_low_ua]}] \
            i_dn_low  number [expr {1e-6 * [dict get $currents icp_dn_low_ua]}] \
            i_up_high number [expr {1e-6 * [dict get $currents icp_up_high_ua]}] \
            i_dn_high number [expr {1e-6 * [dict get $currents icp_dn_high_ua]}] \
            zero_low_ps  number [dict get $fields zero_low_ps] \
            zero_high_ps number [dict get $fields zero_high_ps]] \
        filter    section [list \
            r1 number [dict get $fields filter r1] \
            c1 number [dict get $fields filter c1] \
            c2 number [dict get $fields filter c2] \
            r_bypass number [dict get $fields filter r_bypass]] \
        park      section [list level_v number [dict get $park park_level_v] \
            time_ns number [dict get $park park_ns]] \
        offset_ps number [dict get $fields offset_ps] \
        kicks     section [list rise_ps number [dict get $fields kick_rise_ps] \
            fall_ps number [dict get $fields kick_fall_ps]]]
    foreach name {offset_low_ps offset_high_ps} {
        if {[dict exists $fields $name]} {
            lappend items $name number [dict get $fields $name]
        }
    }
    if {[llength $injection]} {
        lappend items injection section $injection
    }
    foreach name {edge_displacement_ps edge_displacement_low_ps edge_displacement_high_ps} {
        if {[dict exists $fields $name]} {
            lappend items $name list [dict get $fields $name]
        }
    }
    sim::write $path "[blocks::json $items]\n"
    return $path
}

# PFD zero against the lock point, in ps: the divider edge at lock less the
# reference edge at the PFD pin, less the pin skew of zero pump charge. The
# divider's lag `lag_ps` is the injected fall's (blocks::div_lag).
proc blocks::offset_ps {preset lock_ps zero_ps lag_ps} {
    set path [expr {1e12 * ([dict get $preset inj_delay] - [dict get $preset ref_delay]) + $lag_ps}]
    return [expr {$path + $lock_ps - $zero_ps}]
}
