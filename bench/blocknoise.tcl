# ==============================================================================
# blocknoise.tcl  pump, reference edge and output edge noise
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] noise.tcl]

namespace eval blocknoise {
    # Band and vctrl of 2.5 GHz at each corner, from the ring bench; the
    # ring run below checks the frequency.
    variable operating {
        tt      {5  0.263}
        ss_hot  {1  0.219}
        ff_cold {12 0.326}
    }
    variable target    2.5e9
    variable tolerance 0.01
    variable sweep     "dec 10 1k 10G"

    # Detector edges of the on-time runs: the first at `first`, the next one
    # `spacing` later, each high for half of that
    variable first     0.5e-9
    variable spacing   1.6e-9

    # Edge kicks: offsets over each edge's transition window, the charge of
    # every kick and the runs' largest step. 2 aC moves the edge by about
    # 0.1 ps from the most sensitive node, and three times the charge gave
    # the same h within 1 % (tt). The kick runs hold no band switch, so they take
    # 2 ps outside the cold corner; 1.5 ps moved the reference edge's white
    # term by 2 % at tt for a fifth more CPU.
    variable offsets   20
    variable charge    2e-18
    variable step      2p
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

proc blocknoise::corner {} {
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        return $::env(SIGNOFF_CORNER)
    }
    set process [sim::env REBEC_PROCESS tt]
    switch -- $process {
        tt      { return tt }
        ss      { return ss_hot }
        ff      { return ff_cold }
        default { error "unknown process '$process'" }
    }
}

# REBEC_BAND and REBEC_VCTRL, when both are set, replace the table's point.
proc blocknoise::point {} {
    variable operating
    if {[info exists ::env(REBEC_BAND)] && [info exists ::env(REBEC_VCTRL)]} {
        return [list $::env(REBEC_BAND) $::env(REBEC_VCTRL)]
    }
    set corner [blocknoise::corner]
    if {![dict exists $operating $corner]} {
        error "no operating point for corner $corner; set REBEC_BAND and REBEC_VCTRL"
    }
    return [dict get $operating $corner]
}

# The ring with its loads and no pulser, as in the preset's tuning runs, at
# the operating point. Returns the frequency, vvirt and the waveform file,
# which holds the taps and the output path's nodes for the output edge.
proc blocknoise::ring {band vctrl} {
    variable target
    variable tolerance
    set name noise_ring
    set saved {}
    foreach node [concat p0 p1 p2 vvirt [blocknoise::output_nodes]] {
        lappend saved v($node)
    }
    set wave [preset::free_run $name "free-running ring" $band $vctrl 3n \
        [lsort -unique $saved] "rusage\n"]
    set found [sim::python rebec.preset $wave --vdd [sim::vdd] --frequency-only]
    set frequency [dict get $found frequency]
    if {abs($frequency / $target - 1) > $tolerance} {
        error "ring runs at [format %.4g $frequency] Hz at band $band, vctrl $vctrl"
    }
    return [dict create frequency $frequency vvirt [dict get $found vvirt] wave $wave]
}

# ------------------------------------------------------------------------------
# Pump noise
# ------------------------------------------------------------------------------

