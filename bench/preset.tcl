# ==============================================================================
# preset.tcl  band and vctrl preset from short ring runs
# ==============================================================================

namespace eval preset {}

# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

# Static control bits come through 1 kOhm and 5 fF, as from a register bank,
# and rise with the supply. With `release`, hold is high until that time.
proc preset::bits {band inj_en hold gain {release {}}} {
    if {$release ne {}} {
        set hold 1
    }
    set values [list band0 [expr {$band & 1}] band1 [expr {($band >> 1) & 1}] \
        band2 [expr {($band >> 2) & 1}] band3 [expr {($band >> 3) & 1}] \
        inj_en $inj_en hold $hold gain $gain]
    set text ""
    foreach {name value} $values {
        set level [expr {$value ? "{vdd}" : 0}]
        set points "0 0 100p $level"
        if {$name eq "hold" && $release ne {}} {
            append points " [format %.6e $release] {vdd} [format %.6e [expr {$release + 20e-12}]] 0"
        }
        append text "V$name ${name}_src 0 pwl($points)\n"
        append text "R$name ${name}_src $name 1k\nC$name $name 0 5f\n"
    }
    return $text
}

# Reference: 20 ps edges through 100 ohm, first 50 % crossing at `first`.
proc preset::reference {first period} {
    set delay [expr {$first - 10e-12}]
    set high  [expr {$period / 2 - 20e-12}]
    return "Vref ref_src 0 pulse(0 {vdd} $delay 20p 20p $high $period)\nRref ref_src ref_in 100\n"
}

# Each band capacitor's lower plate starts at its tap's voltage. Left at 0 V
# under a high tap, an open switch's plate goes below ground, clamps, and
# then creeps back through the switch's leakage for tens of ns, which slows
# the ring by 0.3 % over the run.
proc preset::bank {prefix stage level} {
    set plates {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend plates "v(${prefix}xring.b$stage$bit)=$level"
    }
    return [join $plates " "]
}

# The runs start from `uic` with the supply ramped in 100 ps, because the
# kit flip-flop has no operating point with its clock low. Each AC-coupled
# input starts where its tap's mean will hold it, so that no receiver spends
# its 10 ns time constant settling; the loop run starts the same way, so its
# divider follows the same p0 edges as the preset run's. vvirt and vrep start
# at `vvirt`, the preset run's settled level where one is known, so that the
# rail has nothing to slew before the first reference edge.
proc preset::start {prefix vctrl {vrep {}} {vvirt 0.55}} {
    set vdd   [sim::vdd]
    if {$vrep eq {}} {
        set vrep $vvirt
    }
    set input [expr {$vdd / 2 - 0.45 * $vvirt}]
    set lines [list \
        "v(${prefix}p0)=0 v(${prefix}p1)=$vvirt v(${prefix}p2)=0 v(${prefix}vvirt)=$vvirt v(${prefix}vrep)=$vrep" \
        "v(${prefix}vctrl)=$vctrl" \
        [preset::bank $prefix 0 0] [preset::bank $prefix 1 $vvirt] [preset::bank $prefix 2 0] \
        "v(${prefix}xdiv8.rxin)=$input v(${prefix}xcombiner.dbin)=$input v(${prefix}xcombiner.dcin)=$input" \
        "v(${prefix}xoutbuf.bin)=[expr {$vdd / 2 - 0.44 * $vvirt}]"]
    return ".ic [join $lines "\n.ic "]\n"
}

# The replica rail's and the pulser's own nodes at their operating point,
# with vvirt held and the reference low. From `uic` they start at 0 V, the
# pulser's replica stages then charge from vrep, and the rail rings a few mV
# either side of vvirt for about 4 ns, through a block run's reference edge.
set ::preset::rails [dict create]

