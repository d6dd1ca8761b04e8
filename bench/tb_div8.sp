* tb_div8  ring tap p0 through the divide-by-8 into the PFD and logic loads
* ==============================================================================
* tb_div8.sp  divider block testbench
* ==============================================================================
* The renamed kit flop DFFHQNx1_ASAP7_75t_R.spice (M devices renamed N, with
* its parasitic subcircuits) is read from the folder that ngspice runs in.

* ------------------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------------------
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param fring  = 2.5e9
.param vv     = 0.55
.param tedge  = 37.5p
.param tring  = {1/fring}
.param thigh  = {0.5*tring-tedge}
.param tstart = 0.2n
.param twarm  = 6n
.param ndiv   = 4

.include ../spice/wire_0.15f.inc
.include ../spice/mismatch.inc
.include ../spice/div8.sp
.include DFFHQNx1_ASAP7_75t_R.spice

* ------------------------------------------------------------------------------
* Supplies and tap
* ------------------------------------------------------------------------------
Vdd      vdd     0       pwl(0 0 100p {vdd})
Vvv      vvsrc   0       pwl(0 0 100p {vv})
Rvv      vvsrc   vvirt   2
Cvv      vvirt   0       1p
Vi_div   vdd     vd_div  0
Vv_div   vvirt   vv_div  0

* p1 and p2 are not needed here. The tap carries the combiner's buffer as well.
Vp0      s0      0       pulse(0 {vv} {tstart} {tedge} {tedge} {thigh} {tring})
Rp0      s0      p0      100
Nmp_comb ptap    p0      vvirt   vvirt   pmos_lvt nfin=64
Nmn_comb ptap    p0      0       0       nmos_lvt nfin=64
Cw_p0    p0      0       {cwire}
Cw_ptap  ptap    0       {cwire}

* ------------------------------------------------------------------------------
* Divider and load
* ------------------------------------------------------------------------------
* div drives one flop clock and 1 fF for the PFD. clk_div carries the logic
* load's equivalent from bench/ports.tcl: one toggling flop and 4.82 fF, which
* take the charge of the Gray counter's seven flops and 2 fF of wire at tt.
Xdiv     p0 vv_div div clk_div vd_div 0            div8
Xdload   0 vdd div 0 div_qn                        DFFHQNx1_ASAP7_75t_R
Cdiv     div     0       1f
Cw_div   div     0       {cwire}
Xgray    0 vdd clk_div gq gq                       DFFHQNx1_ASAP7_75t_R
Cw_gq    gq      0       0.3f
Cclk_div clk_div 0       4.82f
Cw_cdiv  clk_div 0       {cwire}

* The coupled input starts at the bias it holds once the tap runs.
.ic v(xdiv.rxin)={vdd/2-0.45*vv}

.csparam vsupply={vdd}
.csparam vtap={vv}
.csparam tring={tring}
.csparam twarm={twarm}
.csparam ndiv={ndiv}
.csparam tstop={twarm+(8*ndiv+4)/fring}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The operating point is skipped because the kit flop does not converge there
* with its clock low.
.control
tran 0.5p $&tstop 0 0.5p uic

let vhalf = vsupply/2
let vmid  = vtap/2
meas tran d0 when v(div)=$&vhalf rise=1 from=$&twarm
let ds = d0 - tring/4
let delay_sum = 0
let delay_min = 1
let delay_max = -1
let high_min = 1
let k = 1
while k <= ndiv
  meas tran dr when v(div)=$&vhalf rise=$&k from=$&ds
  meas tran df when v(div)=$&vhalf fall=$&k from=$&ds
  let ps = dr - tring
  meas tran pf when v(p0)=$&vmid fall=1 from=$&ps
  let dl = dr - pf
  let delay_sum = delay_sum + dl
  if dl < delay_min
    let delay_min = dl
  end
  if dl > delay_max
    let delay_max = dl
  end
  if df - dr < high_min
    let high_min = df - dr
  end
  let k = k + 1
end
meas tran dlast when v(div)=$&vhalf rise=$&ndiv from=$&ds

* clk_div against the same p0 falls
let kdelay_sum = 0
let k = 1
while k <= ndiv
  meas tran kr when v(clk_div)=$&vhalf rise=$&k from=$&ds
  let ps = kr - tring
  meas tran pk when v(p0)=$&vmid fall=1 from=$&ps
  let kdelay_sum = kdelay_sum + kr - pk
  let k = k + 1
end
meas tran klast when v(clk_div)=$&vhalf rise=$&ndiv from=$&ds
meas tran kfirst when v(clk_div)=$&vhalf rise=1 from=$&ds
let nper = ndiv - 1
let fdiv = nper/(dlast - d0)

let tend = d0 + nper*8*tring
meas tran i_div avg i(Vi_div) from=$&d0 to=$&tend
meas tran j_div avg i(Vv_div) from=$&d0 to=$&tend

let ring_ghz        = 1e-9/tring
let vvirt_v         = vtap
let div_mhz         = fdiv/1e6
let div_ratio       = 1/(tring*fdiv)
let clk_div_ratio   = (klast - kfirst)/(nper*tring)
let clk_div_delay_ps = 1e12*kdelay_sum/ndiv
let delay_ps        = 1e12*delay_sum/ndiv
let delay_spread_ps = 1e12*(delay_max - delay_min)
let div_high_ps     = 1e12*high_min
let power_div8_uw   = 1e6*vsupply*(i_div + j_div)
print ring_ghz vvirt_v div_mhz div_ratio delay_ps delay_spread_ps div_high_ps
print clk_div_ratio clk_div_delay_ps
print power_div8_uw
.endc

.end