# Up and down both on, as in the reset overlap, into vctrl held by a source.
# The current into that source is read through a 1 V/A CCVS. The deck selects
# Sparse 1.3, because .noise fails under KLU.
proc blocknoise::pump_noise {gain vctrl} {
    variable sweep
    set dir  [sim::workdir]
    set vdd  [sim::vdd]
    set name pump_noise_$gain
    set deck [sim::write [file join $dir $name.sp] "[sim::head "pump current noise, up and down on, gain $gain"]
Vdd   vdd     0 $vdd
Vss   vss     0 0
Vout  vout    0 $vctrl
Vread vctrl   vout 0
Hread current 0 Vread 1
[pump::controls [list up "$vdd ac 1" upb 0 dn $vdd dnb 0 hold 0 \
    gain [pump::gain_level $gain $vdd] inj_en $vdd]]
Xcp   up upb dn dnb hold gain inj_en vctrl vdd vss cp
.options sparse
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(current) Vup $sweep
setplot noise1
wrdata $name.txt onoise_spectrum
rusage
.endc
.end
"]
    sim::run $dir $deck
    return [file join $dir $name.txt]
}

# ------------------------------------------------------------------------------
# Pump on-time
# ------------------------------------------------------------------------------

# Rising edges at the given times with 20 ps ramps, each high for half the
# spacing
proc blocknoise::edges {times vdd} {
    variable spacing
    set points {0 0}
    foreach time $times {
        foreach {at level} [list [expr {$time - 10e-12}] 0 [expr {$time + 10e-12}] $vdd \
                                [expr {$time + $spacing / 2 - 10e-12}] $vdd \
                                [expr {$time + $spacing / 2 + 10e-12}] 0] {
            lappend points [format %.6e $at] $level
        }
    }
    return "pwl([join $points { }])"
}

# div's pin edge that reaches the detector's flip-flop with ref_r, from one
# edge on both pins with the detector alone. ref_r also crosses once as the
# supply ramps, which the read skips. The first edge passes the replica
# within 0.5 ps of the later ones (tt), well inside the 2 ps that the
# on-time allows.
proc blocknoise::centre {vctrl level} {
    variable first
    set dir   [sim::workdir]
    set vdd   [sim::vdd]
    set edges [blocknoise::edges [list $first] $vdd]
    set deck  [sim::write [file join $dir pump_centre.sp] \
        "[pump::zero_deck "detector input skew" high $vdd $edges $edges \
            [expr {$first + 0.25e-9}] $vctrl $level 0]
.control
run
rusage
meas tran replica when v(xpfd.ref_r)=[expr {$vdd / 2}] rise=1 from=[expr {$first / 2}]
meas tran divider when v(div)=[expr {$vdd / 2}] rise=1 from=[expr {$first / 2}]
let centre = replica - divider
echo replica_centre = \$&centre
.endc
.end
"]
    set log [sim::run $dir $deck]
    if {![regexp -line {^replica_centre = (\S+)} $log -> centre]} {
        error "no replica centre in the log of $deck"
    }
    return $centre
}

# Two cycles at the high gain with the inputs aligned at the flip-flops; the
# first settles the pump's bias and switch nodes and the second is read.
# The edges come 1.6 ns apart, half the reference period, because every
# node of the detector and the pump settles well within that after a pulse,
# and the run then takes half the CPU.
proc blocknoise::on_time_run {vctrl level} {
    variable first
    variable spacing
    set dir    [sim::workdir]
    set vdd    [sim::vdd]
    set centre [blocknoise::centre $vctrl $level]

    set refs [list $first [expr {$first + $spacing}]]
    set divs {}
    foreach time $refs {
        lappend divs [expr {$time + $centre}]
    }
    set stop [expr {$first + 1.4 * $spacing}]
    set name pump_on_time
    set deck [sim::write [file join $dir $name.sp] \
        "[pump::zero_deck "pump on-time, inputs aligned" high $vdd [blocknoise::edges $refs $vdd] \
            [blocknoise::edges $divs $vdd] $stop $vctrl $level]
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage
wrdata $name.txt v(xpfd.ref_r) v(div) v(up) v(dn)
.endc
.end
"]
    sim::run $dir $deck
    return [list [file join $dir $name.txt] [expr {$first + 0.5 * $spacing}]]
}

# ------------------------------------------------------------------------------
# Pump section of the result
# ------------------------------------------------------------------------------

proc blocknoise::pump {vctrl level json} {
    variable spacing
    set low  [blocknoise::pump_noise low $vctrl]
    set high [blocknoise::pump_noise high $vctrl]
    lassign [blocknoise::on_time_run $vctrl $level] wave start
    return [sim::python rebec.blocknoise pump --low $low --high $high --on-time $wave \
        --vdd [sim::vdd] --period $spacing --start $start --json $json]
}

# ------------------------------------------------------------------------------
# Reduced cells
# ------------------------------------------------------------------------------

# Element lines of a cell's sub-circuit, renamed <cell>_path, less every
# element with a terminal in `drop`, and with the nodes of `tie` (a dict)
# renamed in the rest.
proc blocknoise::reduced {cell drop tie} {
    set fh [open [file join $::sim::ROOT spice $cell.sp] r]
    set text [read $fh]
    close $fh
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        regsub {\s*\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                lappend lines ".subckt ${cell}_path [lrange $words 2 end]"
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            lappend lines ".ends ${cell}_path"
            set inside 0
            continue
        }
        switch -- [string index $first 0] {
            n       { set count 4 }
            c - r   { set count 2 }
            default { error "$cell: no rule for the element '$first'" }
        }
        set nodes [lrange $words 1 $count]
        set keep 1
        foreach node $nodes {
            if {[lsearch -exact $drop $node] >= 0} {
                set keep 0
            }
        }
        if {$keep} {
            set renamed {}
            foreach node $nodes {
                lappend renamed [expr {[dict exists $tie $node] ? [dict get $tie $node] : $node}]
            }
            lappend lines [join [concat [lindex $words 0] $renamed [lrange $words [expr {$count + 1}] end]] " "]
        }
    }
    if {[llength $lines] < 3} {
        error "no sub-circuit $cell in spice/$cell.sp"
    }
    return [join $lines \n]
}

# Nodes of a cell's sub-circuit that are not its ports
proc blocknoise::local_nodes {cell} {
    set fh [open [file join $::sim::ROOT spice $cell.sp] r]
    set text [read $fh]
    close $fh
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "no sub-circuit $cell in spice/$cell.sp"
    }
    set nodes {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^([ncr])\S*\s+(.*)$} $line -> kind rest]} {
            set count [expr {[string tolower $kind] eq "n" ? 4 : 2}]
            foreach node [lrange [regexp -all -inline {\S+} $rest] 0 [expr {$count - 1}]] {
                if {[lsearch -exact $ports $node] < 0 && [lsearch -exact $nodes $node] < 0} {
                    lappend nodes $node
                }
            }
        }
    }
    return $nodes
}

