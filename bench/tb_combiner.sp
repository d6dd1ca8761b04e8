* tb_combiner  ring taps through combiner and outbuf into a serializer clock load
* ==============================================================================
* tb_combiner.sp  combiner and output buffer block testbench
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
.param duty   = 0.5
.param tedge  = 37.5p
.param tring  = {1/fring}
.param thigh  = {duty*tring-tedge}
.param tstart = 0.2n
.param twarm  = 5n
.param ncycle = 6

.include ../spice/wire_0.15f.inc
.include ../spice/mismatch.inc
.include ../spice/combiner.sp
.include ../spice/outbuf.sp
.include ../spice/div8.sp
.include DFFHQNx1_ASAP7_75t_R.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Every block has its own ammeter. vvirt comes through 2 ohm, like the starved
* supply of the ring, and starts with vdd from zero.
Vdd      vdd     0       pwl(0 0 100p {vdd})
Vvv      vvsrc   0       pwl(0 0 100p {vv})
Rvv      vvsrc   vvirt   2
Cvv      vvirt   0       1p
Vi_comb  vdd     vd_comb 0
Vi_ob    vdd     vd_ob   0
Vi_div   vdd     vd_div  0
Vi_ser   vdd     vd_ser  0
Vv_comb  vvirt   vv_comb 0
Vv_div   vvirt   vv_div  0

* ------------------------------------------------------------------------------
* Ring taps
* ------------------------------------------------------------------------------
* p2 lags p0 by a third of a period and p1 by two thirds, as in the ring.
Vp0      s0      0       pulse(0 {vv} {tstart}           {tedge} {tedge} {thigh} {tring})
Vp2      s2      0       pulse(0 {vv} {tstart+tring/3}   {tedge} {tedge} {thigh} {tring})
Vp1      s1      0       pulse(0 {vv} {tstart+2*tring/3} {tedge} {tedge} {thigh} {tring})
Rp0      s0      p0      100
Rp1      s1      p1      100
Rp2      s2      p2      100

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------
* clk_div carries the logic load's equivalent from bench/ports.tcl.
Xcomb    p0 p1 p2 vv_comb comb vd_comb 0           combiner
Xdiv     p0 vv_div div clk_div vd_div 0            div8
Xob      comb clk_out vd_ob 0                      outbuf
Xser     0 vd_ser clk_out 0 ser_qn                 DFFHQNx1_ASAP7_75t_R
Cser     clk_out 0       10f
Cqn      ser_qn  0       0.5f
Xdload   0 vd_ser div 0 div_qn                     DFFHQNx1_ASAP7_75t_R
Cdiv     div     0       1f
Xgray    0 vd_ser clk_div gq gq                    DFFHQNx1_ASAP7_75t_R
Cw_gq    gq      0       0.3f
Cclk_div clk_div 0       4.82f

Cw_p0    p0      0       {cwire}
Cw_p1    p1      0       {cwire}
Cw_p2    p2      0       {cwire}
Cw_comb  comb    0       {cwire}
Cw_div   div     0       {cwire}

* The coupled inputs start at the bias they hold once the taps run, because
* the 1 Mohm receivers would take tens of nanoseconds to get there alone.
.ic v(xob.bin)={vdd/2-0.44*vv} v(xdiv.rxin)={vdd/2-0.45*vv}
.ic v(xcomb.dbin)={vdd/2-0.45*vv} v(xcomb.dcin)={vdd/2-0.45*vv}

.csparam vsupply={vdd}
.csparam vtap={vv}
.csparam tring={tring}
.csparam twarm={twarm}
.csparam ncycle={ncycle}
.csparam tstop={twarm+(ncycle+1)/fring}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Six output edges a ring period are compared with an ideal grid started at
* the first rising edge. The operating point is skipped because the kit flop
* does not converge there with its clock low.
.control
tran 0.5p $&tstop 0 0.5p uic

let vhalf = vsupply/2
let vmid  = vtap/2
meas tran t0 when v(clk_out)=$&vhalf rise=1 from=$&twarm
let ts = t0 - tring/12
let nout   = 3*ncycle
let duty_min = 1
let duty_max = 0
let err_min = 1
let err_max = -1
let k = 1
while k <= nout
  meas tran tr  when v(clk_out)=$&vhalf rise=$&k from=$&ts
  let kn = k + 1
  meas tran trn when v(clk_out)=$&vhalf rise=$&kn from=$&ts
  meas tran tf  when v(clk_out)=$&vhalf fall=$&k from=$&ts
  let d = (tf - tr)/(trn - tr)
  if d < duty_min
    let duty_min = d
  end
  if d > duty_max
    let duty_max = d
  end
  let er = tr - t0 - (2*k - 2)*tring/6
  let ef = tf - t0 - (2*k - 1)*tring/6
  if er < err_min
    let err_min = er
  end
  if er > err_max
    let err_max = er
  end
  if ef < err_min
    let err_min = ef
  end
  if ef > err_max
    let err_max = ef
  end
  let k = k + 1
end
meas tran tlast when v(clk_out)=$&vhalf rise=$&nout from=$&ts
let nper = nout - 1
let fout = nper/(tlast - t0)
let fring_in = 1/tring

* combiner node, read at half of vvirt
meas tran c0 when v(comb)=$&vmid rise=1 from=$&twarm
let cs = c0 - tring/12
meas tran c1 when v(comb)=$&vmid fall=1 from=$&cs
meas tran c2 when v(comb)=$&vmid rise=2 from=$&cs
let comb_duty = (c1 - c0)/(c2 - c0)

* power over whole ring periods, vvirt current counted at vdd
let tend = t0 + ncycle*tring
meas tran i_comb avg i(Vi_comb) from=$&t0 to=$&tend
meas tran j_comb avg i(Vv_comb) from=$&t0 to=$&tend
meas tran i_ob   avg i(Vi_ob)   from=$&t0 to=$&tend
meas tran i_div  avg i(Vi_div)  from=$&t0 to=$&tend
meas tran j_div  avg i(Vv_div)  from=$&t0 to=$&tend

let ring_ghz          = fring_in/1e9
let vvirt_v           = vtap
let clk_out_ghz       = fout/1e9
let clk_out_ratio     = fout/fring_in
let duty_min_pct      = 100*duty_min
let duty_max_pct      = 100*duty_max
let comb_duty_pct     = 100*comb_duty
let edge_error_pp_ps  = 1e12*(err_max - err_min)
let power_combiner_uw = 1e6*vsupply*(i_comb + j_comb)
let power_outbuf_uw   = 1e6*vsupply*i_ob
let power_div8_uw     = 1e6*vsupply*(i_div + j_div)
let power_path_uw     = power_combiner_uw + power_outbuf_uw
print ring_ghz vvirt_v clk_out_ghz clk_out_ratio duty_min_pct duty_max_pct
print comb_duty_pct edge_error_pp_ps
print power_combiner_uw power_outbuf_uw power_path_uw power_div8_uw
.endc

.end
