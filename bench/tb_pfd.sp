* tb_pfd.sp  phase detector pulse widths at 333 MHz
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0
.include ../spice/wire_0.15f.inc
.include ../spice/mismatch.inc
.include ../spice/pfd.sp
.include ../spice/cp.sp

* ==============================================================================
* tb_pfd.sp  up and dn widths for lead, lag and input capacitance
* ==============================================================================

.param period=3n edge=20p

* ------------------------------------------------------------------------------
* Supply and clocks
* ------------------------------------------------------------------------------
* The supply ramps up from zero, because the operating point of four
* bistable detectors does not always converge.
* Each detector sees the same reference and its own divider phase: ref leads
* by 50 ps and by 200 ps, and lags by 50 ps and by 200 ps, counted from the
* replica's output, which follows ref by about 55 ps at tt. The replica's
* receiver passes no first ref edge, so div starts a cycle later, or each
* detector would pair every div edge with the next ref edge.
Vdd     vdd    0 pwl(0 0 200p {vdd})
Vss     vss    0 0
Vctrl   vctrl  0 0.31
Vrep    vrep_s 0 0.55
Rrep    vrep_s vrep 10
Vref1   ref1_s 0 pulse(0 {vdd} 1n    {edge} {edge} {period/2-edge} {period})
Vref2   ref2_s 0 pulse(0 {vdd} 1n    {edge} {edge} {period/2-edge} {period})
Vref3   ref3_s 0 pulse(0 {vdd} 1n    {edge} {edge} {period/2-edge} {period})
Vref4   ref4_s 0 pulse(0 {vdd} 1n    {edge} {edge} {period/2-edge} {period})
Vdiv1   div1_s 0 pulse(0 {vdd} 4.105n {edge} {edge} {period/2-edge} {period})
Vdiv2   div2_s 0 pulse(0 {vdd} 4.255n {edge} {edge} {period/2-edge} {period})
Vdiv3   div3_s 0 pulse(0 {vdd} 4.005n {edge} {edge} {period/2-edge} {period})
Vdiv4   div4_s 0 pulse(0 {vdd} 3.855n {edge} {edge} {period/2-edge} {period})
Rref1   ref1_s ref1 100
Rref2   ref2_s ref2 100
Rref3   ref3_s ref3 100
Rref4   ref4_s ref4 100
Rdiv1   div1_s div1 100
Rdiv2   div2_s div2 100
Rdiv3   div3_s div3 100
Rdiv4   div4_s div4 100

* ------------------------------------------------------------------------------
* Detectors, each loaded by a pump
* ------------------------------------------------------------------------------
Xpfd1 ref1 div1 vrep up1 upb1 dn1 dnb1 vdd vss pfd
Xpfd2 ref2 div2 vrep up2 upb2 dn2 dnb2 vdd vss pfd
Xpfd3 ref3 div3 vrep up3 upb3 dn3 dnb3 vdd vss pfd
Xpfd4 ref4 div4 vrep up4 upb4 dn4 dnb4 vdd vss pfd
Xcp1  up1 upb1 dn1 dnb1 vss vdd vdd vctrl vdd vss cp
Xcp2  up2 upb2 dn2 dnb2 vss vdd vdd vctrl vdd vss cp
Xcp3  up3 upb3 dn3 dnb3 vss vdd vdd vctrl vdd vss cp
Xcp4  up4 upb4 dn4 dnb4 vss vdd vdd vctrl vdd vss cp

* The replica receivers start at their self-bias, since their coupling
* settles over 10 ns.
.ic v(xpfd1.rxin_r)=0.1025 v(xpfd2.rxin_r)=0.1025 v(xpfd3.rxin_r)=0.1025 v(xpfd4.rxin_r)=0.1025

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Widths are taken at half supply around the ninth reference edge (25 ns),
* after the start-up cycles.
.control
option method=trap
tran 1p 31n 0 1p
let half = 0.5*vecmax(v(vdd))
let start = 23.5n
foreach case 1 2 3 4
  meas tran up_rise  when v(up{$case})=$&half  rise=1 from=$&start
  meas tran up_fall  when v(up{$case})=$&half  fall=1 from=$&start
  meas tran dn_rise  when v(dn{$case})=$&half  rise=1 from=$&start
  meas tran dn_fall  when v(dn{$case})=$&half  fall=1 from=$&start
  meas tran upb_fall when v(upb{$case})=$&half fall=1 from=$&start
  meas tran dnb_rise when v(dnb{$case})=$&half rise=1 from=$&start
  let up_width = 1e12*(up_fall - up_rise)
  let dn_width = 1e12*(dn_fall - dn_rise)
  let up_skew  = 1e12*(upb_fall - up_rise)
  let dn_skew  = 1e12*(dnb_rise - dn_fall)
  echo up_width_case{$case}_ps = $&up_width
  echo dn_width_case{$case}_ps = $&dn_width
  echo upb_skew_case{$case}_ps = $&up_skew
  echo dnb_skew_case{$case}_ps = $&dn_skew
end

* Every reference cycle after the first must give one up and one dn pulse
* (the replica's receiver passes no first edge): the ninth of each after
* 2.5 ns lands on the last reference edge (28 ns).
foreach case 1 2 3 4
  meas tran up_ninth when v(up{$case})=$&half rise=9 from=2.5n
  meas tran dn_ninth when v(dn{$case})=$&half rise=9 from=2.5n
  let up_ninth_ns = 1e9*up_ninth
  let dn_ninth_ns = 1e9*dn_ninth
  echo up_ninth_edge_case{$case}_ns = $&up_ninth_ns
  echo dn_ninth_edge_case{$case}_ns = $&dn_ninth_ns
end

* Input capacitance, from the charge drawn on a rising input edge
meas tran ref_charge integ i(Vref2) from=24.9n to=25.15n
meas tran div_charge integ i(Vdiv2) from=25.15n to=25.4n
let ref_cap = -1e15*ref_charge/vecmax(v(vdd))
let div_cap = -1e15*div_charge/vecmax(v(vdd))
echo ref_input_ff = $&ref_cap
echo div_input_ff = $&div_cap
.endc

.end
