# ==============================================================================
# loop.tcl  closed loop with injection on, and its model comparison
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] pattern.tcl]
source [file join [file dirname [info script]] pump.tcl]

set dir    [sim::workdir]
set vdd    [sim::vdd]
set corner [sim::env SIGNOFF_CORNER tt]
set fref   [expr {double([sim::env REBEC_FREF 312.5e6])}]
if {$fref <= 0} {
    error "REBEC_FREF must be a positive rate in Hz, not $fref"
}
set tref   [expr {1.0 / $fref}]
set fring  [expr {8 * $fref}]

# start: 50 ps late pulse on a ring 0.1 % fast, so that both loops have work
set phase_error 50e-12
set freq_error  0.001
set step        20e-12

# The whole transistor loop runs at tt, where the tracking loop settles within
# the run. The slow and fast corners take the split run of fitted models and
# short transistor segments; REBEC_LOOP_MODE=full or split overrides either.
set mode [sim::env REBEC_LOOP_MODE [expr {$corner eq "tt" ? "full" : "split"}]]
if {$mode ni {full split}} {
    error "REBEC_LOOP_MODE must be full or split, not $mode"
}

# ------------------------------------------------------------------------------
# Block runs for the model
# ------------------------------------------------------------------------------

set found  [preset::find $fring $tref]
set band   [dict get $found band]
set vlock  [dict get $found vctrl]
set kvco   [dict get $found kvco]
set level  [list [dict get $found run vvirt] [dict get $found run vrep]]

# Two points either side of lock points from -12 to +3 ps. The shares are
# of a 2.5 GHz period and are scaled to the ring's, so that the points stay
# at -26 to +20 ps; at a 2.0 GHz ring the unscaled shares left one point
# within beta's fit of the lock +-10 ps.
set shares [lmap share {-0.065 -0.045 -0.02 0.0 0.025 0.05} {expr {$share * ($fring / 2.5e9)}}]
set correction [blocks::correction nominal $band $vlock $level $fring $shares]
set div_lag    [blocks::div_lag nominal $band $vlock $level $fring $correction]
set lock_ps [dict get $correction lock_ps]
set lock [expr {1e-12 * $lock_ps}]

# The loop runs with gain high alone, so the low-gain zero is not run and
# the model takes the high-gain one for both. The step comparison subtracts
# the model's own twin, from which a static offset drops out; the offset is
# run all the same, because the model's steady pre-pulse error is held
# against the transistors'.
set currents [pump::currents]
set park     [pump::park]
set preset   [dict get $found run]
set zero     [pump::zero high $vlock $level "" $tref]
set zero_ps  [expr {[dict get $zero replica_delay_high_ps] + [dict get $zero zero_high_ps]}]
set offset_ps [blocks::offset_ps $preset $lock_ps $zero_ps $div_lag]
sim::figure offset_ps $offset_ps
set rail $::blocks::start_rail_mv
set rail [expr {max($rail, abs([dict get $zero zero_start_rail_high_mv]))}]

# The window given to the model is the preset search's range; the loop
# bench reads no Kvco at the window ends.
set params [file join $dir model_params.json]
lassign [blocks::tuning_points $band] tuned_vctrl tuned_freq
set fields [dict create \
    bands [dict create $band [list $tuned_vctrl $tuned_freq]] \
    window {0.15 0.47} f_ref $fref \
    injection [dict create nominal [dict get $correction table]] \
    currents $currents park $park filter [pump::filter $vlock] \
    zero_low_ps $zero_ps zero_high_ps $zero_ps \
    offset_ps $offset_ps kick_rise_ps [dict get $correction drift_ps] kick_fall_ps 0]
blocks::write_params $params $fields

# operating point and Kvco from the fitted tuning curve, since the preset's
# secant between 0.25 and 0.37 V leaves about 0.1 % on a curved band
set pump_table [file join $dir pump_currents.txt]
set model [sim::python rebec.model figures $params --band $band --pump $pump_table]
set vlock [dict get $model vctrl_v]
set kvco  [expr {1e9 * [dict get $model kvco_ghz_per_v]}]

