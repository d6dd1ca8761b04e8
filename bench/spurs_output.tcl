# ==============================================================================
# spurs_output.tcl  ring, combiner and buffer mismatch deck
# ==============================================================================

namespace eval spurs::output {
    variable fref    312.5e6
    variable ratio   8
    variable step    1.5p
    variable settle  12
    variable cycles  1
    variable lead    0.2e-9
    variable free    2
    variable nudge   0.010
    variable devices {xring.nhead xcombiner.nmn_tapa xoutbuf.nmn_in}
    variable states  [dict create]
    variable flops   [dict create]
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# The loaded ring of blocks::ring_circuit with a periodic reference, steady
# band bits, the wire load of the nets between the blocks, and clk_out into
# the serializer's kit flip-flop.
proc spurs::output::circuit {band first dff} {
    variable fref
    if {$first eq {}} {
        set reference "Vref ref_src 0 0\nRref ref_src ref_in 100\n"
    } else {
        set reference [preset::reference $first [expr {1.0 / $fref}]]
    }
    return "[preset::levels $band]
Vinj_en inj_en 0 {vdd}
Vdd   vdd   0 {vdd}
Vser  vser  0 {vdd}
Vss   vss   0 0
$reference
Xrefbuf   ref_in ref_pfd ref_inj clk_ref vdd vss refbuf
Xreprail  vvirt vrep vdd vss reprail
Xpulser   ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss pulser
Xring     vctrl band0 band1 band2 band3 inj p0 p1 p2 vvirt vdd vss ring
Xdiv8     p0 vvirt div clk_div vdd vss div8
Xcombiner p0 p1 p2 vvirt comb vdd vss combiner
Xoutbuf   comb clk_out vdd vss outbuf
Cpfd  ref_pfd 0 1f    $ PFD reference pin
Cclk  clk_ref 0 2.5f  $ logic's flip-flops on clk_ref
Cdiv  div     0 1f    $ PFD divider pin
Cdivl clk_div 0 5.3f  $ logic's flip-flops on clk_div

* serializer clock input: one kit flip-flop and 10 fF of the rest
.include $dff
Xser  vss vser clk_out vss ser_qn DFFHQNx1_ASAP7_75t_R
Cser  clk_out 0 10f   $ rest of the serializer clock net
Cqn   ser_qn  0 0.5f  $ flip-flop output pin

* wire load of the nets between blocks
Cw_ref_pfd ref_pfd vss {cwire}
Cw_ref_inj ref_inj vss {cwire}
Cw_inj     inj     vss {cwire}
Cw_div     div     vss {cwire}
Cw_p0      p0      vss {cwire}
Cw_p1      p1      vss {cwire}
Cw_p2      p2      vss {cwire}
Cw_vvirt   vvirt   vss {cwire}
Cw_vrep    vrep    vss {cwire}
Cw_comb    comb    vss {cwire}
"
}

# The kit flip-flop's netlist, written once into each run folder
proc spurs::output::flop {dir} {
    variable flops
    if {![dict exists $flops $dir]} {
        dict set flops $dir [sim::kitcell DFFHQNx1_ASAP7_75t_R $dir]
    }
    return [dict get $flops $dir]
}

proc spurs::output::control {body} {
    return ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n$body\n.endc\n.end\n"
}

# ------------------------------------------------------------------------------
# Settled start
# ------------------------------------------------------------------------------

# One nominal run per operating point, from the preset levels, locks the
# ring to the reference; every node's level `lead` before a reference edge
# then starts each seed's run.
proc spurs::output::settled {band vctrl level} {
    variable states
    variable fref
    variable step
    variable settle
    variable lead
    set key "$band $vctrl $level"
    if {[dict exists $states $key]} {
        return [dict get $states $key]
    }
    lassign $level vvirt vrep
    set dir   [sim::workdir]
    set name  spurs_settle
    set first 0.5e-9
    set stop  [expr {$first + $settle / $fref - $lead}]
    set deck  [sim::write [file join $dir $name.sp] "[sim::head "spurs settling run, band $band, vctrl $vctrl"]
Vctrl vctrl 0 $vctrl
[spurs::output::circuit $band $first [spurs::output::flop $dir]]
[preset::start {} $vctrl $vrep $vvirt][preset::rail_start {} $vvirt $band]
.options method=trap
[spurs::output::control "tran [sim::step $step] [format %.6e $stop] [format %.6e [expr {$stop - 20e-12}]] [sim::step $step] uic
rusage time
wrdata $name.txt all"]"]
    set log [sim::run $dir $deck]
    set state [spurs::output::state [file join $dir $name.txt] $stop]
    dict set states $key [dict create ic $state cpu [sim::cpu_seconds $log]]
    return [dict get $states $key]
}

# .ic lines of every node voltage at the last point of a wrdata file, which
# must be at `stop`. The models' internal nodes take no .ic; they follow their
# terminals within the first femtoseconds of the run.
proc spurs::output::state {path stop} {
    set fh [open $path r]
    set names [regexp -all -inline {\S+} [gets $fh]]
    set last {}
    while {[gets $fh line] >= 0} {
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    close $fh
    set values [regexp -all -inline {\S+} $last]
    if {[llength $names] < 2 || [llength $values] != [llength $names]} {
        error "settled state $path: [llength $values] values for [llength $names] names"
    }
    if {abs([lindex $values 0] - $stop) > 1e-15} {
        error "settled state $path: last point at [lindex $values 0] s, not at $stop s"
    }
    set lines {}
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        if {$name eq "time" || [string match *#* $name] || [string match i(* $name]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "settled state $path: $name reads '$value'"
        }
        regexp {^v\((.*)\)$} $name -> name
        lappend lines ".ic v($name)=$value"
    }
    if {![llength $lines]} {
        error "settled state $path: no node voltages"
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Seed runs
# ------------------------------------------------------------------------------

# The first .option seed in a deck is the one ngspice uses, so the seed goes
# ahead of the corner header, which may carry its own. The log's rndseed and
# the threshold offsets of a few devices are read back. With no `first` the
# reference stays low and the ring runs free.
proc spurs::output::deck {name seed mism band vctrl start first stop saved} {
    variable step
    variable devices
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a positive integer, not '$seed'"
    }
    set dir   [sim::workdir]
    set shown [lmap device $devices {format "@n.%s\[delvtrand\]" $device}]
    set deck  [sim::write [file join $dir $name.sp] "* spurs run $name, seed $seed, band $band, vctrl $vctrl
.option seed=$seed
.include [sim::header]
.include [sim::netlist]
.param mism=$mism
Vctrl vctrl 0 $vctrl
[spurs::output::circuit $band $first [spurs::output::flop $dir]]
[dict get $start ic]
.options method=trap
[spurs::output::control "echo rndseed = \$rndseed
tran [sim::step $step] [format %.6e $stop] 0 [sim::step $step] uic
rusage time
print [join $shown { }]
wrdata $name.txt [join $saved { }]"]"]
    set log [sim::run $dir $deck]
    if {![regexp -line {^rndseed = (\d+)\s*$} $log -> used] || $used != $seed} {
        error "$name: ngspice did not use seed $seed (see $name.log)"
    }
    set printed [dict create]
    foreach {- device value} [regexp -all -inline -line {^@n\.(\S+)\[delvtrand\] = (\S+)\s*$} $log] {
        dict set printed $device $value
    }
    set offsets {}
    foreach device $devices {
        if {![dict exists $printed $device] || ![string is double -strict [dict get $printed $device]]} {
            error "$name: no threshold offset of $device in the log"
        }
        dict set offsets $device [dict get $printed $device]
    }
    return [dict create wave [file join $dir $name.txt] cpu [sim::cpu_seconds $log] \
        offsets $offsets]
}

# Free-running ring period from the settled start, in s, over `free` periods
# after `skip` more
proc spurs::output::free_period {name seed mism band vctrl start {skip 0}} {
    variable fref
    variable ratio
    variable lead
    variable free
    set ring  [expr {1.0 / ($fref * $ratio)}]
    set after [expr {$lead + $skip * $ring}]
    set run [spurs::output::deck $name $seed $mism $band $vctrl $start {} \
        [expr {$after + ($free + 1) * $ring}] {v(p0) v(vvirt)}]
    set period [dict get [sim::python rebec.spurs period [dict get $run wave] \
        --start $after] ring_period_ps]
    dict set run period [expr {1e-12 * $period}]
    return $run
}

# The nominal ring's free period and its gain, once per operating point. The
# nudged run skips three periods more, while vvirt follows the new vctrl.
proc spurs::output::nominal {band vctrl level} {
    variable states
    variable nudge
    set start [spurs::output::settled $band $vctrl $level]
    if {![dict exists $start kvco]} {
        set low  [spurs::output::free_period spurs_free_nominal 1 0 $band $vctrl $start 3]
        set high [spurs::output::free_period spurs_free_nudged 1 0 $band \
            [format %.6f [expr {$vctrl + $nudge}]] $start 3]
        set kvco [expr {(1.0 / [dict get $high period] - 1.0 / [dict get $low period]) / $nudge}]
        set free [spurs::output::free_period spurs_free_start 1 0 $band $vctrl $start]
        dict set start period [dict get $free period]
        dict set start kvco $kvco
        dict set start cpu [expr {[dict get $start cpu] + [dict get $low cpu] + [dict get $high cpu]
            + [dict get $free cpu]}]
        dict set states "$band $vctrl $level" $start
    }
    return $start
}

# The tracking loop sets vctrl so that the ring runs free at its nominal
# rate. Held at the nominal vctrl instead, a seed's ring runs up to 0.3 %
# off (tt), so its phase settles over ten or more reference periods and the
# sawtooth of the held error adds to the spur. Each seed therefore first runs
# free from the settled start, and its vctrl is moved by the rate error over
# the nominal ring's gain before the injected run. Both decks draw the same
# offsets, which is checked.
proc spurs::output::simulate {name seed mism band vctrl level} {
    variable fref
    variable ratio
    variable cycles
    variable lead
    set nominal [spurs::output::nominal $band $vctrl $level]
    set free [spurs::output::free_period ${name}_free $seed $mism $band $vctrl $nominal]
    set error [expr {1.0 / [dict get $free period] - 1.0 / [dict get $nominal period]}]
    set trimmed [format %.6f [expr {$vctrl - $error / [dict get $nominal kvco]}]]

    set run [spurs::output::deck $name $seed $mism $band $trimmed $nominal $lead \
        [expr {$lead + $cycles / $fref}] {v(clk_out) v(p0) v(p1) v(p2) v(vvirt) v(inj)}]
    if {[dict get $run offsets] ne [dict get $free offsets]} {
        error "$name: the free and the injected run drew different offsets"
    }
    set result [sim::python rebec.spurs measure [dict get $run wave] \
        --reference-period [expr {1.0 / $fref}] --ratio $ratio --periods $cycles]
    dict set result free_error_pct [expr {100.0 * $error * [dict get $free period]}]
    dict set result vctrl_trim_mv [expr {1e3 * ($trimmed - $vctrl)}]
    dict for {device value} [dict get $run offsets] {
        dict set result vt_[string map {. _} $device]_mv [expr {1e3 * $value}]
    }
    dict set result cpu_s [expr {[dict get $free cpu] + [dict get $run cpu]}]
    return $result
}

proc spurs::output::run {seed band vctrl level} {
    return [spurs::output::simulate [format spurs_seed_%02d $seed] $seed 1 $band $vctrl $level]
}
