# ==============================================================================
# ring.tcl  ring tuning, band coverage and injection strength bench
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]

cd $::sim::ROOT

# The steps are above the kit's usual 1 ps to hold the bench to its CPU budget.
# Against 2 ps, a 3 ps step moved the nominal lock point by 0.11 ps and 4 ps
# by 0.34 ps (tt), so the pulsed runs take 2.5 ps. Against 2 ps the 4 ps sweep
# step moves an 8 GHz ring by 0.2 %. Supply levels, kicks and the rail offset
# are read at 4 ps.
set step       [sim::step 2.5p]
set level_step [sim::step 2.5p]
set sweep_step 4p
set cycles     10
set cpu        0.0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc python {args} {
    return [sim::python rebec.ring {*}$args]
}

proc deck {name title body control} {
    global cpu
    set text "[sim::head $title]\n$body\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n$control\n.endc\n.end\n"
    set path [sim::write [file join [sim::workdir] $name.sp] $text]
    set log [sim::run [sim::workdir] $path]
    foreach {- seconds} [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $log] {
        set cpu [expr {$cpu + $seconds}]
    }
    return $path
}

proc bits {code} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alterparam bit$bit = [expr {($code >> $bit) & 1}]"
    }
    return [join $lines \n]
}

# The replica rail is not among the bench's signoff cells, so its schematic is
# included here unless the netlist already holds it.
proc reprail_include {} {
    set fh [open [sim::netlist] r]
    set text [read $fh]
    close $fh
    if {[regexp -nocase -line {^\s*\.subckt\s+reprail\s} $text]} {
        return ""
    }
    return ".include [file join $::sim::ROOT spice reprail.sp]"
}

# Ring, replica rail, pulser and two tap buffers a tap; the ring has its own
# supply source so that its power is read apart from the pulser gates. With
# inject = 0 the pulser runs but its pulse does not reach the ring. vvirt
# starts at start, and vrep and the rail's and pulser's own nodes at `settled`
# where given (vrep at start otherwise); the settle runs measure vvirt and
# vrep at each operating point.
# The free-running runs leave out the pulser, which is half the deck's CPU.
# Gated off it draws nothing from vvirt and holds inj low, as the resistor does.
# The band sweep also leaves out the replica rail, whose loop takes 40 % of
# that deck's CPU; its input gates on vvirt moved the ring's frequency by
# under 5 ppm and Kvco by under 0.02 % (bands 0, 5 and 15 at tt).
proc bench_circuit {vctrl {start 0.55} {pulser 1} {rail 1} {settled {}}} {
    set vrep $start
    set rail_ic ""
    if {$settled ne {}} {
        set vrep [dict get $settled vrep]
        set rail_ic [dict get $settled ic]
    }
    if {$pulser} {
        set pulser_line "Xpulser ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss pulser"
    } else {
        set pulser_line "Rpulser inj vss 1k"
    }
    if {$rail} {
        set rail_line "Xreprail vvirt   vrep     vdd vss reprail"
    } else {
        set rail_line "Rrail   vrep     vss      1k"
    }
    return [string map [list @VCTRL@ $vctrl @START@ $start @VREP@ $vrep @RAILIC@ $rail_ic \
        @TAPS@ [blocks::tap_loads] \
        @REPRAIL@ [reprail_include] \
        @PULSER@ $pulser_line @RAIL@ $rail_line] {
@REPRAIL@
.param bit0=0 bit1=0 bit2=0 bit3=0 enable=0 tref=1 vop=0.3 tramp=10n inject=1 thold=1n
.param thigh=100n tperiod=200n
Vdd     vdd      0 {vdd}
Vss     vss      0 0
Vring   vdd_ring 0 {vdd}
Vc      vctrl    0 @VCTRL@
Vb0     band0    0 {vdd*bit0}
Vb1     band1    0 {vdd*bit1}
Vb2     band2    0 {vdd*bit2}
Vb3     band3    0 {vdd*bit3}
Ven     inj_en   0 {vdd*enable}
Vref    ref_src  0 PULSE(0 {vdd} {tref} 20p 20p {thigh} {tperiod})
Rref    ref_src  ref_inj 100

Rinj    inj      inj_ring {inject > 0.5 ? 1m : 1t}
Rquiet  inj_ring vss      {inject > 0.5 ? 1t : 1m}

Xring   vctrl band0 band1 band2 band3 inj_ring p0 p1 p2 vvirt vdd_ring vss ring
@RAIL@
@PULSER@

@TAPS@

.ic v(p0)=0 v(p1)=0.5 v(p2)=0 v(vvirt)=@START@ v(vrep)=@VREP@
@RAILIC@
* band capacitors' lower plates at their taps' start
.ic v(xring.b00)=0 v(xring.b01)=0 v(xring.b02)=0 v(xring.b03)=0
.ic v(xring.b10)=0.5 v(xring.b11)=0.5 v(xring.b12)=0.5 v(xring.b13)=0.5
.ic v(xring.b20)=0 v(xring.b21)=0 v(xring.b22)=0 v(xring.b23)=0
}]
}