sim::figure model_steady_error_ps [dict get $model steady_error_ps]
sim::figure preset_band     $band
sim::figure preset_vctrl_v  $vlock
sim::figure kvco_ghz_per_v  [expr {$kvco / 1e9}]
sim::figure beta            [dict get $correction beta]
sim::figure lock_ps         $lock_ps

# ------------------------------------------------------------------------------
# Model's reference spur estimate
# ------------------------------------------------------------------------------

# The model bench's pattern run, from this bench's own block runs: one pulse
# at the model's steady pre-pulse error on the correction runs' deck, at the
# preset's vctrl that their probe took.
set shifts [pattern::displacement nominal $band [dict get $found vctrl] $level $fring \
    $lock_ps [dict get $model steady_error_ps] [dict get $correction probe]]
set rail [expr {max($rail, $::blocks::start_rail_mv)}]
sim::figure start_rail_mv $rail
dict set fields edge_displacement_ps $shifts
blocks::write_params $params $fields
set estimate [sim::python rebec.model spur $params]
foreach name {ref_spur_est_dbc ref_spur_drift_dbc ref_spur_edge_dbc} {
    sim::figure $name [dict get $estimate $name]
}
sim::figure edge_shift0_ps [lindex $shifts 0]
sim::figure edge_shift1_ps [lindex $shifts 1]

# The estimate less the transistor loop's spur from its settled window
proc spur_agreement {result} {
    global estimate
    sim::figure spur_agreement_db \
        [expr {[dict get $estimate ref_spur_est_dbc] - [dict get $result ref_spur_dbc]}]
}

# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

# Reference edges at the given times, 20 ps edges through 100 ohm, high for
# half a period.
proc reference {edges} {
    global tref
    set points {0 0}
    foreach edge $edges {
        set rise [expr {$edge - 10e-12}]
        set fall [expr {$edge + 0.5 * $tref - 10e-12}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + 20e-12}]] "{vdd}"
        lappend points [format %.6e $fall] "{vdd}" [format %.6e [expr {$fall + 20e-12}]] 0
    }
    return "Vref ref_src 0 pwl([join $points { }])\nRref ref_src ref_in 100\n"
}

proc grid {first count} {
    global tref
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$first + $k * $tref}]
    }
    return $edges
}

# Edges of the grid with the step added from index `from` on
proc stepped {edges from size} {
    set result {}
    set index 0
    foreach edge $edges {
        lappend result [expr {$index >= $from ? $edge + $size : $edge}]
        incr index
    }
    return $result
}

