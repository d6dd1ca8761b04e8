# ==============================================================================
# split.tcl  settling run on fitted models, then transistor segments
# ==============================================================================

# Sourced by loop.tcl, whose block runs, model parameters and deck procs it
# uses. The settling run puts the bench models of bench/models around a ring
# and divider fitted at this corner; the segments then run the transistor IP
# alone, started at the state that the settling run reached.

set settle_cycles [sim::env REBEC_SETTLE_CYCLES 60]
set scout         5
set span          9
set steps         5
set index         1
set charge_limit  1.0

# ------------------------------------------------------------------------------
# Settling run on the fitted models
# ------------------------------------------------------------------------------

started $vstart
set fit     [sim::python rebec.model behavioural $params --band $band --pump $pump_table]
set delay   [dict get $preset inj_delay]
set offset  [expr {1e-12 * $offset_ps}]
set ilow    [dict get $fit icp_low]
set ihigh   [dict get $fit icp_high]
set fstart  [expr {[dict get $fit ftop] + [dict get $fit kvco] * ($vstart - [dict get $fit vcenter])}]
set vlevel  [dict get $preset vvirt]
set divlag  [dict get $preset div_delay]

# The ring starts a quarter cycle on, so p0 falls at (0.25 + k) / f; the third
# fall leads the first pulse by the phase error, and the divider starts at a
# count of 1 so that the same fall makes div rise. The PFD's reference delay
# is the divider's less the measured offset, so the loop settles where the
# transistors would.
set first [expr {2.25 / $fstart + $phase_error - $lock - $delay}]
set plain [grid $first [expr {$settle_cycles + 1}]]
set stop  [expr {[lindex $plain end] + 0.5 * $tref}]
set models [file join $::sim::ROOT bench models]
set deck [sim::write [file join $dir settle.sp] "[sim::head {rebec settling run on fitted models}]
.include [file join $models refbuf.sp]
.include [file join $models pulser.sp]
.include [file join $models pfd.sp]
.include [file join $models cp.sp]
.include [file join $models lpf.sp]
.include [file join $models ring.sp]
.include [file join $models div8.sp]

.subckt rebec_fit ref_in band0 band1 band2 band3 inj_en hold gain vdd vss
Xrefbuf ref_in ref_pfd ref_inj vdd vss refbuf_bm delay=$delay
Xpulser ref_inj inj_en band0 band1 band2 band3 vvirt inj vdd vss pulser_bm
+       ftop=[dict get $fit ftop] bandstep=0
Xpfd    ref_pfd div up upb dn dnb vdd vss pfd_bm ref_delay=[expr {$divlag - $offset}]
Xcp     up upb dn dnb hold gain vctrl vdd vss cp_bm ilow=$ilow ihigh=$ihigh
Xlpf    vctrl gain vdd vss lpf_bm
Xring   vctrl band0 band1 band2 band3 inj p0 p1 p2 vvirt vdd vss ring_bm
+       ftop=[dict get $fit ftop] bandstep=0 kvco=[dict get $fit kvco]
+       vcenter=[dict get $fit vcenter] beta=[dict get $fit beta] vlevel=$vlevel lock=$lock
Xdiv8   p0 vvirt div vdd vss div8_bm count0=1 delay=$divlag
.ends rebec_fit

Vdd vdd 0 {vdd}
Vss vss 0 0
[preset::bits $band 1 0 1]
[reference $plain]
Xdut ref_in band0 band1 band2 band3 inj_en hold gain vdd vss rebec_fit
.ic v(xdut.vctrl)=$vstart v(xdut.xlpf.zero)=$vstart v(xdut.xring.phase)=0.25
.tran 1p $stop 0 4p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage time
wrdata settle.txt v(xdut.p0) v(xdut.inj) v(xdut.vctrl) v(xdut.xlpf.zero)
.endc
.end
"]
sim::run $dir $deck
set settled [loopbench settle [file join $dir settle.txt] --grid $first --period $tref \
    --lock=$lock --settle-from [expr {$first + 2 * $tref}]]
show $settled

# ------------------------------------------------------------------------------
# Transistor segments
# ------------------------------------------------------------------------------

# Every segment is `span` reference cycles of the transistor IP, started as
# the whole loop is and placed for the pre-pulse error that it should hold.
# The first cycle is the hand-over. The rest settle at 1 - beta a cycle
# towards the segment's own steady state, which loopbench extrapolates.
set beta  [dict get $correction beta]
set ratio [expr {1 - $beta}]

# Each segment ends once the pulse of its last edge has started, because
# nothing later is read.
set tail [expr {max([dict get $preset inj_delay], 0.0) + 0.15e-9}]

proc segment {name placed start cycles {stepped 0}} {
    global tref step index tail
    set vic   [dict get $placed vic]
    set edge  [dict get $placed edge]
    set plain [grid $edge [expr {$cycles + 1}]]
    set edges $plain
    if {$stepped} {
        set edges [stepped $plain $index $step]
    }
    set stop [expr {[lindex $plain end] + $tail}]
    set deck_start [dict replace $start release [dict get $placed release]]
    lassign [ip_deck $name "rebec transistor segment from $vic V" $edges $vic $stop $deck_start] wave
    return $wave
}

proc reading {wave edge} {
    global tref lock ratio
    return [loopbench segment $wave --grid $edge --period $tref --lock=$lock \
        --filter [blocks::filter_caps] --ratio $ratio]
}

# Linear loop: a vctrl change dv moves the ring's drift a cycle by
# -Tref^2 Kvco dv / 8, the steady pre-pulse error by 1/beta of that, and the
# pump charge a cycle by -I (1 - beta) times the error.
set error_slope  [expr {-$tref * $tref * $kvco / (8 * $beta)}]
set charge_slope [expr {-1e15 * $ihigh * $ratio * $error_slope}]

# Start at `vic` placed from the split run's one probe. The segments start
# a few mV from the probe, and over that the falls and the level at the
# release move as loopbench's shifted placement gives them, so a start is
# probed again only when its edge leaves the window. Every segment's level
# at the release is read from its own waveform all the same.
proc shifted {name probed vic target delay start} {
    global vdd lock earliest latest kvco fring park
    set shift [expr {$vic - [dict get $probed vic]}]
    if {[catch {loopbench probe [dict get $probed wave] --vdd $vdd --earliest $earliest \
            --latest $latest --lead=[expr {$lock + $target + $delay}] --hold 150e-12 \
            --filter [blocks::filter_caps] --shift=$shift --kvco=$kvco --frequency $fring \
            --park-tau [expr {1e-9 * [dict get $park park_tau_ns]}]} read]} {
        if {![string match "*no divider edge*" $read]} {
            error $read
        }
        return [probe $name $vic $target $delay $start]
    }
    return [dict create vic $vic edge [dict get $read probe_edge] \
        release [dict get $read probe_release] vctrl [dict get $read probe_vctrl]]
}

# Shared level of vctrl and the zero node at a segment's release
proc released {wave placed} {
    return [dict get [loopbench level $wave --at [dict get $placed release] \
        --filter [blocks::filter_caps]] level_v]
}

# One secant step on vctrl at the release towards zero net charge a cycle:
# a short scout started at the fitted run's vctrl and pre-pulse error reads
# the steady charge a cycle and the steady pre-pulse error that it settles
# to. Under the charge limit vctrl stays. The twin then starts at the new
# vctrl, with the pulse delay that the scout showed. The hold's park moves
# vctrl by about 2 mV before the release, so the scout starts that much off
# the fitted run's vctrl.
#
# The hand-over cycle, which holds the pump's release, drifts by its own
# amount (1.6 ps at ff_cold against under 0.3 ps in the later cycles). The
# twin's first pulse is therefore placed so that its second pulse, the
# first that the settled figures read, lands at the steady error. Placed
# at the steady error itself, the twin spends its window settling from the
# hand-over's jump.
set want   [dict get $settled settle_vctrl_v]
set target [expr {1e-12 * [dict get $settled settle_x_ps]}]
set probed [probe probe_0 $want $target $delay {}]
set miss   [expr {$want - [dict get $probed vctrl]}]
set vic    $want
if {abs($miss) > 0.3e-3} {
    set vic [format %.5f [expr {$want + $miss}]]
}
set placed [shifted probe_scout $probed $vic $target $delay {}]
sim::figure scout_placed_vctrl_v [dict get $placed vctrl]
set scout  [segment trial_0 $placed {} $scout]
set v      [released $scout $placed]
set read   [reading $scout [dict get $placed edge]]
show $read
sim::figure trial_vctrl_v $v

set q    [dict get $read seg_charge_fc]
set next $v
if {abs($q) >= $charge_limit} {
    set next [expr {$v - $q / $charge_slope}]
}
set delay  [expr {$delay - 1e-12 * [dict get $read seg_first_ps] + $target}]
set handed [expr {1e-12 * ([dict get $read seg_error_ps] - [dict get $read seg_handover_ps]) / $ratio}]
set target [expr {$handed + $error_slope * ($next - $v)}]
sim::figure twin_target_ps [expr {1e12 * $target}]

# The twin starts its pump dummy node and replica rail as the probe and the
# scout do. Taken over from the scout, the dummy node (22 mV above vctrl at
# ss_hot) shared its charge with vctrl through the hold's preset, which
# moved the twin's falls 1.4 ps off its placement. Nothing of the taken-over
# levels reached the pump, since the preset pulls the dummy node to vctrl
# and the node drops by 50 to 75 mV at the release in every segment.
set start  {}
set vic    [format %.5f [expr {[dict get $placed vic] + $next - $v}]]

set placed [shifted probe_twin $probed $vic $target $delay $start]
set twin   [segment trial_1 $placed $start $span]
show [reading $twin [dict get $placed edge]]
set v [released $twin $placed]
sim::figure twin_placed_vctrl_v [dict get $placed vctrl]
sim::figure trial_vctrl_v   $v
sim::figure secant_steps    1
sim::figure segment_vctrl_v $v

# ------------------------------------------------------------------------------
# Settled figures and the step against the model
# ------------------------------------------------------------------------------

# The stepped segment repeats the twin's start, so the twin gives its state
# at the step edge, and the step is taken at the second edge, right after
# the hand-over cycle.
set edge   [dict get $placed edge]
set result [loopbench figures $twin --grid $edge --period $tref --vdd $vdd \
    --before $span --lock=$lock --filter [blocks::filter_caps] --no-step]
show [dict remove $result x0_ps v0_v vc0_v]
agreement $result
spur_agreement $result

set wave [segment stepped $placed $start $steps 1]
set state [loopbench state $wave --grid $edge --period $tref --lock=$lock --index $index \
    --twin $twin]
show $state
set predicted [model_step $state [expr {$steps - $index}]]
show [loopbench step $wave --grid $edge --period $tref --vdd $vdd \
    --index $index --step $step --predicted=[join $predicted ,] --twin $twin]
sim::figure split_run 1
