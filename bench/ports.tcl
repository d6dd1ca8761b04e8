# ==============================================================================
# ports.tcl  logic load on clk_ref and clk_div, and its PFD move
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] preset.tcl]

namespace eval ports {}

set ::ports::FLOP   DFFHQNx1_ASAP7_75t_R
set ::ports::BUFFER BUFx4_ASAP7_75t_R

# ------------------------------------------------------------------------------
# Logic load
# ------------------------------------------------------------------------------

# clk_div carries the Gray counter's seven flip-flops and 2 fF of wire.
# clk_ref carries 2 fF of wire into the root clock buffer, which drives the
# state registers' eight flip-flops and 2 fF of its own wire. Each flip-flop
# toggles (D from its own QN), as a counter bit does.
proc ports::logic_load {dir} {
    set flop   $::ports::FLOP
    set buffer $::ports::BUFFER
    set text "[ports::kit_includes $dir]
.subckt logic_load clk_ref clk_div vdd vss
Cw_ref   clk_ref  vss 2f
Xroot    vss vdd clk_ref clk_tree $buffer
Cw_tree  clk_tree vss 2f
Cw_div   clk_div  vss 2f
"
    for {set k 1} {$k <= 8} {incr k} {
        append text "Xref$k vss vdd clk_tree rq$k rq$k $flop\nCw_rq$k rq$k vss 0.3f\n"
    }
    for {set k 1} {$k <= 7} {incr k} {
        append text "Xdiv$k vss vdd clk_div dq$k dq$k $flop\nCw_dq$k dq$k vss 0.3f\n"
    }
    return "$text.ends logic_load\n"
}

# Equivalent for the long loop deck: one flip-flop on each port and a
# capacitor that takes the same charge a rising edge as the rest of the load.
# The capacitances are the load_move run's figures at tt.
proc ports::logic_load_equivalent {dir {cref 2.07f} {cdiv 4.82f}} {
    set flop $::ports::FLOP
    return "[ports::kit_includes $dir]
.subckt logic_load clk_ref clk_div vdd vss
Xref  vss vdd clk_ref rq rq $flop
Cw_rq rq      vss 0.3f
Cref  clk_ref vss $cref
Xdiv  vss vdd clk_div dq dq $flop
Cw_dq dq      vss 0.3f
Cdiv  clk_div vss $cdiv
.ends logic_load
"
}