# The transistor IP, its serializer load and the logic's load on its ports.
# The serializer's clock pin is the one kit flip-flop; the logic's ports carry
# capacitors of its charge a rising edge, because each extracted flip-flop
# adds about a tenth to the deck's CPU. Runs of the whole IP longer than a
# few ns stall ngspice ("timestep too small" at band0 or vvirt) at steps of
# 2 ps or more, so the step is 1.5 ps. KLU takes a tenth off the CPU time.
proc ip_deck {name title edges vstart stop {start {}}} {
    global dir vdd band level
    set dff [sim::kitcell DFFHQNx1_ASAP7_75t_R $dir]
    set deck [file join $dir $name.sp]

    # A segment may hold the pump off until `release`, so that the divider's
    # start-up edges pump nothing before the first reference edge resets the
    # PFD.
    set release {}
    if {[dict exists $start release]} {
        set release [dict get $start release]
    }
    set bits [preset::bits $band 1 0 1 $release]
    lassign $level vvirt vrep
    set ic [preset::start xdut. $vstart $vrep $vvirt][preset::rail_start xdut. $vvirt $band]
    set dummy $vstart
    sim::write $deck "[sim::head $title]
.include [file join $::sim::ROOT spice rebec.sp]
.include $dff

Vdd  vdd  0 pwl(0 0 100p {vdd})
Vser vser 0 pwl(0 0 100p {vdd})
Vss  vss  0 0
$bits
[reference $edges]
Xdut ref_in band0 band1 band2 band3 inj_en hold gain clk_out clk_ref clk_div
+    vlow vhigh vdd vss rebec

* serializer clock input: one kit flip-flop and 10 fF of the rest
Xser  vss vser clk_out vss ser_qn DFFHQNx1_ASAP7_75t_R
Cser  clk_out 0 10f
Cqn   ser_qn  0 0.5f

Clogic_ref clk_ref 0 2.5f
Clogic_div clk_div 0 5.3f
Clow  vlow  0 1f
Chigh vhigh 0 1f

$ic.ic v(xdut.xlpf.zero)=$vstart v(xdut.xcp.dummy)=$dummy
.ic v(xdut.xpfd.rxin_r)=[expr {$vdd / 2 - 0.45 * $vrep}]
.options interp klu
.tran 1.5p $stop uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage time
wrdata $name.txt v(clk_out) i(vdd) v(xdut.vctrl) v(xdut.xlpf.zero) v(xdut.p0) v(xdut.inj) v(xdut.vvirt) v(xdut.vrep) v(xdut.up) v(xdut.dn) v(xdut.xpfd.ref_r) v(xdut.div) v(xdut.xcp.dummy)
.endc
.end
"
    set log [sim::run $dir $deck]
    return [list [file join $dir $name.txt] [sim::cpu_seconds $log]]
}

# Every transistor run starts from the supply ramp with the pump held off
# until 150 ps after the first reference edge, because the divider's
# start-up edges would otherwise pump for ns before the PFD first resets. A
# probe run of the same start with no reference edge gives the p0 falls that
# the divider follows, and the level that vctrl and the filter's zero node
# share after the release. The first reference edge is placed for the first
# pulse's pre-pulse error `target`, with the pulse `delay` after its edge.
# The window for that edge is a reference period and 50 ps wide, so that it
# holds a divider edge whatever phase the divider starts at.
set earliest 1.0e-9
set latest   [expr {$earliest + $tref + 50e-12}]

# Probe from `vic`: the first reference edge for the pre-pulse error
# `target`, the release 150 ps after it, and vctrl there. A probe near an
# earlier one follows the same divider phase, so `stop` may end it soon
# after that one's edge.
proc probe {name vic target delay start {stop {}}} {
    global vdd lock earliest latest fring
    if {$stop eq {}} {
        set stop [expr {$latest + 1.0 / $fring}]
    }
    set deck_start [dict replace $start release [expr {$stop + 1e-9}]]
    lassign [ip_deck $name "rebec start-up probe from $vic V" {} $vic $stop $deck_start] wave
    set read [loopbench probe $wave --vdd $vdd --earliest $earliest --latest $latest \
        --lead=[expr {$lock + $target + $delay}] --hold 150e-12 --filter [blocks::filter_caps]]
    return [dict create vic $vic edge [dict get $read probe_edge] \
        release [dict get $read probe_release] vctrl [dict get $read probe_vctrl] wave $wave]
}

# Probe that stops 1.5 ring periods after the edge of an earlier probe from
# a nearby start, which covers the release and the divider's edge, and runs
# at least 3.5 ring periods past `earliest` for the falls that give the
# ring's period. Only when the edge has moved out of that run does the whole
# probe run.
proc reprobe {name vic target delay start edge} {
    global earliest latest fring
    set stop [expr {min(max($edge + 1.5 / $fring, $earliest + 3.5 / $fring), $latest + 1.0 / $fring)}]
    if {[catch {probe $name $vic $target $delay $start $stop} placed]} {
        if {![string match "*no divider edge*" $placed]} {
            error $placed
        }
        set placed [probe ${name}_whole $vic $target $delay $start]
    }
    return $placed
}

