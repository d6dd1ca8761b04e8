# ==============================================================================
# ringnoise.tcl  free-running ring noise from its ISF
# ==============================================================================

source [file join [file dirname [info script]] noise.tcl]

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

set ::noise::ring_nodes   {p0 p1 p2 vvirt}
set ::noise::tap_phases   20
set ::noise::vvirt_phases 12
set ::noise::bias_count   40
set ::noise::charge       5e-15
set ::noise::first_kick   0.8e-9

# The shift of a kick is read on the first rising crossing of any tap that
# comes its settling time or more after it, because once settled every tap
# carries the same shift, and a tap rises every third of a period. The
# counts hold the kick run to about 25 cycles of five copies. At tt a tap
# kick read 0.75 of a period after still differs by up to 3 % of the
# largest shift from its value a period later, and by 1 % when read a whole
# period after. A kick on vvirt decays with a time constant of about 60 ps
# at tt, because the header, the always-on leg and the ring's own current
# hold the node far harder than its 4 pF alone would. The margin covers the
# drift of the estimated period over the run.
set ::noise::edges  {p0 p1 p2}
set ::noise::settle [dict create tap 0.8 vvirt 1.5]
set ::noise::margin 0.05

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# The self-biased receivers behind the divider's and the combiner's AC
# coupling take half the CPU of a copy, and they reach the taps only through
# a 10 fF coupling capacitor and a tap buffer. Each is cut to its input
# capacitance and a bias resistor.
set ::noise::receiver_cap 2f

proc noise::receiver {node {bias 1000k}} {
    return "Cstub_$node $node vss $::noise::receiver_cap\nRstub_$node $node vss $bias"
}

# The combiner of spice/combiner.sp, with its two copies of the divider's
# receiver and their loads cut down as above
proc noise::combiner {} {
    set fh [open [file join $::sim::ROOT spice combiner.sp] r]
    set text [read $fh]
    close $fh
    set lines {}
    set cut 0
    foreach line [split $text \n] {
        if {[regexp {^(Nm[pn]_dum[bc][rl]|Rdum[bc]|Cw_d[bc]rx|Cw_d[bc]lod)\s} $line]} {
            incr cut
            continue
        }
        if {[regexp -nocase {^\.subckt\s+combiner\s} $line]} {
            set line [regsub {combiner} $line noise_combiner]
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend lines [noise::receiver dbin] [noise::receiver dcin]
            set line ".ends noise_combiner"
        }
        lappend lines $line
    }
    if {$cut != 14} {
        error "combiner.sp: cut $cut lines of its receiver copies, not 14"
    }
    return [join $lines \n]
}

# The ring with its loads of the IP and injection off, vvirt at its settled
# level. The replica rail goes with the pulser, so vrep has no node here.
# The frequency lies within 0.05 % of the preset run's at the same band and
# vctrl in every corner.
proc noise::ring_circuit {band vctrl vvirt} {
    return "[noise::combiner]
.subckt noise_div_front p0 vvirt vss
Nmp_tap tap  p0   vvirt vvirt pmos_lvt nfin=64
Nmn_tap tap  p0   vss   vss   nmos_lvt nfin=64
Ccouple tap  rxin {10f*cap_scale}
Cw_tap  tap  vss  {cwire}
Cw_rxin rxin vss  {cwire}
[noise::receiver rxin]
.ends noise_div_front
.subckt noise_out_front comb vss
Ccouple comb bin  {5f*cap_scale}
Cw_bin  bin  vss  {cwire}
[noise::receiver bin 300k]
.ends noise_out_front
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vctrl vctrl 0 $vctrl
[preset::bits $band 1 1 0]
Xring     vctrl band0 band1 band2 band3 vss p0 p1 p2 vvirt vdd vss ring
Xdiv8     p0 vvirt vss noise_div_front
Xcombiner p0 p1 p2 vvirt comb vdd vss noise_combiner
Xoutbuf   comb vss noise_out_front
[regsub { v\(vrep\)=\S+} [preset::start {} $vctrl {} $vvirt] {}]"
}

# ------------------------------------------------------------------------------
# Ring noise at one operating point
# ------------------------------------------------------------------------------

# Kicks and bias-point noise of the ring at band and vctrl, with vvirt
# started at the first of `level` (vvirt and vrep of the preset run). Prints
# the figures and returns the path of the JSON record.
proc noise::ring {band vctrl level} {
    set dir     [sim::workdir]
    set step    [sim::step 1.5p]
    set vvirt   [lindex $level 0]
    set circuit [noise::ring_circuit $band $vctrl $vvirt]
    set period  [expr {1.0 / [preset::frequency $band $vctrl 3.2e-9]}]
    set mid     [format %.6f [expr {0.5 * $vvirt}]]

    # probe, held nodes and kick schedules
    set probe [noise::probe noise_ring $circuit $::noise::first_kick $step $::noise::edges]
    set copies {}
    set cycles 0
    foreach node $::noise::ring_nodes {
        set kind   [expr {$node eq "vvirt" ? "vvirt" : "tap"}]
        set count  [expr {$node eq "vvirt" ? $::noise::vvirt_phases : $::noise::tap_phases}]
        set settle [dict get $::noise::settle $kind]
        set plan [sim::python rebec.isf schedule [dict get $probe wave] --edge {*}$::noise::edges \
            --level $mid \
            --period $period --count $count --settle $settle --margin $::noise::margin]
        set cycles [expr {max($cycles, [dict get $plan cycles])}]
        lappend copies $node $node $::noise::charge $settle [dict get $plan time]
    }
    set stop [expr {[dict get $plan start] + ($cycles + 0.25) * $period}]
    set run [noise::kick_run noise_ring_kicks $circuit $copies $::noise::edges [format %.6e $stop] $step \
        [dict get $probe nodes]]

    # bias points and their noise
    set bias [file join $dir noise_ring_bias.txt]
    sim::python rebec.isf bias [dict get $run nodes] --edge p0 --level $mid \
        --points $::noise::bias_count --out $bias
    set hold [noise::hold_run noise_ring_hold $circuit $bias $::noise::ring_nodes]

    set json [file join $dir ring_noise.json]
    set tables {}
    dict for {node path} [dict get $hold noise] {
        lappend tables $node=$path
    }
    set figures [sim::python rebec.isf ring [dict get $run wave] --kicks [dict get $run kicks] \
        --edge {*}$::noise::edges --level $mid --bias $bias --op-levels [dict get $hold op_v] \
        --op-currents [dict get $hold op_i] --noise {*}$tables --out $json]
    dict for {name values} $figures {
        foreach value $values {
            sim::figure $name $value
        }
    }
    sim::figure preset_frequency_hz [expr {1.0 / $period}]
    sim::figure noise_cpu_s [noise::cpu noise_ring]
    return $json
}
