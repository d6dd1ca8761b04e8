# ==============================================================================
# rail.tcl  replica rail step bench
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]
source [file join [file dirname [info script]] blocks.tcl]

cd $::sim::ROOT

set step       [sim::step 2.5p]
set ref_period 3.2e-9
set cycles     2
set target     2.5e9
set supply_step  -0.035
set control_step  0.020

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Ring, replica rail, pulser and reference buffer on one supply, with two tap
# buffers a tap for the divider and combiner. The supply and vctrl are PWL
# sources whose step time and size are parameters, so that one deck holds
# every run. With inject = 0 the pulser runs but its pulse is kept off p0.
proc circuit {band vctrl level {start {}}} {
    set bits ""
    for {set bit 0} {$bit < 4} {incr bit} {
        append bits "Vb$bit band$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]\n"
    }
    return [string map [list @BITS@ $bits @TAPS@ [blocks::tap_loads] @VCTRL@ $vctrl \
        @LEVEL@ $level @START@ $start @BANK@ \
        "[preset::bank {} 0 0] [preset::bank {} 1 $level] [preset::bank {} 2 0]"] {
.param tref=1 tsupply=1 dsupply=0 tcontrol=1 dcontrol=0 ramp=100p inject=1
.param thigh=1.58n tperiod=3.2n
Vdd     vdd     0 pwl(0 {vdd} {tsupply} {vdd} {tsupply+ramp} {vdd+dsupply})
Vss     vss     0 0
Vc      vctrl   0 pwl(0 @VCTRL@ {tcontrol} @VCTRL@ {tcontrol+ramp} {@VCTRL@+dcontrol})
Ven     inj_en  0 {vdd}
@BITS@
Vref    ref_src 0 pulse(0 {vdd} {tref-10p} 20p 20p {thigh} {tperiod})
Rref    ref_src ref_in 100

Rinj    inj      inj_ring {inject > 0.5 ? 1m : 1t}
Rquiet  inj_ring vss      {inject > 0.5 ? 1t : 1m}

Xrefbuf  ref_in ref_pfd ref_inj clk_ref vdd vss refbuf
Xreprail vvirt vrep vdd vss reprail
Xpulser  ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss pulser
Xring    vctrl band0 band1 band2 band3 inj_ring p0 p1 p2 vvirt vdd vss ring
Cpfd     ref_pfd 0 1f
Cclk     clk_ref 0 2.5f

@TAPS@

.ic v(p0)=0 v(p1)=@LEVEL@ v(p2)=0 v(vvirt)=@LEVEL@ v(vrep)=@LEVEL@
.ic @BANK@
@START@
}]
}

proc deck {name title body control} {
    set text "[sim::head $title]\n$body\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n$control\n.endc\n.end\n"
    set path [sim::write [file join [sim::workdir] $name.sp] $text]
    sim::run [sim::workdir] $path
    return [file join [sim::workdir] $name.txt]
}

# ------------------------------------------------------------------------------
# Band, vctrl and settled vvirt
# ------------------------------------------------------------------------------

# The search of preset::find, on this bench's own deck free-running with no
# reference edge, is a binary search over the bands at the window's middle
# and then two secant steps on vctrl. Its runs are 3 ns long at the bench's
# step, which cuts the search to about a third of the preset's CPU.
set ::found [dict create]

proc free_run {band vctrl {level 0.55}} {
    global step
    set key "$band $vctrl"
    if {![dict exists $::found $key]} {
        set name [format rail_free_%02d_%s $band $vctrl]
        set control "tran $step 3n 0 $step uic\nwrdata $name.txt v(p0) v(vvirt)\nrusage time\n"
        set run [deck $name "rail bench: free-running ring, band $band" \
            [circuit $band $vctrl $level] $control]
        dict set ::found $key [sim::python rebec.rail frequency --skip 0.8e-9 \
            --level-after 1.5e-9 $run]
    }
    return [dict get $::found $key]
}

proc frequency {band vctrl} {
    return [dict get [free_run $band $vctrl] frequency]
}

# band nearest the target
set low  0
set high 15
while {$high - $low > 1} {
    set band [expr {($low + $high) / 2}]
    if {[frequency $band 0.31] > $target} {
        set low $band
    } else {
        set high $band
    }
}
set band [expr {abs([frequency $high 0.31] - $target) < abs([frequency $low 0.31] - $target)
                ? $high : $low}]

# vctrl by two secant steps
set f1 [frequency $band 0.25]
set f2 [frequency $band 0.37]
set vctrl [format %.4f [expr {min(max(0.25 + ($target - $f1) * 0.12 / ($f2 - $f1), 0.15), 0.47)}]]
set near [expr {abs($vctrl - 0.25) < abs($vctrl - 0.37) ? 0.25 : 0.37}]
set f3 [frequency $band $vctrl]
if {$f3 != [frequency $band $near]} {
    set slope [expr {($f3 - [frequency $band $near]) / ($vctrl - $near)}]
    set vctrl [format %.4f [expr {min(max($vctrl + ($target - $f3) / $slope, 0.15), 0.47)}]]
}
# settled vvirt there
set level [format %.5f [dict get [free_run $band $vctrl] vvirt]]
set start [preset::rail_start {} $level $band]