# ------------------------------------------------------------------------------
# Control window
# ------------------------------------------------------------------------------

# The window is vmon's own trip points at this corner, less a margin for the
# comparators' offset, so that range and overlap are judged where lock holds.
lassign [blocks::window ring_vmon "ring bench: vmon trip points"] window seconds
set cpu [expr {$cpu + $seconds}]
set low  [dict get $window window_low_v]
set high [dict get $window window_high_v]

# ------------------------------------------------------------------------------
# Band sweep, injection off
# ------------------------------------------------------------------------------

# The slowest period of bands 0 and 15 at this corner sets each band's ramp and
# holds, so that every band gets at least ten periods each way.
set control {}
foreach code {0 15} {
    append control "[bits $code]\nreset\ntran $sweep_step 8n 0 $sweep_step uic\n"
    append control "wrdata ring_period_$code.txt v(p0) v(vctrl) v(vdd)\nrusage time\n"
}
deck ring_period "ring bench: slowest periods" [bench_circuit 0.5 0.55 0] $control
set fast [dict get [python period [file join [sim::workdir] ring_period_0.txt]] period]
set slow [dict get [python period [file join [sim::workdir] ring_period_15.txt]] period]

# Each band's step is a 250th of its slowest period, at least the sweep step,
# so that no band is sampled more coarsely against its period than the 8 GHz
# point is at 4 ps (a 94th); band periods span under 2.6 to 1 across the ramp.
set control {}
set sweeps {}
for {set code 0} {$code < 16} {incr code} {
    set period [expr {$fast + ($slow - $fast) * $code / 15.0}]
    set ramp [expr {$cycles * $period}]
    set hold [expr {2.0 * $period}]
    set band_step [format %.3gp [expr {max([string trimright $sweep_step p], $period / 250.0 * 1e12)}]]
    set file [format ring_sweep_%02d.txt $code]
    append control "[bits $code]\nalterparam tramp = $ramp\nalterparam thold = $hold\nreset\n"
    append control "tran $band_step [expr {3 * $hold + 2 * $ramp}] 0 $band_step uic\n"
    append control "wrdata $file v(p0) v(vctrl) v(vdd)\nrusage time\n"
    lappend sweeps [file join [sim::workdir] $file]
}
deck ring_sweep "ring bench: band sweep" \
    [bench_circuit "PWL(0 0.12 {thold} 0.12 {thold+tramp} 0.5 {2*thold+tramp} 0.5 {2*thold+2*tramp} 0.12)" \
        0.55 0 0] \
    $control
set tuning [python tuning --low $low --high $high \
    --plot [file join [sim::workdir] ring_tuning.png] {*}$sweeps]

# ------------------------------------------------------------------------------
# Settled supply levels
# ------------------------------------------------------------------------------

