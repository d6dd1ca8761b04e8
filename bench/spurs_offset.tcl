# ==============================================================================
# spurs_offset.tcl  PFD zero against the lock point, one mismatch seed
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] pump.tcl]

# The ring deck's step holds a seed near 14 CPU seconds. Against 1.5 ps it
# reads the nominal offset 0.26 ps high (tt), most of it in the divider's lag.
namespace eval spurs::offset {
    variable step        2.5p
    variable pfd_step    2p
    variable first_fall  4
    variable last_fall   6
    variable settle      2
    variable errors      {-10e-12 10e-12}
    variable skews       {-5e-12 5e-12}
    variable pfd_period  3.2e-9
    variable pfd_first   0.3e-9
    variable pfd_lead    0.3e-9
    variable pfd_guess   100e-12
    variable pfd_cycles  4
    variable calibrated  [dict create]
}

# The ring deck's blocks in the order that they take their draws
set ::spurs::offset::ring_cells {refbuf reprail pulser ring div8 combiner outbuf}

# ------------------------------------------------------------------------------
# Mismatch sample
# ------------------------------------------------------------------------------

# ngspice keeps the first `.option seed` that it reads, and the header sets
# one of its own, so the seed goes ahead of the header. The last `.param` of
# a name wins, so mism goes after it. Seed 0 is the part without mismatch.
proc spurs::offset::head {title seed} {
    return "* $title
.option seed=[expr {max($seed, 1)}]
.include [sim::header]
.include [sim::netlist]
.param mism=[expr {$seed > 0 ? 1 : 0}]
"
}

# Text of the netlist and of the files that it includes
proc spurs::offset::netlist_text {} {
    set fh [open [sim::netlist] r]
    set text [read $fh]
    close $fh
    foreach {- path} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?\s*$} $text] {
        set fh [open $path r]
        append text \n [read $fh]
        close $fh
    }
    return $text
}