proc ports::kit_includes {dir} {
    set text ""
    foreach cell [list $::ports::FLOP $::ports::BUFFER] {
        append text ".include [sim::kitcell $cell $dir]\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Front-end copy
# ------------------------------------------------------------------------------

# One reference buffer, pulser, divider and PFD on the shared ring taps.
# clk_ref and clk_div go through 0 V ammeters to the load, if there is one.
proc ports::front_end {suffix first period loaded {extra 0}} {
    set delay [expr {$first - 10e-12}]
    set high  [expr {$period / 2 - 20e-12}]
    set s $suffix
    set text "Vref_$s ref_src_$s 0 pulse(0 {vdd} $delay 20p 20p $high $period)
Rref_$s ref_src_$s ref_in_$s 100
Xrefbuf_$s ref_in_$s ref_pfd_$s ref_inj_$s clk_ref_$s vdd vss refbuf
Xpulser_$s ref_inj_$s inj_en band0 band1 band2 band3 vvirt inj_$s vdd vss pulser
Nsw_$s   vss inj_$s vss vss nmos_lvt nfin=60
Xdiv8_$s p0 vvirt div_$s clk_div_$s vdd vss div8
Xpfd_$s  ref_pfd_$s div_$s vvirt up_$s upb_$s dn_$s dnb_$s vdd vss pfd
Cw_rp_$s ref_pfd_$s vss {cwire}
Cw_ri_$s ref_inj_$s vss {cwire}
Cw_dv_$s div_$s     vss {cwire}
Cw_cr_$s clk_ref_$s vss {cwire}
Cw_cd_$s clk_div_$s vss {cwire}
"
    foreach node {up upb dn dnb} {
        append text "C${node}_$s ${node}_$s 0 1f\n"
    }
    if {$loaded} {
        append text "Vmref_$s clk_ref_$s lr_$s 0\nVmdiv_$s clk_div_$s ld_$s 0\n"
        append text "Xlogic_$s lr_$s ld_$s vdd vss logic_load\n"
        if {$extra > 0} {
            append text "Cx_ref_$s lr_$s vss ${extra}f\nCx_div_$s ld_$s vss ${extra}f\n"
        }
    }
    return $text
}

# ------------------------------------------------------------------------------
# Load move
# ------------------------------------------------------------------------------

# A free-running ring at band and vctrl drives two front-end copies on p0,
# one with the logic load and one without, and a reference at 312.5 MHz
# drives each through 100 ohm. Both dividers follow the same p0 edges, so
# the difference of their delays is the load's move alone. extra adds that
# many fF on each loaded port, to find the load allowed.
proc ports::load_move {band vctrl {extra 0} {period 3.2e-9} {periods 3} {kind full}} {
    set dir   [sim::workdir]
    set vdd   [sim::vdd]
    set name  ports_${band}_${vctrl}_${extra}_$kind
    set first 0.5e-9
    set stop  [expr {$first + ($periods + 0.5) * $period}]
    set vvirt 0.55
    set input [expr {$vdd / 2 - 0.45 * $vvirt}]

    set deck [sim::write [file join $dir $name.sp] "[sim::head "logic load move, band $band, vctrl $vctrl"]
[expr {$kind eq "full" ? [ports::logic_load $dir] : [ports::logic_load_equivalent $dir]}]
Vdd   vdd   0 pwl(0 0 100p {vdd})
Vss   vss   0 0
Vctrl vctrl 0 $vctrl
[preset::bits $band 1 0 0]
Xring     vctrl band0 band1 band2 band3 vss p0 p1 p2 vvirt vdd vss ring
Xcombiner p0 p1 p2 vvirt comb vdd vss combiner
Xoutbuf   comb clk_out vdd vss outbuf
Cout      clk_out 0 10f

[ports::front_end load $first $period 1 $extra]
[ports::front_end bare $first $period 0]
.ic v(p0)=0 v(p1)=$vvirt v(p2)=0 v(vvirt)=$vvirt v(vctrl)=$vctrl
.ic v(xdiv8_load.rxin)=$input v(xdiv8_bare.rxin)=$input
.ic v(xpfd_load.rxin_r)=$input v(xpfd_bare.rxin_r)=$input
.ic v(xcombiner.dbin)=$input v(xcombiner.dcin)=$input
.ic v(xoutbuf.bin)=[expr {$vdd / 2 - 0.44 * $vvirt}]
.options interp
.tran 1.5p $stop uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata $name.txt v(p0) v(vvirt) v(ref_in_load) v(ref_pfd_load) v(div_load) v(clk_ref_load) v(clk_div_load) v(ref_in_bare) v(ref_pfd_bare) v(div_bare) v(clk_ref_bare) v(clk_div_bare) i(vmref_load) i(vmdiv_load)
rusage
.endc
.end
"]
    set log [sim::run $dir $deck]
    set result [sim::python rebec.ports [file join $dir $name.txt] --vdd $vdd \
        --skip [expr {$first + 0.5 * $period}]]
    dict set result cpu_s [sim::cpu_seconds $log]
    return $result
}

# ------------------------------------------------------------------------------
# Main: figures at one corner
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set band  [sim::env REBEC_BAND 5]
    set vctrl [sim::env REBEC_VCTRL 0.2642]
    set extra [sim::env REBEC_EXTRA_FF 0]
    set result [ports::load_move $band $vctrl $extra]
    foreach name {
        ref_delay_load_ps ref_delay_bare_ps div_delay_load_ps div_delay_bare_ps
        pfd_zero_move_ps clk_ref_delay_ps clk_div_delay_ps
        div_falls_load div_falls_bare clk_div_falls ring_ghz
        clk_ref_charge_fc clk_div_charge_fc clk_ref_equivalent_ff
        clk_div_equivalent_ff cpu_s
    } {
        sim::figure $name [lindex [dict get $result $name] 0]
    }
}