# Every pulser run starts vvirt and vrep at the levels that a pulser-less run
# settles to at its operating point, read over whole periods of p0, and the
# rail's and the pulser's own nodes at their operating point there.
proc settle {name title code vctrl stop from} {
    global level_step
    set control "[bits $code]\nalterparam vop = $vctrl\nreset\n"
    append control "tran $level_step $stop 0 $level_step uic\n"
    append control "wrdata $name.txt v(vvirt) v(vrep) v(p0)\nrusage time\n"
    deck $name "$title, from 0.55 V" [bench_circuit {{vop}} 0.55 0] $control
    set values [python settled --start $from --stop $stop [file join [sim::workdir] $name.txt]]
    set vvirt [dict get $values level_v]
    return [dict create vvirt $vvirt vrep [dict get $values vrep_v] \
        ic [preset::rail_start {} $vvirt $code]]
}

set points [dict create \
    nominal     [list [dict get $tuning nominal_band] [dict get $tuning nominal_vctrl_v]] \
    low         [list [dict get $tuning low_band]     [dict get $tuning low_vctrl_v]] \
    high        [list [dict get $tuning high_band]    [dict get $tuning high_vctrl_v]] \
    window_low  [list [dict get $tuning nominal_band] $low] \
    window_high [list [dict get $tuning nominal_band] $high]]
set levels [dict create]
set settled [dict create]
dict for {name point} $points {
    lassign $point code vctrl
    set state [settle ring_settle_$name "ring bench: settled vvirt, $name" $code $vctrl 5e-9 3e-9]
    dict set levels $name [dict get $state vvirt]
    dict set settled $name $state
}

# ------------------------------------------------------------------------------
# Injection correction curves
# ------------------------------------------------------------------------------

# Every correction run records both rails and the reference source, so that
# vrep - vvirt is read at its reference edge.
set rail_columns "v(vvirt) v(vrep) v(ref_src)"
set starts {}

# The probe run has one pulse after 12 periods; its free-running edges before
# that are the reference for every pulsed run, which starts from the same state.
# The run stops once the pulse has started, which is all that is read after it.
# Each pulsed run places its pulse on the sixth fall of p0, as the model
# bench's do, after the ring's own start from its initial taps has passed
# through vvirt and the rail. Near the third fall vrep - vvirt still swung by
# 2 mV (tt), about 1 ps of width.
proc probe {name code vctrl frequency} {
    global step levels settled
    set start [dict get $levels $name]
    set state [dict get $settled $name]
    set edge [expr {12.0 / $frequency}]
    set file ring_${name}_probe.txt
    set control "[bits $code]\nalterparam vop = $vctrl\nalterparam enable = 1\n"
    append control "alterparam tref = $edge\nreset\n"
    append control "tran $step [expr {$edge + 0.4e-9}] 0 $step uic\n"
    append control "wrdata $file v(p0) v(inj) v(vdd) i(vring) $::rail_columns\nrusage time\n"
    deck ring_${name}_probe "ring bench: $name probe" \
        [bench_circuit {{vop}} $start 1 1 $state] $control
    set probe [list [file join [sim::workdir] $file] $edge]
    lappend ::starts [lindex $probe 0]

    # The replica stages draw on vvirt at every reference edge whether or not
    # the pulse reaches p0; that delay is free-running drift, so it is measured
    # alone and taken off every shift.
    set quiet ring_${name}_quiet.txt
    set time [dict get [python targets --probe [lindex $probe 0] \
        --probe-edge $edge --first $::blocks::first_fall 0.0] tref]
    set period [expr {1.0 / $frequency}]
    set control "[bits $code]\nalterparam vop = $vctrl\nalterparam enable = 1\n"
    append control "alterparam inject = 0\nalterparam tref = $time\nreset\n"
    append control "tran $step [expr {$time + 5.75 * $period}] 0 $step uic\n"
    append control "wrdata $quiet v(p0) v(inj) v(vdd) $::rail_columns\nrusage time\n"
    deck ring_${name}_quiet "ring bench: $name replica drift" \
        [bench_circuit {{vop}} $start 1 1 $state] $control
    lappend ::starts [file join [sim::workdir] $quiet]
    return [list {*}$probe [file join [sim::workdir] $quiet]]
}