# Draws of the mismatch sample that the named cells take, one for each
# agauss in their sub-circuits
proc spurs::offset::draws {cells} {
    set counts [dict create]
    set cell ""
    foreach line [split [spurs::offset::netlist_text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
            dict set counts $cell 0
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && ![string match {\**} [string trimleft $line]]} {
            dict incr counts $cell [regexp -all -nocase {agauss\s*\(} $line]
        }
    }
    set total 0
    foreach cell $cells {
        if {![dict exists $counts $cell]} {
            error "cell $cell is not in the netlist"
        }
        incr total [dict get $counts $cell]
    }
    return $total
}

# Every device takes the next draw of the seed in deck order. A deck that
# leaves out blocks of the ring deck takes their draws here, so that each
# device of the part has one sample in every deck and no two devices share
# one.
proc spurs::offset::skips {count} {
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "Rdraw$k draw$k 0 {1k + 0 * agauss(0, 1, 1)}"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Run bookkeeping
# ------------------------------------------------------------------------------

# Records of cpu.txt in the run folder, as name and seconds pairs
proc spurs::offset::cpu_records {} {
    set path [file join [sim::workdir] cpu.txt]
    if {![file exists $path]} {
        return {}
    }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set records {}
    foreach line $lines {
        if {[llength $line] != 3} {
            error "cpu.txt line '$line' is not NAME USER SYSTEM"
        }
        lappend records [lindex $line 0] [expr {[lindex $line 1] + [lindex $line 2]}]
    }
    return $records
}

# CPU seconds of the named decks among the records after the first `from`
# (a run that stalled and ran again has two)
proc spurs::offset::cpu {names from} {
    set total 0.0
    set found {}
    foreach {name seconds} [lrange [spurs::offset::cpu_records] [expr {2 * $from}] end] {
        if {$name in $names} {
            set total [expr {$total + $seconds}]
            lappend found $name
        }
    }
    foreach name $names {
        if {$name ni $found} {
            error "no CPU record of $name in [sim::workdir]"
        }
    }
    return $total
}

proc spurs::offset::cpu_mark {} {
    return [expr {[llength [spurs::offset::cpu_records]] / 2}]
}

proc spurs::offset::measure {args} {
    return [sim::python rebec.offset {*}$args]
}

# ------------------------------------------------------------------------------
# Replica rail and pulser at their operating point
# ------------------------------------------------------------------------------

# vvirt held, reference low. Returns the .ic text of the rail's and the
# pulser's own nodes and vrep; an open bank switch's plate starts at its stage
# node, as preset::rail_start explains.
proc spurs::offset::rail {seed band vvirt} {
    set dir  [sim::workdir]
    set name [format offset_rail_s%02d $seed]
    set deck [sim::write [file join $dir $name.sp] "[spurs::offset::head "replica rail and pulser, seed $seed" $seed]
Vdd      vdd     0 {vdd}
Vss      vss     0 0
Vvirt    vvirt   0 $vvirt
Vref     ref_inj 0 0
Ven      inj_en  0 {vdd}
[preset::levels $band]
[spurs::offset::skips [spurs::offset::draws refbuf]]
Xreprail vvirt vrep vdd vss reprail
Xpulser  ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss pulser
.control
op
print all
.endc
.end
"]
    set log [sim::run $dir $deck]
    if {![regexp -line {^vrep\s*=\s*(\S+)\s*$} $log -> vrep] || ![string is double -strict $vrep]} {
        error "replica rail operating point: no vrep in the log of $deck"
    }
    set nodes [preset::rail_nodes $log]
    set lines {}
    dict for {node value} $nodes {
        if {[regexp {^xpulser\.rb(\d)(\d)$} $node -> stage bit] && !(($band >> $bit) & 1)} {
            set value [dict get $nodes xpulser.r$stage]
        }
        lappend lines "v($node)=$value"
    }
    return [dict create vrep $vrep name $name ic ".ic [join $lines { }]\n"]
}

# ------------------------------------------------------------------------------
# Ring deck: reference buffer, pulser, ring with the IP's loads, divider
# ------------------------------------------------------------------------------

# `start` sets the divider's state. The probe starts its counter at 5, so
# that the divider retimes the fifth fall of p0 (index first_fall, counted
# from 0); from all-zero it retimes the second and the tenth. Under mismatch
# the other TSPC nodes, left at 0 V, let some parts start at another count,
# so each seed's deck starts every divider node at the nominal probe's level
# a quarter period after its fall first_fall + 3. The count then runs as
# from that fall on, and the deck's fall first_fall is retimed.
proc spurs::offset::ring_circuit {band vctrl vvirt vrep rail_ic start} {
    return "[preset::bits $band 1 1 0]
.param tref=1
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vctrl vctrl 0 $vctrl
Vref  ref_src 0 pulse(0 {vdd} {tref} 20p 20p 100n 200n)
Rref  ref_src ref_in 100
[blocks::loaded_ring inj][spurs::offset::start $vctrl $vrep $vvirt $start]$rail_ic$start"
}

# preset::start, less the divider's receiver input where `start` sets the
# divider: its coupling capacitor must start at the tap's level in the same
# state.
proc spurs::offset::start {vctrl vrep vvirt start} {
    set text [preset::start {} $vctrl $vrep $vvirt]
    if {[string match {*v(xdiv8.rxin)=*} $start]} {
        regsub {v\(xdiv8\.rxin\)=\S+\s*} $text {} text
    }
    return $text
}

# One ngspice run with a transient for each reference time in `trefs`;
# returns the waveform files.
proc spurs::offset::ring_runs {name title circuit trefs stop {saved {}}} {
    variable step
    set dir [sim::workdir]
    set ring_step [sim::step $step]
    if {$saved eq {}} {
        set saved "v(p0) v(inj) v(vdd) v(vvirt) v(vrep) v(div) v(ref_src) v(ref_pfd)"
    }
    set control ""
    set files {}
    foreach tref $trefs {
        set file [format %s_%02d.txt $name [llength $files]]
        append control "alterparam tref = [format %.6e $tref]\nreset\n"
        append control "tran $ring_step [format %.6e $stop] 0 $ring_step uic\n"
        append control "wrdata $file $saved\n"
        lappend files [file join $dir $file]
    }
    set deck [sim::write [file join $dir $name.sp] "$title$circuit
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
${control}rusage time
.endc
.end
"]
    sim::run $dir $deck
    return $files
}

# .ic text of the named run's node voltages at `at`, as rebec.offset state
# selects them
proc spurs::offset::state {wave at path args} {
    set found [spurs::offset::measure state $wave --vdd [sim::vdd] --at $at --out $path {*}$args]
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return [list $text $found]
}

# ------------------------------------------------------------------------------
# PFD deck: reference pin, reference copy, flip-flops, pump into a held vctrl
# ------------------------------------------------------------------------------

# Rising edges of 25 ps at the given times, each held for half a period
proc spurs::offset::edges {times period} {
    set vdd [sim::vdd]
    set points {0 0}
    foreach time $times {
        set rise [expr {$time - 12.5e-12}]
        set fall [expr {$time + $period / 2 - 12.5e-12}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + 25e-12}]] $vdd \
            [format %.6e $fall] $vdd [format %.6e [expr {$fall + 25e-12}]] 0
    }
    return "pwl([join $points { }])"
}

# The copy's receiver input, coupled through 10 fF and biased through 1 Mohm,
# sags by about 80 mV over each 1.6 ns half of the reference period, and a
# start at the mean of its low phase (as preset::start sets it) put ref_r
# 0.9 ps late against the periodic state at the first edge, 0.2 ps at the
# fourth (tt). It starts where the periodic state has it `before` ahead of a
# rising edge: with the tap's step 0.9 vrep at the input, the input pulled to
# vdd through the resistor while the tap is low and to 0 V while it is high,
# and e = exp(-T/2 / RC), the input starts each low half at
# (vdd e - 0.9 vrep) / (1 + e).
proc spurs::offset::receiver_start {vrep before} {
    variable pfd_period
    set vdd  [sim::vdd]
    set tau  [expr {1e6 * [sim::scale res] * 10e-15 * [sim::scale cap] / 0.9}]
    set half [expr {exp(-0.5 * $pfd_period / $tau)}]
    set low  [expr {($vdd * $half - 0.9 * $vrep) / (1 + $half)}]
    set gone [expr {0.5 * $pfd_period - $before}]
    return [format %.6f [expr {$vdd - ($vdd - $low) * exp(-$gone / $tau)}]]
}

# Reference edges at `refs` and div edges at `divs`, from `start`: the lines
# that set the deck's first state. The reference stays high for half of the
# 3.2 ns period, because the pump draws a small current while it is high,
# which is part of the zero. div passes a copy of the divider's output gate
# and driver, as in pump::zero_deck, with no mismatch of its own, because it
# is bench drive.
proc spurs::offset::pfd_deck {name seed vctrl vrep refs divs stop supply start saved uic} {
    variable pfd_period
    variable pfd_step
    set dir [sim::workdir]
    set vdd [sim::vdd]
    set draws [expr {[spurs::offset::draws $::spurs::offset::ring_cells] - [spurs::offset::draws refbuf]}]
    set deck [sim::write [file join $dir $name.sp] "[spurs::offset::head "PFD-and-pump zero, seed $seed" $seed]
Vdd   vdd    0 $supply
Vss   vss    0 0
Vrep  vrep_s 0 $vrep
Rrep  vrep_s vrep 10
Vctrl vctrl  0 $vctrl
Vref  ref_s  0 [spurs::offset::edges $refs $pfd_period]
Rref  ref_s  ref_in 100
Xrefbuf ref_in ref ref_inj clk_ref vdd vss refbuf
Cinj  ref_inj 0 1f
Cclk  clk_ref 0 2.5f
[spurs::offset::skips $draws]
Xpfd  ref div vrep up upb dn dnb vdd vss pfd
Xcp   up upb dn dnb hold gain inj_en vctrl vdd vss cp
Xlpf  vctrl gain inj_en hold vdd vss lpf
Vdiv  div_s  0 [spurs::offset::edges $divs $pfd_period]
Rdiv  div_s  div_in 100
Ndrive_gp divb_in div_in  vdd vdd pmos_lvt nfin=4
Ndrive_gn divb_in div_in  vss vss nmos_lvt nfin=4
Ndrive_p  div     divb_in vdd vdd pmos_lvt nfin=6
Ndrive_n  div     divb_in vss vss nmos_lvt nfin=6
[pump::controls [list hold 0 gain $vdd inj_en $vdd]]
$start
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran [sim::step $pfd_step] [format %.6e $stop] 0 [sim::step $pfd_step][expr {$uic ? " uic" : ""}]
wrdata $name.txt $saved
rusage time
.endc
.end
"]
    sim::run $dir $deck
    return [file join $dir $name.txt]
}

# Nodes that a source holds, which take no initial condition; the draw
# resistors' nodes sit at 0 V and take none either
set ::spurs::offset::held {vdd vss vrep_s vrep vctrl ref_s div_s hold_s gain_s inj_en_s}

# The nominal part from the supply ramp, as pump::zero_deck starts, through
# pfd_cycles reference cycles with div on ref_r. The first cycle opens a long
# pump pulse, because the copy's start-up edge sets the reference flip-flop,
# and the pump and its dummy node take the next two to settle. Returns every
# node's voltage pfd_first ahead of the last edge and the source skew that
# puts div on ref_r.
#
# Each seed's deck starts from its operating point with these as nodesets,
# and the receiver's input held there. From the deck's own operating point
# the solver went through gmin stepping, where the copy's switch gate load
# (all terminals on vss) gave singular matrices, and the periodic state
# taken as .ic under uic left the devices' internal nodes at 0 V, whose
# first step rang in the held vctrl's current for the whole run.
proc spurs::offset::pfd_state {vctrl vrep} {
    variable pfd_period
    variable pfd_first
    variable pfd_guess
    variable pfd_cycles
    set vdd   [sim::vdd]
    set first 0.6e-9
    set refs {}
    set divs {}
    for {set k 0} {$k < $pfd_cycles} {incr k} {
        lappend refs [expr {$first + $k * $pfd_period}]
        lappend divs [expr {$first + $k * $pfd_period + $pfd_guess}]
    }
    set at [expr {[lindex $refs end] - $pfd_first}]
    set start ".ic v(xpfd.rxin_r)=[spurs::offset::receiver_start $vrep $first]"
    append start " v(xcp.dummy)=$vctrl v(xlpf.zero)=$vctrl"
    set wave [spurs::offset::pfd_deck offset_pfd_state 0 $vctrl $vrep $refs $divs \
        [expr {$at + 5e-12}] "pwl(0 0 100p $vdd)" $start all 1]
    lassign [spurs::offset::state $wave $at [file join [sim::workdir] offset_pfd_state.ic] \
        --after [expr {$first + 1.5 * $pfd_period}] \
        --held {*}$::spurs::offset::held xpfd.rxin_r --skip-prefix draw] text found
    set receiver [dict get [spurs::offset::measure state $wave --vdd $vdd --at $at \
        --out [file join [sim::workdir] offset_pfd_receiver.ic] --keep xpfd.rxin_r] nodes]
    set fh [open [file join [sim::workdir] offset_pfd_receiver.ic] r]
    set held [read $fh]
    close $fh
    return [dict create start "[string map {.ic .nodeset} $text]$held" \
        centre [expr {$pfd_guess - 1e-12 * [dict get $found skew_ps]}]]
}

# Charge window after a ref_r edge: past the reference's fall, where the
# pump's current while the reference is high ends
proc spurs::offset::pfd_span {} {
    return [expr {0.5 * $::spurs::offset::pfd_period + $::spurs::offset::pfd_lead}]
}

# Two cycles from the periodic state, div `skews` about `centre` after ref_r
proc spurs::offset::pfd {name seed vctrl vrep state centre} {
    variable pfd_period
    variable pfd_first
    variable pfd_lead
    variable skews
    set refs {}
    set divs {}
    foreach skew $skews {
        set time [expr {$pfd_first + [llength $refs] * $pfd_period}]
        lappend refs $time
        lappend divs [expr {$time + $centre + $skew}]
    }
    set stop [expr {[lindex $refs end] + [spurs::offset::pfd_span] + 0.2e-9}]
    set wave [spurs::offset::pfd_deck $name $seed $vctrl $vrep $refs $divs $stop [sim::vdd] \
        [dict get $state start] "v(ref) v(xpfd.ref_r) v(div) i(vctrl)" 0]
    return [spurs::offset::measure pfd $wave --vdd [sim::vdd] --lead $pfd_lead \
        --span [spurs::offset::pfd_span]]
}

# ------------------------------------------------------------------------------
# Nominal timing
# ------------------------------------------------------------------------------

# Once for each operating point, on the part without mismatch: the ring's
# free-running falls and the pulse delay from a probe whose pulse comes after
# the falls that the runs use, the divider's state, the rail's operating
# point, the PFD deck's periodic state, and its zero, about which each seed's
# div edges are placed.
proc spurs::offset::calibrate {band vctrl level} {
    variable calibrated
    variable first_fall
    variable last_fall
    variable settle
    set key "$band $vctrl $level"
    if {[dict exists $calibrated $key]} {
        return [dict get $calibrated $key]
    }
    lassign $level vvirt vrep
    set vdd [sim::vdd]
    set mark [spurs::offset::cpu_mark]
    set period [expr {1.0 / 2.5e9}]
    set rail [spurs::offset::rail 0 $band $vvirt]

    set snap [expr {$first_fall + 3}]
    set edge [expr {($snap + 1.5) * $period}]
    set counter ".ic v(xdiv8.q1)=$vdd v(xdiv8.q2)=0 v(xdiv8.q3)=$vdd\n"
    set probe [lindex [spurs::offset::ring_runs offset_probe \
        [spurs::offset::head "offset probe, band $band, vctrl $vctrl" 0] \
        [spurs::offset::ring_circuit $band $vctrl $vvirt $vrep [dict get $rail ic] $counter] \
        [list $edge] [expr {$edge + $period}] all] 0]
    set timing [spurs::offset::measure probe $probe --vdd $vdd --edge $edge \
        --first $first_fall --last $last_fall --snap $snap]
    if {[dict get $timing index] != $first_fall} {
        error "the probe's divider retimes fall [dict get $timing index], not $first_fall"
    }
    lassign [spurs::offset::state $probe [dict get $timing snapshot] \
        [file join [sim::workdir] offset_divider.ic] --keep-prefix xdiv8.] divider

    set pfd [spurs::offset::pfd_state $vctrl $vrep]
    set zero [spurs::offset::pfd offset_pfd_centre 0 $vctrl $vrep $pfd [dict get $pfd centre]]
    dict set pfd centre [expr {[dict get $pfd centre] + 1e-12 * [dict get $zero zero_ps]}]

    set fall [dict get $timing fall]
    set result [dict create \
        fall    $fall \
        delay   [dict get $timing delay] \
        period  [dict get $timing period] \
        stop    [expr {$fall + ($settle + 0.4) * [dict get $timing period]}] \
        vrep_op [dict get $rail vrep] \
        divider $divider \
        pfd     $pfd \
        cpu     [spurs::offset::cpu [list [dict get $rail name] offset_probe offset_pfd_state \
            offset_pfd_centre] $mark]]
    dict set calibrated $key $result
    return $result
}

# ------------------------------------------------------------------------------
# One seed
# ------------------------------------------------------------------------------

# The PFD-and-pump zero against the injection lock point of one mismatch
# sample at 2.5 GHz (band, vctrl and the settled vvirt and vrep `level` of
# the part without mismatch), in ps, with its parts:
#   start_ps  pulse start after the reference edge at the PFD pin
#   lag_ps    div's rise after the injected p0 fall
#   lock_ps   lock point, p0's free-running fall less the pulse start
#   copy_ps   ref_r after the PFD pin, the reference copy's delay
#   zero_ps   div less ref_r at zero pump charge
# offset_ps = start + lag + lock - copy - zero, the sign of blocks::offset_ps.
# beta, vrep before the reference edge (vrep_v) and the seed's CPU seconds
# (cpu_s) come with them; seed 0 is the part without mismatch.
# The lock point comes from two pulsed runs 10 ps either side of the nominal
# pulse start, by the secant to zero correction. Each run is read against its
# own free-running falls carried forward at their last period, in place of a
# run without the pulse. Over seeds 1 to 20 (tt) that and 2 settled periods
# in place of 4 moved the lock point by 0.08 ps and the offset by 0.12 ps at
# most, and cut a seed from about 22 to 14 CPU seconds. vrep starts at the
# preset run's level moved by the seed's rail offset at its operating point,
# and the PFD deck holds it there.
proc spurs::offset::run {seed band vctrl level} {
    variable errors
    set nominal [spurs::offset::calibrate $band $vctrl $level]
    lassign $level vvirt vrep
    set tag [format s%02d $seed]
    set mark [spurs::offset::cpu_mark]

    set rail [spurs::offset::rail $seed $band $vvirt]
    set start [expr {$vrep + [dict get $rail vrep] - [dict get $nominal vrep_op]}]
    set trefs [lmap error $errors {
        expr {[dict get $nominal fall] - $error - [dict get $nominal delay]}
    }]
    set files [spurs::offset::ring_runs offset_ring_$tag \
        [spurs::offset::head "offset ring deck, seed $seed, band $band, vctrl $vctrl" $seed] \
        [spurs::offset::ring_circuit $band $vctrl $vvirt $start [dict get $rail ic] \
            [dict get $nominal divider]] \
        $trefs [dict get $nominal stop]]
    set ring [spurs::offset::measure ring --vdd [sim::vdd] --settle $::spurs::offset::settle \
        {*}$files]

    set pfd [spurs::offset::pfd offset_pfd_$tag $seed $vctrl $start [dict get $nominal pfd] \
        [dict get $nominal pfd centre]]

    set parts [list --start=[dict get $ring start_ps] --lag=[dict get $ring lag_ps] \
        --lock=[dict get $ring lock_ps] --copy=[dict get $pfd copy_ps] \
        --zero=[dict get $pfd zero_ps]]
    set offset [spurs::offset::measure offset {*}$parts]
    set result [dict create seed $seed offset_ps [dict get $offset offset_ps]]
    foreach name {start_ps lag_ps lock_ps beta vrep_v} {
        dict set result $name [dict get $ring $name]
    }
    foreach name {copy_ps zero_ps} {
        dict set result $name [dict get $pfd $name]
    }
    dict set result cpu_s [spurs::offset::cpu [list [dict get $rail name] offset_ring_$tag \
        offset_pfd_$tag] $mark]
    return $result
}
