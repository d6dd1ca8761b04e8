# ==============================================================================
# split.tcl  settling run on fitted models, then transistor segments
# ==============================================================================

# Sourced by loop.tcl, whose block runs, model parameters and deck procs it
# uses. The settling run puts the bench models of bench/models around a ring
# and divider fitted at this corner; the segments then run the transistor IP
# alone, started at the state that the settling run reached.

set settle_cycles [sim::env REBEC_SETTLE_CYCLES 100]
set segment       5
set before        9
set after         [sim::env REBEC_LOOP_AFTER 5]
set secant_limit  1
set charge_limit  0.5

# ------------------------------------------------------------------------------
# Settling run on the fitted models
# ------------------------------------------------------------------------------

set fit     [sim::python rebec.model behavioural $params --band $band]
set delay   [dict get $preset inj_delay]
set offset  [expr {1e-12 * $offset_ps}]
set ilow    [expr {0.5e-6 * ([dict get $currents icp_up_low_ua] + [dict get $currents icp_dn_low_ua])}]
set ihigh   [expr {0.5e-6 * ([dict get $currents icp_up_high_ua] + [dict get $currents icp_dn_high_ua])}]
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

# Net pump charge a cycle of a short transistor segment started at vctrl, with
# the first pulse placed for the settled pre-pulse error. Every segment takes
# its start timing from one preset run at the settled vctrl, because a few mV
# move the ring's first falls by under 2 ps, which injection removes within
# the first cycles.
set xs [expr {1e-12 * [dict get $settled settle_x_ps]}]
set vsettled [format %.5f [dict get $settled settle_vctrl_v]]
set start_edge [first_edge $vsettled [expr {-($lock + $xs)}]]
proc segment {name vctrl cycles steps} {
    global tref step before start_edge
    set plain [grid $start_edge [expr {$cycles + 1}]]
    set edges $plain
    if {$steps} {
        set edges [stepped $plain $before $step]
    }
    set stop  [expr {[lindex $plain end] + 0.5 * $tref}]
    lassign [ip_deck $name "rebec transistor segment at $vctrl V" $edges $vctrl $stop] wave cpu
    return [list $wave $start_edge]
}

proc charge {wave first} {
    global tref
    return [dict get [loopbench charge $wave --grid $first --period $tref \
        --filter [blocks::filter_caps] --cycles 3] charge_fc]
}

# Secant steps on the start vctrl towards zero net charge a cycle. The last
# step's prediction, or the segment that met the limit, starts the final pair,
# whose own charge a cycle is printed with it.
set trials {}
set v $vsettled
while {[llength $trials] < $secant_limit} {
    lassign [segment secant_[expr {[llength $trials] + 1}] $v $segment 0] wave first
    set q [charge $wave $first]
    lappend trials [list $v $q]
    sim::figure secant_charge_fc $q
    if {abs($q) < $charge_limit} {
        break
    }
    if {[llength $trials] == 1} {
        # first step from the linear loop: a vctrl change dv moves the ring
        # by Kvco dv, the static PFD error by (1-beta)/beta of that drift, and
        # the charge a cycle by I times it; UP (negative charge) wins when the
        # ring is slow, which a higher vctrl makes it
        set beta  [dict get $correction beta]
        set slope [expr {-1e15 * $ihigh * (1 - $beta) / $beta * $tref * abs($kvco) / $fring}]
        set v [format %.5f [expr {$v - $q / $slope}]]
    } else {
        lassign [lindex $trials end-1] v1 q1
        if {$q == $q1} {
            break
        }
        set v [format %.5f [expr {$v - $q * ($v - $v1) / ($q - $q1)}]]
    }
}
sim::figure secant_steps    [llength $trials]
sim::figure segment_vctrl_v $v
set best $v

# ------------------------------------------------------------------------------
# Final segment and its twin
# ------------------------------------------------------------------------------

set cycles [expr {$before + $after}]
lassign [segment twin $best $cycles 0] twin first
lassign [segment stepped $best $cycles 1] wave first

set result [loopbench figures $twin --grid $first --period $tref --vdd $vdd \
    --before $before --lock=$lock --filter [blocks::filter_caps]]
show [dict remove $result x0_ps v0_v vc0_v]
set predicted [model_step $result $after]
show [loopbench step $wave --grid $first --period $tref --vdd $vdd \
    --index $before --step $step --predicted=[join $predicted ,] --twin $twin]
sim::figure split_run 1
