* tb_cp.sp  charge pump currents, hold preset and filter bypass
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0
.include ../spice/wire_0.15f.inc
.include ../spice/mismatch.inc
.include ../spice/cp.sp
.include ../spice/lpf.sp

* ==============================================================================
* tb_cp.sp  pump currents over the window, hold preset, R1 bypass
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and static controls
* ------------------------------------------------------------------------------
Vdd    vdd     0 {vdd}
Vss    vss     0 0
Vup    up_s    0 0
Vupb   upb_s   0 {vdd}
Vdn    dn_s    0 0
Vdnb   dnb_s   0 {vdd}
Vhold  hold_s  0 0
Vgain  gain_s  0 0
Vinj   inj_s   0 {vdd}
Rup    up_s    up    100
Rupb   upb_s   upb   100
Rdn    dn_s    dn    100
Rdnb   dnb_s   dnb   100
Rhold  hold_s  hold  100
Rgain  gain_s  gain  100
Rinj   inj_s   inj_en 100

* ------------------------------------------------------------------------------
* Pump into a held control voltage
* ------------------------------------------------------------------------------
Vctrl  vctrl   0 0.31
Xcp    up upb dn dnb hold gain inj_en vctrl vdd vss cp

* ------------------------------------------------------------------------------
* Pump parked on its own filter
* ------------------------------------------------------------------------------
Xpark  vss vdd vss vdd vdd vss vss vpark vdd vss cp
Xparkf vpark vss vss vdd vdd vss lpf

* ------------------------------------------------------------------------------
* Filter with the bypass closed
* ------------------------------------------------------------------------------
Vfilt  vfilt 0 dc 0.31 ac 1
Vbyp   bypass 0 {vdd}
Xlpf   vfilt bypass vdd vss vdd vss lpf

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
op
let hold = v(vpark)
echo hold_v = $&hold
let supply = v(vdd)
set vsupply = $&supply
let c2 = @c.xlpf.c2[capacitance]
set c2value = $&c2

* Currents into vctrl: UP sinks, so its sign is flipped.
foreach gain 0 1
  if $gain = 1
    alter Vgain dc = $vsupply
  else
    alter Vgain dc = 0
  end
  foreach level 120 310 500
    let volts = $level/1000
    alter Vctrl dc = $&volts
    alter Vup dc = $vsupply
    alter Vupb dc = 0
    op
    let current = -1e6*i(Vctrl)
    set iup = $&current
    alter Vup dc = 0
    alter Vupb dc = $vsupply
    alter Vdn dc = $vsupply
    alter Vdnb dc = 0
    op
    let current = 1e6*i(Vctrl)
    set idn = $&current
    alter Vdn dc = 0
    alter Vdnb dc = $vsupply
    op
    let idle = 1e9*i(Vctrl)
    let mismatch = 100*($iup - $idn)/(0.5*($iup + $idn))
    echo iup_gain{$gain}_at{$level}mv_ua = $iup
    echo idn_gain{$gain}_at{$level}mv_ua = $idn
    echo mismatch_gain{$gain}_at{$level}mv_pct = $&mismatch
    echo idle_gain{$gain}_at{$level}mv_na = $&idle
  end
end

* Bypass resistance: C2 is taken out of the admittance, and C1 is close to a
* short at 10 MHz beside the series resistance.
foreach level 120 310 500
  let volts = $level/1000
  alter Vfilt dc = $&volts
  ac lin 1 10meg 10meg
  let admittance = -i(Vfilt) - j(2*pi*1e7*$c2value)
  let bypass = real(1/admittance)
  echo bypass_at{$level}mv_ohm = $&bypass
end
.endc

.end