# ------------------------------------------------------------------------------
# Probe: the free-running ring from the settled start
# ------------------------------------------------------------------------------

# With no reference edge, the first p0 fall after 1.2 ns places the first
# pulse, so that the ring starts close to its lock point. The reference buffer
# and pulser delay is read from a run with one reference edge and the pulse
# kept off p0.
set control "tran $step 2.5n 0 $step uic\nwrdata rail_probe.txt v(p0) v(vvirt) v(inj) v(vdd)\nrusage time\n"
append control "alterparam tref = 1.5n\nalterparam inject = 0\nreset\n"
append control "tran $step 2n 0 $step uic\nwrdata rail_delay.txt v(ref_src) v(inj) v(vdd)\nrusage time\n"
set probe [deck rail_probe "rail bench: free-running probe and pulse delay" \
    [circuit $band $vctrl $level $start] $control]
set first [dict get [sim::python rebec.rail fall --after 1.2e-9 $probe] fall]
set delay [dict get [sim::python rebec.rail delay [file join [sim::workdir] rail_delay.txt]] delay]
set tref [expr {$first - $delay}]

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

# Each step comes a quarter reference cycle after the first pulse. The
# settling is read with the pulse kept off p0, because under injection vvirt
# dips at each pulse by an amount that p0's phase sets, and the supply step
# moves that phase by up to half a ring period. Those runs go on until two
# whole reference cycles after 3 ns of settling. The phase is read with the
# pulse on p0, up to a ring period past the last pulse of the cycles read.
set when  [expr {$first + 0.25 * $ref_period}]
set quiet [expr {$when + 3e-9 + 2 * $ref_period}]
set injected [expr {$first + $cycles * $ref_period + 0.6e-9}]

# one deck, four runs
set control "alterparam tref = $tref\n"
set files {}
foreach {name source amount size} [list supply tsupply dsupply $supply_step \
                                        control tcontrol dcontrol $control_step] {
    foreach inject {0 1} stop [list $quiet $injected] {
        set file rail_${name}_$inject.txt
        append control "alterparam $source = $when\nalterparam $amount = $size\n"
        append control "alterparam inject = $inject\nreset\n"
        append control "tran $step $stop 0 $step uic\n"
        append control "wrdata $file v(p0) v(vvirt) v(vrep) v(inj) v(vdd) v(vctrl)\nrusage time\n"
        append control "alterparam $source = 1\nalterparam $amount = 0\n"
        lappend files [file join [sim::workdir] $file]
    }
}
deck rail_steps "rail bench: supply and vctrl steps" [circuit $band $vctrl $level $start] \
    $control

# settling and phase
proc read_steps {supply_quiet supply_injected control_quiet control_injected} {
    global ref_period cycles when
    return [sim::python rebec.rail steps --ref-period $ref_period --cycles $cycles \
        --step supply $supply_quiet $supply_injected $when \
        --step control $control_quiet $control_injected $when]
}

lassign $files supply_quiet supply_injected control_quiet control_injected
set failed [catch {read_steps $supply_quiet $supply_injected $control_quiet $control_injected} figures]

# A rail still moving at the end of a quiet run gets both quiet runs once
# more with 12 ns of settling in place of 3 ns. At ss and -40 C vrep takes
# about 7 ns to follow the supply step, and the short runs give no figure.
if {$failed && [string match "*ended before the rail settled*" $figures]} {
    set quiet [expr {$when + 12e-9 + 2 * $ref_period}]
    set control "alterparam tref = $tref\n"
    foreach {name source amount size} [list supply tsupply dsupply $supply_step \
                                            control tcontrol dcontrol $control_step] {
        set file rail_${name}_0_long.txt
        append control "alterparam $source = $when\nalterparam $amount = $size\n"
        append control "alterparam inject = 0\nreset\n"
        append control "tran $step $quiet 0 $step uic\n"
        append control "wrdata $file v(p0) v(vvirt) v(vrep) v(inj) v(vdd) v(vctrl)\nrusage time\n"
        append control "alterparam $source = 1\nalterparam $amount = 0\n"
        set ${name}_quiet [file join [sim::workdir] $file]
    }
    deck rail_steps_long "rail bench: supply and vctrl steps, longer settling" \
        [circuit $band $vctrl $level $start] $control
    set failed [catch {read_steps $supply_quiet $supply_injected $control_quiet $control_injected} figures]
}
if {$failed} {
    error $figures
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc cpu_total {} {
    set fh [open [file join [sim::workdir] cpu.txt] r]
    set total 0.0
    foreach line [split [read $fh] \n] {
        if {[llength $line] == 3} {
            set total [expr {$total + [lindex $line 1] + [lindex $line 2]}]
        }
    }
    close $fh
    return $total
}

sim::figure band $band
sim::figure vctrl_v $vctrl
sim::figure vvirt_start_v $level
sim::figure ring_ghz [expr {[frequency $band $vctrl] / 1e9}]
dict for {name value} $figures {
    sim::figure $name [lindex $value end]
}
sim::figure rail_cpu_s [cpu_total]