# One run for each phase error (a share of the period), pulse near the sixth
# fall. Each run stops 5.75 periods after its reference edge, a period past the
# fall that its shift is read at.
proc pulses {name code vctrl probe offsets {point ""}} {
    global step levels settled
    if {$point eq ""} {
        set point $name
    }
    lassign $probe file edge quiet
    set targets [python targets --probe $file --probe-edge $edge --first $::blocks::first_fall \
        {*}$offsets]
    set period [dict get $targets period]
    set control "[bits $code]\nalterparam vop = $vctrl\nalterparam enable = 1\n"
    set runs {}
    set index 0
    foreach time [dict get $targets tref] {
        set run [format ring_%s_%02d.txt $name $index]
        append control "alterparam tref = $time\nreset\n"
        append control "tran $step [expr {$time + 5.75 * $period}] 0 $step uic\n"
        append control "wrdata $run v(p0) v(inj) v(vdd) $::rail_columns\nrusage time\n"
        lappend runs [file join [sim::workdir] $run]
        incr index
    }
    deck ring_${name}_pulses "ring bench: $name correction" \
        [bench_circuit {{vop}} [dict get $levels $point] 1 1 [dict get $settled $point]] \
        $control
    lappend ::starts {*}$runs
    return $runs
}

# Fixed-point text, because the measurement's argument parser reads -6e-05
# as an option.
proc offsets_around {centre spacing count} {
    set list {}
    for {set k [expr {-$count}]} {$k <= $count} {incr k} {
        lappend list [format %.6f [expr {$centre + $k * $spacing}]]
    }
    return $list
}

# Nominal band: two coarse points 25 ps either side of the pulse start, where
# the replica puts the lock, then a fine pass of 5 ps steps about it. Points
# 75 ps out are run only when the lock is not between the first two, because
# the lock is read on the bracketing pair alone. The correction curve is
# linear to 1 % over +-37 ps, so the slopes read on the fine pass alone differ
# from the old whole-period curve by under 0.005.
set code  [dict get $tuning nominal_band]
set vctrl [dict get $tuning nominal_vctrl_v]
set probe [probe nominal $code $vctrl 2.5e9]
set runs [pulses nominal $code $vctrl $probe {-0.0625 0.0625}]
if {[catch {python correction --lock-only --free [lindex $probe 0] \
        --quiet [lindex $probe 2] {*}$runs} first]} {
    lappend runs {*}[pulses nominal_outer $code $vctrl $probe {-0.1875 0.1875} nominal]
    set first [python correction --lock-only --free [lindex $probe 0] \
        --quiet [lindex $probe 2] {*}$runs]
}
set lock [expr {[dict get $first lock_ps] * 2.5e9 * 1e-12}]
set runs [pulses nominal_fine $code $vctrl $probe \
    [offsets_around $lock 0.0125 3] nominal]
set nominal [python correction --free [lindex $probe 0] --quiet [lindex $probe 2] \
    --table [file join [sim::workdir] ring_correction.txt] {*}$runs]

# Band ends of the reference range: a fine pass of five points, and a sixth
# and seventh point outside it only when beta's fit over the lock +-10 ps
# would reach them, which happens when the lock sits 4 ps off the nominal one.
# The lock and beta read on five points are then those of all seven.
proc outer_needed {table lock_ps} {
    set error [dict get [blocks::curve $table] error_ps]
    set first [tcl::mathfunc::min {*}$error]
    set last  [tcl::mathfunc::max {*}$error]
    set spacing [expr {($last - $first) / ([llength $error] - 1)}]
    return [expr {$lock_ps - 10.0 < $first - $spacing + 1.0
                  || $lock_ps + 10.0 > $last + $spacing - 1.0}]
}

