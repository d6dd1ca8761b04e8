# ==============================================================================
# loop.tcl  closed transistor loop with injection on
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]

set dir    [sim::workdir]
set vdd    [sim::vdd]
set fref   312.5e6
set tref   [expr {1.0 / $fref}]
set fring  [expr {8 * $fref}]
set error  50e-12
set cycles 100

# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

# Static control bits come through 1 kOhm, as from a register bank.
proc bits {band inj_en hold gain} {
    set text ""
    foreach bit {0 1 2 3} {
        set level [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]
        append text "Vband$bit band${bit}_src 0 $level\nRband$bit band${bit}_src band$bit 1k\n"
    }
    foreach {name value} [list inj_en $inj_en hold $hold gain $gain] {
        set level [expr {$value ? "{vdd}" : 0}]
        append text "V$name ${name}_src 0 $level\nR$name ${name}_src $name 1k\n"
    }
    return $text
}

# Reference: 20 ps edges through 100 ohm, first 50 % crossing at `first`.
proc reference {first} {
    global tref
    set delay [expr {$first - 10e-12}]
    set high  [expr {$tref / 2 - 20e-12}]
    return "Vref ref_src 0 pulse(0 {vdd} $delay 20p 20p $high $tref)\nRref ref_src ref_in 100\n"
}

# ------------------------------------------------------------------------------
# Preset: band and vctrl from short ring runs
# ------------------------------------------------------------------------------

# The ring runs with its own loads and injection off; a second, unpowered
# ring takes the pulser's output so that the pulse delay is measured on
# the real switch load.
proc preset_deck {band vctrl} {
    global dir
    set path [file join $dir preset_${band}_$vctrl.sp]
    set text [sim::head "ring preset, band $band, vctrl $vctrl"]
    append text "
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctrl vctrl 0 $vctrl
Vdead vdead 0 {vdd}
[bits $band 0 1 0]
[reference 3n]
Xrefbuf   ref_in ref_pfd ref_inj vdd vss refbuf
Xpulser   ref_inj vdd band0 band1 band2 band3 vvirt inj vdd vss pulser
Xring     vctrl band0 band1 band2 band3 vss p0 p1 p2 vvirt vdd vss ring
Xdead     vdead band0 band1 band2 band3 inj d0 d1 d2 dvirt vdd vss ring
Xdiv8     p0 vvirt div vdd vss div8
Xcombiner p0 p1 p2 vvirt comb vdd vss combiner
Xoutbuf   comb clk_out vdd vss outbuf
Cdiv div 0 1f
Cout clk_out 0 10f
.ic v(p0)=0 v(p1)=[expr {0.8 * $::vdd}] v(p2)=0
.tran 1p 12n
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata [file rootname [file tail $path]].txt v(p0) v(vvirt) v(inj) v(ref_src)
.endc
.end
"
    return [sim::write $path $text]
}

proc preset_run {band vctrl} {
    global dir vdd
    set deck [preset_deck $band $vctrl]
    sim::run $dir $deck
    set wave [file join $dir [file rootname [file tail $deck]].txt]
    return [sim::python rebec.preset $wave --vdd $vdd]
}

proc frequency {band vctrl} {
    return [dict get [preset_run $band $vctrl] frequency]
}

# Bands are monotonic (code 0 fastest), so a binary search at the window's
# middle finds the band nearest the target, then a neighbour check.
proc search_band {target vmid} {
    set low 0
    set high 15
    while {$high - $low > 1} {
        set band [expr {($low + $high) / 2}]
        if {[frequency $band $vmid] > $target} {
            set low $band
        } else {
            set high $band
        }
    }
    set best $low
    set best_error [expr {abs([frequency $low $vmid] - $target)}]
    if {abs([frequency $high $vmid] - $target) < $best_error} {
        set best $high
    }
    return $best
}

set vmid  0.31
set band  [search_band $fring $vmid]

# vctrl by a secant step between two points of the band
set v1 0.25
set v2 0.37
set f1 [frequency $band $v1]
set f2 [frequency $band $v2]
set kvco [expr {($f2 - $f1) / ($v2 - $v1)}]
set vctrl [expr {$v1 + ($fring - $f1) / $kvco}]
set vctrl [expr {min(max($vctrl, 0.15), 0.47)}]
set vctrl [format %.4f $vctrl]
set preset [preset_run $band $vctrl]

sim::figure preset_band       $band
sim::figure preset_vctrl_v    $vctrl
sim::figure preset_ring_ghz   [expr {[dict get $preset frequency] / 1e9}]
sim::figure kvco_ghz_per_v    [expr {$kvco / 1e9}]

# ------------------------------------------------------------------------------
# Start time: first pulse 50 ps after a free-running p0 fall
# ------------------------------------------------------------------------------

set delay [dict get $preset inj_delay]
set first ""
foreach fall [dict get $preset falls] {
    if {$fall > 3e-9} {
        set first [expr {$fall + $error - $delay}]
        break
    }
}
if {$first eq ""} {
    error "preset run has no p0 edge after 3 ns"
}
set stop [expr {$first + ($cycles + 0.5) * $tref}]

# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

set dff [sim::kitcell DFFHQNx1_ASAP7_75t_R $dir]
set vvirt [dict get $preset vvirt]
set deck [file join $dir loop.sp]
sim::write $deck "[sim::head {rebec closed loop, injection on}]
.include [file join $::sim::ROOT spice rebec.sp]
.include $dff

Vdd  vdd  0 {vdd}
Vser vser 0 {vdd}
Vss  vss  0 0
[bits $band 1 0 1]
[reference $first]

Xdut ref_in band0 band1 band2 band3 inj_en hold gain clk_out clk_ref clk_div
+    vlow vhigh vdd vss rebec

* serializer clock input: one kit flip-flop and 10 fF of the rest
Xser  vss vser clk_out vss ser_qn DFFHQNx1_ASAP7_75t_R
Cser  clk_out 0 10f
Cqn   ser_qn  0 0.5f

* logic inputs
Cref  clk_ref 0 1f
Cdiv  clk_div 0 1f
Clow  vlow    0 1f
Chigh vhigh   0 1f

.ic v(xdut.vctrl)=$vctrl v(xdut.xlpf.$lpf_node)=$vctrl
.ic v(xdut.p0)=0 v(xdut.p1)=[expr {0.8 * $vdd}] v(xdut.p2)=0
.options interp
.tran 1p $stop
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage time
wrdata loop.txt v(clk_out) i(vdd) v(xdut.vctrl) v(xdut.p0) v(xdut.inj) v(xdut.vvirt)
.endc
.end
"
set log [sim::run $dir $deck]
set cpu [sim::cpu_seconds $log]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set settle [expr {$first + 2 * $tref}]
set result [sim::python rebec.loopbench [file join $dir loop.txt] \
    --first $first --period $tref --vdd $vdd --settle-from $settle]
dict for {name values} $result {
    foreach value $values {
        sim::figure $name $value
    }
}
sim::figure cpu_s_per_ns [expr {$cpu / ($stop * 1e9)}]
