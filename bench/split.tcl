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

# Twin's start from the scout's probes. Without a step on vctrl the scout's
# own probe serves; otherwise the two probes of the scout's start are
# interpolated, since falls and levels are linear in vic over a few mV.
# Only when neither holds is the twin's start probed. The twin starts from
# the scout's pump dummy node and replica rail, which the probes did not,
# and that moves its first edge by well under a ps.
proc twin_start {scout v next target delay start} {
    global vdd lock earliest latest
    set vic  [format %.5f [expr {[dict get $scout vic] + $next - $v}]]
    set lead [expr {$lock + $target + $delay}]
    set timing [list --vdd $vdd --earliest $earliest --latest $latest --lead $lead \
        --hold 150e-12 --filter [blocks::filter_caps]]
    set read {}
    if {$vic == [dict get $scout vic]} {
        set read [loopbench probe [dict get $scout wave] {*}$timing]
    } elseif {[dict exists $scout other]} {
        set other [dict get $scout other]
        if {[catch {loopbench probe [dict get $scout wave] {*}$timing \
                --other [dict get $other wave] \
                --vic [dict get $other vic],[dict get $scout vic] --to $vic} read]} {
            if {![regexp {too far from the probes|no divider edge|at one level} $read]} {
                error $read
            }
            set read {}
        }
    }
    if {$read eq {}} {
        sim::figure twin_probes 1
        return [reprobe probe_1 $vic $target $delay $start [dict get $scout edge]]
    }
    sim::figure twin_probes 0
    return [dict create vic $vic edge [dict get $read probe_edge] \
        release [dict get $read probe_release] vctrl [dict get $read probe_vctrl]]
}

# One secant step on vctrl at the release towards zero net charge a cycle:
# a short scout started at the fitted run's vctrl and pre-pulse error reads
# the charge of its last four cycles and the steady pre-pulse error that it
# settles to. Under the charge limit vctrl stays. The twin then starts at
# the new vctrl and at that steady error, less the pulse delay that the
# scout showed.
set want   [dict get $settled settle_vctrl_v]
set target [expr {1e-12 * [dict get $settled settle_x_ps]}]
set placed [place probe_0 $want $target $delay {}]
set v      [dict get $placed vctrl]
set read   [reading [segment trial_0 $placed {} $scout] [dict get $placed edge]]
show $read
sim::figure trial_vctrl_v $v

set q    [dict get $read seg_charge_mean_fc]
set next $v
if {abs($q) >= $charge_limit} {
    set next [expr {$v - $q / $charge_slope}]
}
set delay  [expr {$delay - 1e-12 * [dict get $read seg_first_ps] + $target}]
set target [expr {1e-12 * [dict get $read seg_error_ps] + $error_slope * ($next - $v)}]
set start  [dict create dummy [dict get $read seg_dummy_v] vrep [dict get $read seg_vrep_v]]

set placed [twin_start $placed $v $next $target $delay $start]
set twin   [segment trial_1 $placed $start $span]
show [reading $twin [dict get $placed edge]]
set v [dict get [loopbench level $twin --at [dict get $placed release] \
    --filter [blocks::filter_caps]] level_v]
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

set wave [segment stepped $placed $start $steps 1]
set state [loopbench state $wave --grid $edge --period $tref --lock=$lock --index $index \
    --twin $twin]
show $state
set predicted [model_step $state [expr {$steps - $index}]]
show [loopbench step $wave --grid $edge --period $tref --vdd $vdd \
    --index $index --step $step --predicted=[join $predicted ,] --twin $twin]
sim::figure split_run 1