set offsets {}
foreach name {low high} frequency {2.0e9 2.6667e9} {
    set code  [dict get $tuning ${name}_band]
    set vctrl [dict get $tuning ${name}_vctrl_v]
    set far [probe $name $code $vctrl $frequency]
    set centre [expr {$lock * $frequency / 2.5e9}]
    set runs [pulses $name $code $vctrl $far [offsets_around $centre 0.0125 2]]
    set table [file join [sim::workdir] ring_${name}_inner.txt]
    if {[catch {python correction --free [lindex $far 0] --quiet [lindex $far 2] \
            --table $table {*}$runs} result]
        || [outer_needed $table [dict get $result lock_ps]]} {
        set outer [list [format %.6f [expr {$centre - 3 * 0.0125}]] \
            [format %.6f [expr {$centre + 3 * 0.0125}]]]
        lappend runs {*}[pulses ${name}_outer $code $vctrl $far $outer $name]
        set result [python correction --free [lindex $far 0] \
            --quiet [lindex $far 2] {*}$runs]
    }
    dict set offsets $name $result
}

set start_rail [python start-rail {*}$starts]

# ------------------------------------------------------------------------------
# Pulse width against half a ring period
# ------------------------------------------------------------------------------

# Each band free-runs at the middle of the window with the pulse kept off p0
# and one reference edge, started in the state that a pulser-less run of the
# band settles to. The edge comes after four periods at the band's slowest,
# so that the period is read before it, and after 2 ns, once vvirt and vrep
# have passed the ring's own start from its initial taps.
set middle [expr {0.5 * ($low + $high)}]
set widths {}
foreach code {0 1 5 12 15} {
    set period [expr {$fast + ($slow - $fast) * $code / 15.0}]
    set name [format ring_width_%02d $code]
    set state [settle ${name}_settle "ring bench: band $code settled vvirt" $code $middle \
        [expr {max(5e-9, 6 * $period)}] [expr {max(3e-9, 3 * $period)}]]

    set edge [expr {max(2e-9, 0.3e-9 + 4 * $period)}]
    set control "[bits $code]\nalterparam vop = $middle\nalterparam enable = 1\n"
    append control "alterparam inject = 0\nalterparam tref = $edge\nreset\n"
    append control "tran $level_step [expr {$edge + 0.6 * $period + 0.3e-9}] 0 $level_step uic\n"
    append control "wrdata $name.txt v(p0) v(inj) v(vdd)\nrusage time\n"
    deck $name "ring bench: band $code pulse width" \
        [bench_circuit {{vop}} [dict get $state vvirt] 1 1 $state] $control
    lappend widths $code:[file join [sim::workdir] $name.txt]
}
set width [python width {*}$widths]

# ------------------------------------------------------------------------------
# Reference edge kicks
# ------------------------------------------------------------------------------

# Two whole reference periods at 312.5 MHz with the pulse kept off p0, against
# a run with the pulser gated off, at 40, 50 and 60 % reference duty.
set ref_period 3.2e-9
set ref_first  2e-9
set code  [dict get $tuning nominal_band]
set vctrl [dict get $tuning nominal_vctrl_v]
set stop  [expr {$ref_first + 2 * $ref_period + 0.3e-9}]
set control "[bits $code]\nalterparam vop = $vctrl\nalterparam inject = 0\n"
append control "alterparam tref = $ref_first\nalterparam tperiod = $ref_period\n"
append control "alterparam thigh = [expr {0.5 * $ref_period}]\n"
append control "alterparam enable = 0\nreset\ntran $level_step $stop 0 $level_step uic\n"
append control "wrdata ring_kick_free.txt v(p0) v(vdd)\nrusage time\n"
foreach duty {40 50 60} {
    append control "alterparam enable = 1\nalterparam thigh = [expr {$duty / 100.0 * $ref_period}]\n"
    append control "reset\ntran $level_step $stop 0 $level_step uic\n"
    append control "wrdata ring_kick_$duty.txt v(p0) v(vdd) v(vvirt) v(vrep)\nrusage time\n"
}
deck ring_kick "ring bench: reference edge kicks" \
    [bench_circuit {{vop}} [dict get $levels nominal] 1 1 [dict get $settled nominal]] \
    $control
