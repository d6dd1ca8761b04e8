# ==============================================================================
# pump.tcl  charge pump currents, hold park and PFD-and-pump zero
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]

namespace eval pump {
    variable levels  {bottom 0.166 middle 0.31 top 0.461}
    variable period  3.2e-9
    variable edge    25e-12
    variable skews   {
        low  {-150 -75 0 75 150}
        high {-12 -6 0 6 12}
    }
    variable settle  3
}

# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

# Static controls through 100 ohm, as a logic gate would drive them
proc pump::controls {values} {
    set lines {}
    foreach {name value} $values {
        lappend lines "V$name ${name}_s 0 $value" "R$name ${name}_s $name 100"
    }
    return [join $lines \n]
}

proc pump::gain_level {gain vdd} {
    switch -- $gain {
        low     { return 0 }
        high    { return $vdd }
        default { error "gain must be low or high, not '$gain'" }
    }
}

# ------------------------------------------------------------------------------
# Currents into a held vctrl
# ------------------------------------------------------------------------------

proc pump::currents {} {
    variable levels
    set dir [sim::workdir]
    set vdd [sim::vdd]

    # UP sinks from vctrl, so its sign is flipped to give a magnitude.
    set body ""
    foreach gain {low high} {
        append body "alter Vgain dc = [pump::gain_level $gain $vdd]\n"
        foreach {level volts} $levels {
            append body "alter Vctrl dc = $volts
alter Vup dc = $vdd
alter Vupb dc = 0
op
let current = -i(vctrl)
set iup = \$&current
alter Vup dc = 0
alter Vupb dc = $vdd
alter Vdn dc = $vdd
alter Vdnb dc = 0
op
let current = i(vctrl)
set idn = \$&current
alter Vdn dc = 0
alter Vdnb dc = $vdd
op
let idle = i(vctrl)
let offset = v(xcp.dummy) - v(vctrl)
echo row $level $volts $gain \$iup \$idn
echo idle $level $gain \$&idle \$&offset
"
        }
    }
    set deck [sim::write [file join $dir pump_currents.sp] "[sim::head "pump currents into a held vctrl"]
Vdd   vdd   0 $vdd
Vss   vss   0 0
Vctrl vctrl 0 0.31
[pump::controls [list up 0 upb $vdd dn 0 dnb $vdd hold 0 gain 0 inj_en $vdd]]
Xcp   up upb dn dnb hold gain inj_en vctrl vdd vss cp
.control
$body.endc
.end
"]
    set log [sim::run $dir $deck]

    set rows {}
    set idle [dict create]
    foreach line [split $log \n] {
        if {[regexp {^row\s+(\w+)\s+(\S+)\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> level volts gain up dn]} {
            lappend rows "$level $volts $gain $up $dn"
        } elseif {[regexp {^idle\s+(\w+)\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> level gain current offset]} {
            dict set idle "idle_${gain}_${level}_na" [expr {1e9 * $current}]
            dict set idle "dummy_offset_${gain}_${level}_mv" [expr {1e3 * $offset}]
        }
    }
    set table [sim::write [file join $dir pump_currents.txt] "[join $rows \n]\n"]
    set result [dict merge [sim::python rebec.pump currents $table] $idle]
    dict for {name value} $result {
        sim::figure $name $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Filter elements
# ------------------------------------------------------------------------------

# The filter's impedance at vctrl, held at `vctrl` through 1 Tohm, with the
# bypass open and closed (gain and inj_en). R1, C1, C2 and the bypass's
# resistance are fitted to it, so that the model reads the filter as built.
proc pump::filter {vctrl} {
    set dir [sim::workdir]
    set vdd [sim::vdd]
    set sweeps {}
    foreach {name gain} {open 0 bypassed 1} {
        append sweeps "alter Vgain dc = [expr {$gain * $vdd}]
alter Vinj_en dc = [expr {$gain * $vdd}]
ac dec 10 1e3 1e11
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata filter_$name.txt zr zi
"
    }

    # The first Newton step of the operating point meets a singular matrix
    # at some held levels (0.3077 V at tt), because vctrl hangs on 1 Tohm and
    # the bypass devices are off. Such a deck is run again with gmin stepping
    # from the start.
    foreach {base options} [list pump_filter "" pump_filter_gmin ".options noopiter\n"] {
        set deck [sim::write [file join $dir $base.sp] "[sim::head "loop filter impedance at vctrl $vctrl V"]
Vdd   vdd   0 $vdd
Vss   vss   0 0
[pump::controls [list hold 0 gain 0 inj_en 0]]
Rheld vctrl held 1t
Vheld held  0 $vctrl
Iac   0 vctrl dc 0 ac 1
Xlpf  vctrl gain inj_en hold vdd vss lpf
$options.control
set wr_singlescale
set wr_vecnames
option numdgt=12
$sweeps.endc
.end
"]
        if {![catch {sim::run $dir $deck} message]} {
            break
        }
        if {$options ne "" || ![string match "*singular matrix*" $message]} {
            error $message
        }
        puts "$base: $message; run again with gmin stepping from the start"
    }
    set found [sim::python rebec.pump filter [file join $dir filter_open.txt] \
        [file join $dir filter_bypassed.txt]]
    foreach {name key} {filter_r1_ohm r1 filter_c1_pf c1 filter_c2_pf c2 filter_bypass_ohm r_bypass
                        filter_misfit_pct misfit_pct} {
        set value [dict get $found $key]
        sim::figure $name [expr {[string match *_pf $name] ? 1e12 * $value : $value}]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Park in hold from 0 V
# ------------------------------------------------------------------------------

proc pump::park {} {
    set dir [sim::workdir]
    set vdd [sim::vdd]

    # The supply is up and hold asserted from the start, and the operating
    # point holds vctrl at 0 V until the run releases it. The closed bypass
    # and dummy preset hold C1 and the dummy node there too, so they get no
    # .ic of their own (that would short two initial conditions). A supply
    # ramp stalls the solver at ff_cold near 0.24 V. With vctrl at 0 V the
    # bias replica runs fully on, and at ss_hot the first gmin step met a
    # singular matrix, so the bias nodes get a nodeset near their level.
    set deck [sim::write [file join $dir pump_park.sp] "[sim::head "pump and filter parked in hold from 0 V"]
Vdd   vdd   0 $vdd
Vss   vss   0 0
[pump::controls [list up 0 upb $vdd dn 0 dnb $vdd hold $vdd gain 0 inj_en 0]]
Xcp   up upb dn dnb hold gain inj_en vctrl vdd vss cp
Xlpf  vctrl gain inj_en hold vdd vss lpf
.ic v(vctrl)=0
.nodeset v(xcp.nref)=0.30 v(xcp.pref)=0.39
.tran 0.5n 1u 0 0.5n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage
wrdata pump_park.txt v(vctrl) v(xlpf.zero) v(xcp.dummy) i(vdd)
.endc
.end
"]
    set log [sim::run $dir $deck]
    set found [sim::python rebec.pump park [file join $dir pump_park.txt]]
    set result [dict create \
        park_level_v [dict get $found level] \
        park_ns      [expr {1e9 * [dict get $found time]}] \
        park_tau_ns  [expr {1e9 * [dict get $found tau]}]]
    dict for {name value} $result {
        sim::figure $name $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# PFD-and-pump zero
# ------------------------------------------------------------------------------

# Common part of the zero decks: the replica rail at the operating point's
# settled level (`level` holds vvirt and vrep from the preset run), the
# detector, the pump and the filter into vctrl held at the operating point.
# The reference pin is driven by the reference buffer, as in the IP, because
# the replica's delay from that pin follows its edge: a 15 ps ramp through
# 100 ohm in place of the buffer's 2.5 ps edge read 3.7 ps more at tt. div
# passes copies of the divider's output gate and driver, so that its edge at
# the detector matches the replica's ref_r edge.
proc pump::zero_deck {title gain vdd ref div stop vctrl level {load 1}} {
    lassign $level vvirt vrep
    set pump ""
    set start ""
    if {$load} {
        set pump "Xcp   up upb dn dnb hold gain inj_en vctrl vdd vss cp
Xlpf  vctrl gain inj_en hold vdd vss lpf"
        set start "v(xcp.dummy)=$vctrl v(xlpf.zero)=$vctrl"
    }
    return "[sim::head $title]
Vdd   vdd   0 pwl(0 0 100p $vdd)
Vss   vss   0 0
Vrep  vrep_s 0 $vrep
Rrep  vrep_s vrep 10
Vvirt vvirt  0 $vvirt
Vctrl vctrl 0 $vctrl
Vref  ref_s 0 $ref
Rref  ref_s ref_in 100
Xrefbuf ref_in ref ref_inj clk_ref vdd vss refbuf
Cinj  ref_inj 0 1f
Cclk  clk_ref 0 2.5f
Vdiv  div_s 0 $div
Rdiv  div_s div_in 100
Ndrive_gp divb_in div_in vdd vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}
Ndrive_gn divb_in div_in vss vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}
Ndrive_p  div divb_in vdd vdd pmos_lvt nfin=6 delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}
Ndrive_n  div divb_in vss vss nmos_lvt nfin=6 delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}
[pump::controls [list hold 0 gain [pump::gain_level $gain $vdd] inj_en $vdd]]
Xpfd  ref div vrep up upb dn dnb vdd vss pfd
$pump
.ic v(xpfd.rxin_r)=[expr {$vdd / 2 - 0.45 * $vrep}] $start
.tran [sim::step 2p] $stop 0 [sim::step 2p] uic
"
}

# Rising edges at the given times, each held high for half a period
proc pump::edges {times vdd {period ""}} {
    variable edge
    if {$period eq ""} {
        set period $::pump::period
    }
    set points {0 0}
    foreach time $times {
        set rise [expr {$time - $edge / 2}]
        set fall [expr {$time + $period / 2 - $edge / 2}]
        lappend points [format %.6e $rise] 0 [format %.6e [expr {$rise + $edge}]] $vdd \
            [format %.6e $fall] $vdd [format %.6e [expr {$fall + $edge}]] 0
    }
    return "pwl([join $points " "])"
}

# Delays of the replica's ref_r edge, for equal source edges, with the
# detector alone: after div's edge, which centres the skew sweep, and after
# the reference pin's edge, which turns the zero's skew (div against ref_r)
# into a skew between the two pins. The first alone also takes in the delay
# of div's drive copies. A reference period other than 312.5 MHz's is given
# with a tag for the deck's name.
proc pump::replica_delay {vctrl level {period ""} {tag ""}} {
    variable edge
    if {$period eq ""} {
        set period $::pump::period
    }
    set dir [sim::workdir]
    set vdd [sim::vdd]
    set first 2e-9
    set times [list $first [expr {$first + $period}] [expr {$first + 2 * $period}]]
    set stop [expr {$first + 2.6 * $period}]
    set deck [sim::write [file join $dir pump_delay[expr {$tag eq "" ? "" : "_$tag"}].sp] \
        "[pump::zero_deck "PFD replica delay" low $vdd [pump::edges $times $vdd $period] [pump::edges $times $vdd $period] $stop $vctrl $level 0]
.control
run
rusage
meas tran replica when v(xpfd.ref_r)=[expr {$vdd / 2}] rise=last
meas tran divider when v(div)=[expr {$vdd / 2}] rise=last
meas tran pin when v(ref)=[expr {$vdd / 2}] rise=last
let centre = replica - divider
let delay = replica - pin
echo replica_centre = \$&centre
echo replica_delay = \$&delay
.endc
.end
"]
    set log [sim::run $dir $deck]
    if {![regexp -line {^replica_centre = (\S+)} $log -> centre]
        || ![regexp -line {^replica_delay = (\S+)} $log -> delay]} {
        error "no replica delay in the log of $deck"
    }
    return [list $centre $delay]
}

# One run whose div edge steps through the skews (ps), one reference cycle each,
# after a few settling cycles at zero skew. The replica's receiver passes no
# first ref edge, so div also starts one cycle late, or the long first DN
# pulse would drain the dummy node. A tag follows the gain in the deck's and
# the figures' names.
proc pump::zero {gain vctrl level {delay ""} {period ""} {tag ""}} {
    variable skews
    variable settle
    if {$period eq ""} {
        set period $::pump::period
    }
    set dir [sim::workdir]
    set vdd [sim::vdd]
    if {$delay eq ""} {
        set delay [pump::replica_delay $vctrl $level $period $tag]
    }
    set key [expr {$tag eq "" ? $gain : "${gain}_$tag"}]
    lassign $delay centre pin

    set first 2e-9
    set steps [concat [lrepeat $settle 0] [dict get $skews $gain]]
    set refs {}
    set divs {}
    foreach skew $steps {
        set time [expr {$first + [llength $refs] * $period}]
        if {[llength $refs]} {
            lappend divs [expr {$time + $centre + 1e-12 * $skew}]
        }
        lappend refs $time
    }
    set stop [expr {$first + ([llength $steps] - 0.4) * $period}]
    set name pump_zero_$key
    set deck [sim::write [file join $dir $name.sp] \
        "[pump::zero_deck "PFD-and-pump zero, gain $gain" $gain $vdd [pump::edges $refs $vdd $period] [pump::edges $divs $vdd $period] $stop $vctrl $level]
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage
wrdata $name.txt v(xpfd.ref_r) v(div) v(up) v(dn) i(vctrl) v(xcp.dummy) v(vrep) v(vvirt)
.endc
.end
"]
    set log [sim::run $dir $deck]
    set found [sim::python rebec.pump zero [file join $dir $name.txt] --vdd $vdd \
        --period $period --start [expr {$first + ($settle - 0.25) * $period}]]
    set rail [sim::python rebec.ring rail --start [expr {$first - $period / 8}] --stop $first \
        [file join $dir $name.txt]]
    set result [dict create \
        zero_${key}_ps              [expr {1e12 * [dict get $found zero]}] \
        zero_slope_${key}_fc_per_ps [expr {1e15 * 1e-12 * [dict get $found slope]}] \
        reset_overlap_${key}_ps     [expr {1e12 * [dict get $found overlap]}] \
        later_peak_${key}_v         [dict get $found later_peak] \
        replica_delay_${key}_ps     [expr {1e12 * $pin}] \
        replica_centre_${key}_ps    [expr {1e12 * $centre}] \
        zero_start_rail_${key}_mv   [dict get $rail rail_offset_mv] \
        zero_cpu_${key}_s           [sim::cpu_seconds $log]]
    dict for {name value} $result {
        sim::figure $name $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    set vctrl 0.31
    set level [lrepeat 2 [expr {0.55 * [sim::vdd] / 0.7}]]
    pump::currents
    pump::park
    set delay [pump::replica_delay $vctrl $level]
    pump::zero low $vctrl $level $delay
    set high [pump::zero high $vctrl $level $delay]
    sim::figure reset_overlap_ps [dict get $high reset_overlap_high_ps]
}
