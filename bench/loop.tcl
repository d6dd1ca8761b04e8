# ==============================================================================
# loop.tcl  closed transistor loop with injection on
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]

set dir    [sim::workdir]
set vdd    [sim::vdd]
set fref   312.5e6
set tref   [expr {1.0 / $fref}]
set fring  [expr {8 * $fref}]
set error  50e-12
set cycles [sim::env REBEC_LOOP_CYCLES 100]
set lpf_node zero

set found [preset::find $fring $tref]
set band    [dict get $found band]
set vctrl   [dict get $found vctrl]
set kvco    [dict get $found kvco]
set preset  [dict get $found run]

sim::figure preset_band       $band
sim::figure preset_vctrl_v    $vctrl
sim::figure preset_ring_ghz   [expr {[dict get $preset frequency] / 1e9}]
sim::figure kvco_ghz_per_v    [expr {$kvco / 1e9}]

# ------------------------------------------------------------------------------
# Start time: first pulse 50 ps after a free-running p0 fall
# ------------------------------------------------------------------------------

# The pulse goes on a p0 fall that the divider follows, so that the PFD sees
# the 50 ps error and not whole ring periods besides; the loop run starts
# from the same state as the preset run.
set delay [dict get $preset inj_delay]
set first ""
foreach fall [dict get $preset div_falls] {
    if {$fall > 1e-9} {
        set first [expr {$fall + $error - $delay}]
        break
    }
}
if {$first eq ""} {
    error "preset run has no divider edge after 1 ns"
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

Vdd  vdd  0 pwl(0 0 100p {vdd})
Vser vser 0 pwl(0 0 100p {vdd})
Vss  vss  0 0
[preset::bits $band 1 0 1]
[preset::reference $first $tref]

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

[preset::start xdut. $vctrl].ic v(xdut.xlpf.$lpf_node)=$vctrl v(xdut.xpfd.rxin_r)=[expr {$vdd / 2 - 0.45 * 0.55}]
.options interp
.tran 1.5p $stop uic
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
sim::write [file join $dir timing.txt] "first=$first\nperiod=$tref\nvdd=$vdd\n"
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