# ------------------------------------------------------------------------------
# Reference edge
# ------------------------------------------------------------------------------

# The pulser's start path, from the reference buffer's input to the
# injection switch's gate. The replica stages past stage 1's input are
# left out, with stage 1's node keeping its floor capacitor, and r3_sharp
# sits at vrep as it does between pulses. The switch is the one of an
# unpowered ring, as the preset run loads the pulser; a drain at exactly
# 0 V makes the matrix singular, so it sits at 1 mV.
set ::blocknoise::reference_path {
    xrefbuf.sq1 xrefbuf.sq2 xrefbuf.inj1 ref_inj
    xpulser.gate xpulser.lead0 xpulser.lead_b xpulser.lead xpulser.pulse inj
}
set ::blocknoise::replica_nodes {
    r2 r3 r4 rp2 rn2 rp3 rn3 rp4 rn4 rt1 rt2 rt3
    rb10 rb11 rb12 rb13 rb20 rb21 rb22 rb23 rb30 rb31 rb32 rb33
}
set ::blocknoise::reference_start 5e-12

# The circuit of a run that starts `shift` into the edge, so that the
# reference ramp (20 ps) may have begun before it
proc blocknoise::reference_circuit {band vrep shift} {
    set vdd   [sim::vdd]
    set start [expr {$::blocknoise::reference_start - $shift}]
    set stop  [expr {$start + 20e-12}]
    if {$start >= 0} {
        set ramp "0 0 $start 0 $stop $vdd"
    } elseif {$stop > 0} {
        set ramp "0 [format %.6f [expr {-$vdd * $start / 20e-12}]] $stop $vdd"
    } else {
        set ramp "0 $vdd"
    }
    return "[blocknoise::reduced pulser $::blocknoise::replica_nodes {r3_sharp vrep}]
Vdd     vdd     0 {vdd}
Vss     vss     0 0
Vrep    vrep    0 $vrep
[preset::levels $band]
Ven     inj_en  0 {vdd}
Vref    ref_src 0 pwl($ramp)
Rref    ref_src ref_in 100
Xrefbuf ref_in ref_pfd ref_inj clk_ref vdd vss refbuf
Xpulser ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss pulser_path
Nswitch dead inj vss vss nmos_lvt nfin=60 delvtrand={mism*agauss(0,sigvt/sqrt(60),1)}
Vdead   dead    0 1m
Cpfd    ref_pfd vss 1f
Cclk    clk_ref vss 2.5f"
}

