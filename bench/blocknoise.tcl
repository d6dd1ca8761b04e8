# ==============================================================================
# blocknoise.tcl  pump, reference edge and output edge noise
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] pump.tcl]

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
    variable period    3.2e-9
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
# the operating point. Returns the frequency, vvirt and the waveform file.
proc blocknoise::ring {band vctrl} {
    variable target
    variable tolerance
    set dir  [sim::workdir]
    set name noise_ring
    set deck [sim::write [file join $dir $name.sp] "[sim::head "free-running ring, band $band, vctrl $vctrl"]
Vdd   vdd   0 pwl(0 0 100p {vdd})
Vss   vss   0 0
Vctrl vctrl 0 $vctrl
[preset::bits $band 1 1 0]
Xring     vctrl band0 band1 band2 band3 vss p0 p1 p2 vvirt vdd vss ring
Xdiv8     p0 vvirt div clk_div vdd vss div8
Xcombiner p0 p1 p2 vvirt comb vdd vss combiner
Xoutbuf   comb clk_out vdd vss outbuf
Cdiv  div     0 1f
Cdivl clk_div 0 5.3f
Cout  clk_out 0 10f
[preset::start "" $vctrl].tran 1.5p 3n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage
wrdata $name.txt v(p0) v(p1) v(p2) v(vvirt) v(comb) v(clk_out)
.endc
.end
"]
    sim::run $dir $deck
    set wave [file join $dir $name.txt]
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

# div's pin edge that reaches the detector's flip-flop with ref_r, from one
# edge on both pins at 1 ns with the detector alone. ref_r also crosses once
# as the supply ramps, which the read skips. The first edge passes
# the replica within 0.5 ps of the later ones (tt), well inside the 2 ps that
# the on-time allows.
proc blocknoise::centre {vctrl level} {
    set dir   [sim::workdir]
    set vdd   [sim::vdd]
    set first 1e-9
    set edges [pump::edges [list $first] $vdd]
    set deck  [sim::write [file join $dir pump_centre.sp] \
        "[pump::zero_deck "detector input skew" high $vdd $edges $edges 1.25e-9 $vctrl $level 0]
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
# first settles the pump's bias and dummy node and the second is read.
proc blocknoise::on_time_run {vctrl level} {
    variable period
    set dir    [sim::workdir]
    set vdd    [sim::vdd]
    set centre [blocknoise::centre $vctrl $level]

    set first 1e-9
    set refs [list $first [expr {$first + $period}]]
    set divs {}
    foreach time $refs {
        lappend divs [expr {$time + $centre}]
    }
    set stop [expr {$first + 1.3 * $period}]
    set name pump_on_time
    set deck [sim::write [file join $dir $name.sp] \
        "[pump::zero_deck "pump on-time, inputs aligned" high $vdd [pump::edges $refs $vdd] \
            [pump::edges $divs $vdd] $stop $vctrl $level]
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
    return [list [file join $dir $name.txt] [expr {$first + 0.5 * $period}]]
}

# ------------------------------------------------------------------------------
# Pump section of the result
# ------------------------------------------------------------------------------

proc blocknoise::pump {vctrl level json} {
    variable period
    set low  [blocknoise::pump_noise low $vctrl]
    set high [blocknoise::pump_noise high $vctrl]
    lassign [blocknoise::on_time_run $vctrl $level] wave start
    return [sim::python rebec.blocknoise pump --low $low --high $high --on-time $wave \
        --vdd [sim::vdd] --period $period --start $start \
        --lpf [file join $::sim::ROOT spice lpf.sp] --res-scale [sim::scale res] --json $json]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    set dir  [sim::workdir]
    set json [file join $dir block_noise.json]
    lassign [blocknoise::point] band vctrl
    set ring [blocknoise::ring $band $vctrl]
    set vvirt [dict get $ring vvirt]
    set figures [blocknoise::pump $vctrl [list $vvirt $vvirt] $json]

    sim::figure band           $band
    sim::figure vctrl_v        $vctrl
    sim::figure ring_ghz       [expr {1e-9 * [dict get $ring frequency]}]
    sim::figure vvirt_v        $vvirt
    dict for {name value} $figures {
        sim::figure $name $value
    }
}