set kicks [dict create]
foreach duty {40 50 60} {
    dict set kicks $duty [python kicks --free [file join [sim::workdir] ring_kick_free.txt] \
        --quiet [file join [sim::workdir] ring_kick_$duty.txt] --first $ref_first \
        --period $ref_period --high [expr {$duty / 100.0 * $ref_period}] --cycles 2]
}

# ------------------------------------------------------------------------------
# Replica rail at the window ends
# ------------------------------------------------------------------------------

# Nominal band, pulser running at 50 % duty, pulse kept off p0; the offset is
# averaged over the second reference period.
set stop [expr {1e-9 + 2 * $ref_period}]
set rails [dict create]
foreach name {low high} {
    set control "[bits $code]\nalterparam vop = [set $name]\nalterparam inject = 0\n"
    append control "alterparam enable = 1\nalterparam tref = 1e-9\n"
    append control "alterparam tperiod = $ref_period\nalterparam thigh = [expr {0.5 * $ref_period}]\n"
    append control "reset\ntran $level_step $stop 0 $level_step uic\n"
    append control "wrdata ring_rail_$name.txt v(vvirt) v(vrep)\nrusage time\n"
    deck ring_rail_$name "ring bench: replica rail at the window $name end" \
        [bench_circuit {{vop}} [dict get $levels window_$name] 1 1 \
            [dict get $settled window_$name]] $control
    dict set rails $name [dict get [python rail --start [expr {1e-9 + $ref_period}] \
        --stop $stop [file join [sim::workdir] ring_rail_$name.txt]] rail_offset_mv]
}

# ------------------------------------------------------------------------------
# Power at the nominal band
# ------------------------------------------------------------------------------

set power [python power --start 1.5e-9 --stop [expr {[lindex $probe 1] - 0.2e-9}] \
    [lindex $probe 0]]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc figure {name value} {
    sim::figure $name $value
}

figure window_low_v $low
figure window_high_v $high
foreach name {fout_min_ghz fout_max_ghz band_overlap_pct} {
    figure $name [dict get $tuning $name]
}
for {set code 0} {$code < 16} {incr code} {
    set name [format kvco_ghz_per_v_band%02d $code]
    figure $name [dict get $tuning $name]
}

# band map for the logic bench
for {set code 0} {$code < 16} {incr code} {
    foreach point {low mid high} {
        set name [format ring_ghz_band%02d_%s $code $point]
        figure $name [dict get $tuning $name]
    }
}
foreach name {nominal_band nominal_vctrl_v kvco_nominal_ghz_per_v low_band
              low_vctrl_v high_band high_vctrl_v} {
    figure $name [dict get $tuning $name]
}
figure beta        [dict get $nominal beta]
figure slope_early [dict get $nominal slope_early]
figure slope_late  [dict get $nominal slope_late]
figure inj_offset_ps [dict get $nominal lock_ps]
figure inj_offset_ps_low  [dict get $offsets low lock_ps]
figure inj_offset_ps_high [dict get $offsets high lock_ps]
figure beta_low  [dict get $offsets low beta]
figure beta_high [dict get $offsets high beta]
figure replica_drift_ps [dict get $nominal drift_ps]
set all {}
foreach duty {40 50 60} {
    foreach edge {rise fall} {
        set value [dict get $kicks $duty kick_${edge}_ps]
        figure kick_${edge}_ps_duty$duty $value
        lappend all [expr {abs($value)}]
    }
}
figure kick_max_ps [tcl::mathfunc::max {*}$all]
dict for {name value} $width {
    figure $name $value
}
figure start_rail_mv [dict get $start_rail start_rail_mv]
figure rail_offset_low_mv  [dict get $rails low]
figure rail_offset_high_mv [dict get $rails high]
figure ring_power_mw [dict get $power ring_power_mw]
figure ring_cpu_s $cpu