# Every node's level at the operating point with the reference low, which
# is where the path sits 1.6 ns after the last reference fall.
proc blocknoise::settled {name circuit} {
    set dir  [sim::workdir]
    set deck [sim::write [file join $dir $name.sp] "[sim::head "$name: operating point"]
$circuit
.control
op
print all
.endc
.end
"]
    set log [sim::run $dir $deck]
    set levels {}
    foreach {- node value} [regexp -all -inline -line {^(\S+)\s+=\s+(\S+)\s*$} $log] {
        if {[string first # $node] >= 0 || [string match -nocase *branch* $node]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$name: node $node reads '$value' at the operating point"
        }
        lappend levels "v($node)=$value"
    }
    if {[llength $levels] < 10} {
        error "$name: [llength $levels] node levels at the operating point"
    }
    return ".ic [join $levels { }]"
}

# A real reference edge, 20 ps through 100 ohm, from the settled path. The
# hold circuit keeps the reference source at 0 V; the node behind its
# 100 ohm is held like the rest.
proc blocknoise::reference_edge {band vvirt json} {
    set circuit [list blocknoise::reference_circuit $band $vvirt]
    set start [blocknoise::settled reference_op [{*}$circuit 0]]
    set measure [blocknoise::edge reference_edge $circuit [{*}$circuit 0] $start \
        $::blocknoise::reference_path inj [expr {[sim::vdd] / 2}] \
        $::blocknoise::reference_start 150e-12 3e-12 {}]
    return [sim::python rebec.blocknoise edge --name reference_edge --json $json {*}$measure]
}

# ------------------------------------------------------------------------------
# Output edge
# ------------------------------------------------------------------------------

# The combiner without the divider front-end copies on b and c, which only
# load the taps, and the output buffer, driven by sources that replay the
# ring run's taps and vvirt. For the bias points the taps and vvirt are held
# nodes instead.
set ::blocknoise::output_path {
    xcombiner.abar xcombiner.nca comb xoutbuf.bin xoutbuf.bout xoutbuf.bmid clk_out
}
set ::blocknoise::front_ends {dbtap dbin dbrx dblod dctap dcin dcrx dclod}
set ::blocknoise::output_before 20e-12
set ::blocknoise::output_after  60e-12

# Nodes of the output path that start at the ring run's levels
proc blocknoise::output_nodes {} {
    set nodes [list comb clk_out]
    foreach node [blocknoise::local_nodes combiner] {
        if {[lsearch -exact $::blocknoise::front_ends $node] < 0} {
            lappend nodes xcombiner.$node
        }
    }
    foreach node [blocknoise::local_nodes outbuf] {
        lappend nodes xoutbuf.$node
    }
    return $nodes
}

# The output path with the taps and vvirt replayed from `shift` into the
# window, or with `shift` empty left to be held
proc blocknoise::output_circuit {ring shift} {
    set text "[blocknoise::reduced combiner $::blocknoise::front_ends {}]
Vdd       vdd   0 {vdd}
Vss       vss   0 0
Xcombiner p0 p1 p2 vvirt comb vdd vss combiner_path
Xoutbuf   comb clk_out vdd vss outbuf
Cout      clk_out vss 10f"
    if {$shift ne ""} {
        set replay [file join [sim::workdir] output_sources.inc]
        sim::python rebec.blocknoise replay [dict get $ring wave] --vdd [sim::vdd] \
            --before $::blocknoise::output_before --after $::blocknoise::output_after \
            --shift $shift --out $replay --nodes {*}[blocknoise::output_nodes]
        set fh [open $replay r]
        foreach line [split [read $fh] \n] {
            if {[string match V* $line]} {
                append text \n$line
            }
        }
        close $fh
    }
    return $text
}

# One clk_out rise, the one that p0's rise starts, replayed from the ring
# run, whose levels at the window's start start the path
proc blocknoise::output_edge {ring json} {
    set replay [file join [sim::workdir] output_replay.inc]
    set found [sim::python rebec.blocknoise replay [dict get $ring wave] --vdd [sim::vdd] \
        --before $::blocknoise::output_before --after $::blocknoise::output_after \
        --shift 0 --out $replay --nodes {*}[blocknoise::output_nodes]]
    set fh [open $replay r]
    set start [join [lsearch -inline -all [split [read $fh] \n] .ic*] \n]
    close $fh
    set first [expr {[dict get $found p0_rise] - 15e-12}]
    set measure [blocknoise::edge output_edge [list blocknoise::output_circuit $ring] \
        [blocknoise::output_circuit $ring {}] $start $::blocknoise::output_path clk_out \
        [expr {[sim::vdd] / 2}] $first \
        [expr {$::blocknoise::output_before + $::blocknoise::output_after}] 3e-12 \
        {p0 p1 p2 vvirt}]
    return [sim::python rebec.blocknoise edge --name output_edge --json $json {*}$measure]
}

# ------------------------------------------------------------------------------
# Kicks and bias points of one edge
# ------------------------------------------------------------------------------

# Kicks of every path node at each offset, one transient an offset with the
# quiet copy and a kicked copy a node, so that the copies of one offset
# share its time steps. A single run of every offset would take three times
# the steps (each kick's corners restart the step control) for twenty times
# the copies. Nothing differs before a kick, so each run starts `lead`
# before its kick from a quiet run's levels at that time, which hold their
# nodes through an operating point; from the levels alone, with uic, the
# devices' internal nodes start at 0 V, which moved the quiet edge by up to
# 14 ps.
#
# `circuit` is a command that gives the circuit of a run starting a given
# time into the edge, without start levels, and `start` the .ic lines of the
# edge's start. Every node of the quiet copy is then held at each offset in
# turn, in `hold`, with a noise analysis of each path node. The offsets
# divide the transition window from `first` to the quiet edge's crossing,
# which a probe of `probe` seconds finds; the kick runs stop `margin` after
# it. `held` adds nodes that the kick circuit ties by its own sources but
# `hold` leaves to be held. Returns the arguments of the edge measurement.
proc blocknoise::edge {name circuit hold start path edge level first probe margin held} {
    variable offsets
    variable charge
    set step [sim::step $::blocknoise::step]
    set dir  [sim::workdir]
    set lead 3e-12
    set kick "[{*}$circuit 0]\n$start"
    set found [noise::probe $name $kick $probe $step $edge]
    set nodes [dict get $found nodes]
    foreach node $path {
        if {[lsearch -exact $nodes $node] < 0} {
            error "$name: path node $node is not a node of the circuit"
        }
    }
    set last [dict get [sim::python rebec.blocknoise crossing [dict get $found wave] \
        --node v(xquiet.$edge) --level $level] time]
    set stop [expr {$last + $margin}]
    set quiet [noise::kick_run ${name}_quiet $kick {} $edge $stop $step [concat $nodes $held] {}]
    set levels [dict get $quiet nodes]

    set waves  {}
    set kicks  {}
    set shifts {}
    for {set index 0} {$index < $offsets} {incr index} {
        set time  [expr {$first + ($index + 0.5) * ($last - $first) / $offsets}]
        set shift [expr {max($time - $lead, 0.0)}]
        set text  $kick
        if {$shift > 0} {
            set ic [file join $dir [format %s_start%02d.inc $name $index]]
            sim::python rebec.blocknoise restart $levels --time $shift --out $ic --skip {*}$held
            set fh [open $ic r]
            set text "[{*}$circuit $shift]\n[string trim [read $fh]]"
            close $fh
        }
        set copies {}
        set number 0
        foreach node $path {
            lappend copies k$number $node $charge 0 [list [expr {$time - $shift}]]
            incr number
        }
        set run [noise::kick_run [format %s_kick%02d $name $index] $text $copies $edge \
            [expr {$stop - $shift}] $step [list $edge] {}]
        lappend waves  [dict get $run wave]
        lappend kicks  [dict get $run kicks]
        lappend shifts $shift
    }

    set bias [file join $dir ${name}_bias.txt]
    sim::python rebec.blocknoise bias $levels --out $bias --kicks {*}$kicks --shifts {*}$shifts
    set held_run [noise::hold_run ${name}_hold $hold $bias $path]
    set tables {}
    dict for {node file} [dict get $held_run noise] {
        lappend tables $node=$file
    }
    return [list --edge $edge --level $level --bias $bias --op-levels [dict get $held_run op_v] \
        --op-currents [dict get $held_run op_i] --wave {*}$waves --kicks {*}$kicks \
        --shifts {*}$shifts --noise {*}$tables]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    # cpu.txt is the figure of this run alone
    file delete [file join [sim::workdir] cpu.txt]
    set json [file join [sim::workdir] block_noise.json]
    lassign [blocknoise::point] band vctrl
    set ring  [blocknoise::ring $band $vctrl]
    set vvirt [dict get $ring vvirt]
    set pump  [blocknoise::pump $vctrl [list $vvirt $vvirt] $json]
    set reference [blocknoise::reference_edge $band $vvirt $json]
    set output    [blocknoise::output_edge $ring $json]

    sim::figure band     $band
    sim::figure vctrl_v  $vctrl
    sim::figure ring_ghz [expr {1e-9 * [dict get $ring frequency]}]
    sim::figure vvirt_v  $vvirt
    foreach figures [list $pump $reference $output] {
        dict for {name value} $figures {
            sim::figure $name $value
        }
    }
    sim::figure cpu_s [noise::cpu ""]
}