# Start that reaches `v` at the release. The hold's park moves vctrl and
# the zero node by about 2 mV before the release, so a first start at `v`
# itself is probed again, moved by what it missed.
proc place {name v target delay start} {
    set placed [probe $name $v $target $delay $start]
    set miss   [expr {$v - [dict get $placed vctrl]}]
    if {abs($miss) > 0.3e-3} {
        set placed [reprobe ${name}_again [format %.5f [expr {$v + $miss}]] $target $delay \
            $start [dict get $placed edge]]
    }
    return $placed
}

proc loopbench {command wave args} {
    return [sim::python rebec.loopbench $command $wave {*}$args]
}

proc show {result} {
    dict for {name values} $result {
        foreach value $values {
            sim::figure $name $value
        }
    }
}

# Model response to a step from the measured pre-step state
proc model_step {state cycles} {
    global params step band pump_table
    set response [sim::python rebec.model step $params --band $band --pump $pump_table \
        --x0 [expr {1e-12 * [dict get $state x0_ps]}] --v0 [dict get $state v0_v] \
        --vc0 [dict get $state vc0_v] --step $step --cycles $cycles]
    return [dict get $response step_phase_ps]
}

set vstart [format %.5f [expr {$vlock + $freq_error * $fring / $kvco}]]

# vctrl at the pump's release, and the ring's error there on the fitted curve
proc started {vctrl} {
    global vlock kvco fring
    sim::figure start_vctrl_v        $vctrl
    sim::figure start_freq_error_pct [expr {100 * ($vctrl - $vlock) * $kvco / $fring}]
}

# The model's steady pre-pulse error is where the pump's net charge is zero.
# A short transistor run still pumps a little, so its residual is moved to
# zero charge along the pump's own slope from the zero run, times 1 - beta
# for a ps of pre-pulse error (charge positive when DN wins, which a late
# ring gets less of). The slope is the pump's measured one, about 1.7 times
# I, since the model's own slope would move the transistors by its own law.
proc agreement {result} {
    global correction zero model
    set slope [expr {abs([dict get $zero zero_slope_high_fc_per_ps]) * (1 - [dict get $correction beta])}]
    set settled [expr {[dict get $result residual_ps] + [dict get $result charge_fc] / $slope}]
    sim::figure residual_zero_charge_ps $settled
    sim::figure residual_agreement_ps [expr {[dict get $model steady_error_ps] - $settled}]
}

# ------------------------------------------------------------------------------
# Whole transistor loop
# ------------------------------------------------------------------------------

if {$mode eq "full"} {
    set settle [sim::env REBEC_LOOP_SETTLE 20]
    set after  [sim::env REBEC_LOOP_AFTER 6]
    set placed [place probe $vstart [expr {-$phase_error - $lock}] [dict get $preset inj_delay] {}]
    started [dict get $placed vctrl]
    set first  [dict get $placed edge]
    set count  [expr {$settle + $after + 1}]
    set plain  [grid $first $count]
    set stop   [expr {[lindex $plain end] + max([dict get $preset inj_delay], 0.0) + 0.15e-9}]
    lassign [ip_deck loop "rebec closed loop, injection on" [stepped $plain $settle $step] \
        [dict get $placed vic] $stop [dict create release [dict get $placed release]]] wave cpu

    set result [loopbench figures $wave --grid $first --period $tref --vdd $vdd \
        --before $settle --lock=$lock --filter [blocks::filter_caps] \
        --settle-from [expr {$first + 2 * $tref}]]
    show [dict remove $result x0_ps v0_v vc0_v]
    agreement $result
    spur_agreement $result
    set predicted [model_step $result $after]
    show [loopbench step $wave --grid $first --period $tref --vdd $vdd \
        --index $settle --step $step --predicted=[join $predicted ,]]
    sim::figure cpu_s_per_ns [expr {$cpu / ($stop * 1e9)}]
    sim::figure split_run 0
    sim::write [file join $dir timing.txt] "first=$first\nperiod=$tref\nvdd=$vdd\n"
    return
}

# ------------------------------------------------------------------------------
# Split run: behavioural settling, then transistor segments
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] split.tcl]