proc preset::rail_nodes {log} {
    set nodes [dict create]
    foreach {- node value} [regexp -all -inline -line {^(xreprail\.\w+|xpulser\.\w+)\s*=\s*(\S+)\s*$} $log] {
        if {![string is double -strict $value]} {
            error "replica rail operating point: $node reads '$value'"
        }
        dict set nodes $node $value
    }
    if {[dict size $nodes] == 0} {
        error "replica rail operating point: no node voltages in the log"
    }
    return $nodes
}

# Band bits as steady levels, for an operating point
proc preset::levels {band} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "Vband$bit band$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    return [join $lines \n]
}

proc preset::rail_start {prefix vvirt band} {
    set key [format %.6f_%d $vvirt $band]
    if {![dict exists $::preset::rails $key]} {
        set dir  [sim::workdir]
        set deck [sim::write [file join $dir rail_op_$key.sp] "[sim::head "replica rail and pulser at vvirt $vvirt V, band $band"]
Vdd      vdd     0 {vdd}
Vss      vss     0 0
Vvirt    vvirt   0 $vvirt
Vref     ref_inj 0 0
Ven      inj_en  0 {vdd}
[preset::levels $band]
Xreprail vvirt vrep vdd vss reprail
Xpulser  ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss pulser
.control
op
print all
.endc
.end
"]
        dict set ::preset::rails $key [preset::rail_nodes [sim::run $dir $deck]]
    }
    set nodes [dict get $::preset::rails $key]
    set lines {}
    dict for {node value} $nodes {
        # An open bank switch's plate follows its stage node once the pulser
        # has run. At the operating point it sits at 0 V instead, and the
        # stage's first fall then pulls it below ground and through the
        # switch, which widened the pulse by 29 ps at tt.
        if {[regexp {^xpulser\.rb(\d)(\d)$} $node -> stage bit] && !(($band >> $bit) & 1)} {
            set value [dict get $nodes xpulser.r$stage]
        }
        lappend lines "v(${prefix}$node)=$value"
    }
    return ".ic [join $lines { }]\n"
}

# ------------------------------------------------------------------------------
# Free-running ring
# ------------------------------------------------------------------------------

# The logic's ports carry capacitors that take the charge of its flip-flops
# a rising edge (1.77 fC on clk_ref, 3.70 fC on clk_div at tt), so that every
# bench loads the IP alike; load 0 leaves the ports bare.

# The ring runs with its own loads and injection off. A second ring, left
# unpowered, takes the pulser's output, so that the pulse delay is measured
# on the real switch load.
proc preset::run {band vctrl period {load 1}} {
    set dir  [sim::workdir]
    set vdd  [sim::vdd]
    set name preset_${band}_${vctrl}[expr {$load ? "" : "_bare"}]
    set cref [expr {$load ? "2.5f" : "0.01f"}]
    set cdiv [expr {$load ? "5.3f" : "0.01f"}]
    set deck [sim::write [file join $dir $name.sp] "[sim::head "ring preset, band $band, vctrl $vctrl"]
Vdd   vdd   0 pwl(0 0 100p {vdd})
Vss   vss   0 0
Vctrl vctrl 0 $vctrl
Vdead vdead 0 {vdd}
[preset::bits $band 1 1 0]
[preset::reference 3e-9 $period]
Xrefbuf   ref_in ref_pfd ref_inj clk_ref vdd vss refbuf
Xreprail  vvirt vrep vdd vss reprail
Xpulser   ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss pulser
Xring     vctrl band0 band1 band2 band3 vss p0 p1 p2 vvirt vdd vss ring
Xdead     vdead band0 band1 band2 band3 inj d0 d1 d2 dvirt vdd vss ring
Xdiv8     p0 vvirt div clk_div vdd vss div8
Xcombiner p0 p1 p2 vvirt comb vdd vss combiner
Xoutbuf   comb clk_out vdd vss outbuf
Cpfd  ref_pfd 0 1f
Cclk  clk_ref 0 $cref
Cdiv  div     0 1f
Cdivl clk_div 0 $cdiv
Cout  clk_out 0 10f
[preset::start "" $vctrl][preset::rail_start "" 0.55 $band].tran 1.5p 4.5n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata $name.txt v(p0) v(vvirt) v(inj) v(ref_src) v(div) v(ref_pfd) v(vrep)
.endc
.end
"]
    sim::run $dir $deck
    return [sim::python rebec.preset [file join $dir $name.txt] --vdd $vdd]
}

# Frequency alone: the ring with the loads on its taps, and no pulser. Every
# deck with the combiner takes a 1.5 ps step, because longer steps stall
# ngspice at the band switches (see the step-size failure note). `saved`
# lists the vectors written to NAME.txt, and `control` adds lines after the
# run; returns the waveform file.
proc preset::free_run {name title band vctrl stop saved {control ""}} {
    set dir  [sim::workdir]
    set deck [sim::write [file join $dir $name.sp] "[sim::head "$title, band $band, vctrl $vctrl"]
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
[preset::start "" $vctrl].tran 1.5p $stop uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
${control}wrdata $name.txt [join $saved { }]
.endc
.end
"]
    sim::run $dir $deck
    return [file join $dir $name.txt]
}

proc preset::tune {band vctrl {stop 3n}} {
    set wave [preset::free_run tune_${band}_$vctrl "ring tuning" $band $vctrl $stop {v(p0) v(vvirt)}]
    return [sim::python rebec.preset $wave --vdd [sim::vdd] --frequency-only]
}

# Runs are kept for the bench's own later steps, never shared between benches.
set ::preset::done [dict create]

proc preset::frequency {band vctrl period {stop 3n}} {
    set key "$band $vctrl"
    if {![dict exists $::preset::done $key]} {
        dict set ::preset::done $key [preset::tune $band $vctrl $stop]
    }
    return [dict get $::preset::done $key frequency]
}

# ------------------------------------------------------------------------------
# Band and vctrl for a target ring frequency
# ------------------------------------------------------------------------------

# Bands are monotonic (code 0 fastest), so a binary search at the window's
# middle finds the band nearest the target; vctrl then comes from a secant
# step between two points of that band. With settle 0 the preset run that
# settles vvirt and vrep there is left out.
proc preset::find {target period {settle 1}} {
    set vmid 0.31
    set low  0
    set high 15
    while {$high - $low > 1} {
        set band [expr {($low + $high) / 2}]
        if {[preset::frequency $band $vmid $period] > $target} {
            set low $band
        } else {
            set high $band
        }
    }
    set band $low
    if {abs([preset::frequency $high $vmid $period] - $target)
        < abs([preset::frequency $low $vmid $period] - $target)} {
        set band $high
    }

    set v1 0.25
    set v2 0.37
    set f1 [preset::frequency $band $v1 $period]
    set f2 [preset::frequency $band $v2 $period]
    set kvco  [expr {($f2 - $f1) / ($v2 - $v1)}]
    set vctrl [expr {min(max($v1 + ($target - $f1) / $kvco, 0.15), 0.47)}]
    set vctrl [format %.4f $vctrl]

    # one more secant step from the nearer end, because the bands curve
    # enough to leave 0.5 % after the first
    set f3 [preset::frequency $band $vctrl $period]
    set near [expr {abs($vctrl - $v1) < abs($vctrl - $v2) ? $v1 : $v2}]
    set fn [preset::frequency $band $near $period]
    if {$f3 != $fn} {
        set slope [expr {($f3 - $fn) / ($vctrl - $near)}]
        set vctrl [format %.4f [expr {min(max($vctrl + ($target - $f3) / $slope, 0.15), 0.47)}]]
    }
    if {!$settle} {
        return [dict create band $band vctrl $vctrl kvco $kvco]
    }
    set run [preset::run $band $vctrl $period]
    dict set ::preset::done "$band $vctrl" $run
    return [dict create band $band vctrl $vctrl kvco $kvco run $run]
}
