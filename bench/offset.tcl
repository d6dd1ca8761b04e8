# ==============================================================================
# offset.tcl  PFD zero against the injection lock point
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]

set dir    [sim::workdir]
set vdd    [sim::vdd]
set fref   312.5e6
set tref   [expr {1.0 / $fref}]
set fring  [expr {8 * $fref}]
set cycles 30
set step   0.004

# ------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------

set found [preset::find $fring $tref]
set band  [dict get $found band]
set v0    [dict get $found vctrl]
set kvco  [dict get $found kvco]
set run   [dict get $found run]

# first pulse on a p0 fall that the divider follows, as in the loop bench
set first ""
foreach fall [dict get $run div_falls] {
    if {$fall > 1e-9} {
        set first [expr {$fall - [dict get $run inj_delay]}]
        break
    }
}
if {$first eq ""} {
    error "preset run has no divider edge after 1 ns"
}

# ------------------------------------------------------------------------------
# Injection-locked runs either side of the target frequency
# ------------------------------------------------------------------------------

# With no pump the ring's free-running error shows as a static PFD error of
# T_ref (1-beta)/beta times the fractional error; two runs either side of
# zero error give the offset itself by interpolation.
proc locked_run {band vctrl first} {
    global dir vdd tref cycles
    set name locked_$vctrl
    set stop [expr {$first + $cycles * $tref}]
    set deck [sim::write [file join $dir $name.sp] "[sim::head "injection-locked ring, vctrl $vctrl"]
Vdd   vdd   0 pwl(0 0 100p {vdd})
Vss   vss   0 0
Vctrl vctrl 0 $vctrl
[preset::bits $band 1 1 0]
[preset::reference $first $tref]
Xrefbuf   ref_in ref_pfd ref_inj vdd vss refbuf
Xpulser   ref_inj inj_en band0 band1 band2 band3 vvirt inj vdd vss pulser
Xring     vctrl band0 band1 band2 band3 inj p0 p1 p2 vvirt vdd vss ring
Xdiv8     p0 vvirt div vdd vss div8
Xcombiner p0 p1 p2 vvirt comb vdd vss combiner
Xoutbuf   comb clk_out vdd vss outbuf
Xpfd      ref_pfd div vvirt up upb dn dnb vdd vss pfd
Cout  clk_out 0 10f
Cup   up  0 1f
Cupb  upb 0 1f
Cdn   dn  0 1f
Cdnb  dnb 0 1f
[preset::start "" $vctrl].ic v(xpfd.rxin_r)=[expr {$vdd / 2 - 0.45 * 0.55}]
.options interp
.tran 1.5p $stop uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata $name.txt v(xpfd.ref_r) v(div)
.endc
.end
"]
    sim::run $dir $deck
    return [sim::python rebec.offset [file join $dir $name.txt] --vdd $vdd \
        --first $first --period $tref --cycles 8]
}

# one more secant step, since the band's tuning is not straight
set f0    [dict get $run frequency]
set v1    [expr {$v0 + ($fring - $f0) / $kvco}]
set low   [format %.4f [expr {$v1 - $step}]]
set high  [format %.4f [expr {$v1 + $step}]]
set early [locked_run $band $low $first]
set late  [locked_run $band $high $first]

# free-running error at each vctrl, from its own ring run
set error_low  [expr {[preset::frequency $band $low $tref] / $fring - 1}]
set error_high [expr {[preset::frequency $band $high $tref] / $fring - 1}]
set d_low  [dict get $early skew]
set d_high [dict get $late skew]
set offset [expr {$d_low - $error_low * ($d_high - $d_low) / ($error_high - $error_low)}]

sim::figure offset_ps          [expr {1e12 * $offset}]
sim::figure pfd_ref_edges      [dict get $early ref_edges]
sim::figure pfd_div_edges      [dict get $early div_edges]
sim::figure static_gain_ps_pct [expr {1e12 * ($d_high - $d_low) / (100 * ($error_high - $error_low))}]
