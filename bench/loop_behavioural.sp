* Rebec closed loop on behavioural block models
* ==============================================================================
* loop_behavioural.sp  closed tracking loop on behavioural models
* ==============================================================================
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0

.include models/refbuf.sp
.include models/pulser.sp
.include models/pfd.sp
.include models/cp.sp
.include models/lpf.sp
.include models/vmon.sp
.include models/ring.sp
.include models/div8.sp
.include models/combiner.sp
.include models/outbuf.sp

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
.param fref        = 312.5e6
.param tref        = {1/fref}
.param band_code   = 4
.param preset      = 0.01
.param phase_error = 50p
.param refbuf_lag  = 15p
.param cycles_on   = 100
.param cycles_off  = 300

* ring law, passed to ring_bm and pulser_bm
.param ftop     = 2.9e9
.param bandstep = 0.045
.param kvco     = -1.7e9
.param vcenter  = 0.31

* vctrl for 8 fref on this band, and the preset 1 % fast
.param vlock   = {vcenter + (ftop/(1 + bandstep*band_code) - 8*fref)/(-kvco)}
.param vpreset = {vlock - preset*8*fref/(-kvco)}
.param fpreset = {(1 + preset)*8*fref}

* The ring starts at a quarter cycle, so p0 falls at (0.25 + k)/fpreset. The
* third fall (k = 2) is placed phase_error ahead of the first injection, and
* the divider starts at a count of 1 so that the same fall makes div rise.
.param tedge = {2.25/fpreset + phase_error - refbuf_lag}

.csparam tref       = {tref}
.csparam tedge      = {tedge}
.csparam cycles_on  = {cycles_on}
.csparam cycles_off = {cycles_off}
.csparam vdd        = {vdd}

* ------------------------------------------------------------------------------
* Supplies and static bits
* ------------------------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vss    vss    0 0
Vinj_en inj_en 0 {vdd}
Vhold  hold   0 0
Vgain  gain   0 {vdd}
Vband0 band0  0 {vdd*(band_code - 2*floor(band_code/2))}
Vband1 band1  0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Vband2 band2  0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Vband3 band3  0 {vdd*floor(band_code/8)}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* 20 ps edges through 100 ohm; the half-way crossing of cycle n is at
* tedge + n tref
Vref   ref_source 0 PULSE(0 {vdd} {tedge - 10p} 20p 20p {tref/2 - 20p} {tref})
Rref   ref_source ref_in 100
Cref   ref_in     vss    1f

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
Xrefbuf   ref_in ref_pfd ref_inj vdd vss refbuf_bm delay={refbuf_lag}
Xpulser   ref_inj inj_en band0 band1 band2 band3 vvirt inj vdd vss pulser_bm
+         ftop={ftop} bandstep={bandstep}
Xpfd      ref_pfd div up upb dn dnb vdd vss pfd_bm
Xcp       up upb dn dnb hold gain vctrl vdd vss cp_bm
Xlpf      vctrl gain vdd vss lpf_bm
Xvmon     vctrl vlow vhigh vdd vss vmon_bm
Xring     vctrl band0 band1 band2 band3 inj p0 p1 p2 vvirt vdd vss ring_bm
+         ftop={ftop} bandstep={bandstep} kvco={kvco} vcenter={vcenter}
Xdiv8     p0 vvirt div vdd vss div8_bm count0=1
Xcombiner p0 p1 p2 vvirt line vdd vss combiner_bm
Xoutbuf   line clk_out vdd vss outbuf_bm

* serializer clock pin; a capacitor is enough because outbuf_bm drives ideally
Cload     clk_out vss 1f

.ic v(vctrl)={vpreset} v(xlpf.zero)={vpreset} v(xring.phase)=0.25

.save v(clk_out) v(vctrl) v(inj) v(p0) v(vlow) v(vhigh)

* ------------------------------------------------------------------------------
* Runs and measurements
* ------------------------------------------------------------------------------
* Run 0 has injection on and the high pump current, run 1 injection off and
* the low current. Output rising edges are read against the ideal grid
* tedge + n tref + j tref/24, and the 24 edges of reference cycle n give its
* mean phase. Every model edge is smooth and timed by integrators, so a 4 ps
* step limit holds the figures to 0.1 ps; with kit devices in the loop the
* limit must be 1 ps.
.control
let tout = tref/24
let grid = 1p
let pass = 0
while pass < 2
  setplot const
  if pass = 0
    let cycles = cycles_on
  else
    let cycles = cycles_off
    alter vinj_en dc = 0
    alter vgain dc = 0
  end
  let tstop = tedge + (cycles + 1)*tref
  tran 1p $&tstop 0 4p

  * ring lock point at the last injection, and the window monitor
  let tend = tedge + cycles*tref
  meas tran vlow_end find v(vlow) at=$&tend
  meas tran vhigh_end find v(vhigh) at=$&tend
  if pass = 0
    meas tran inj_last when v(inj)=$&vdd/2 rise=$&cycles
    let from = inj_last - 200p
    meas tran p0_last when v(p0)=0.275 fall=1 from=$&from
    let lock_point = (p0_last - inj_last)*1e12
    echo lock_point_ps = $&lock_point
  end

  * rising edges on a uniform grid
  linearize v(clk_out) v(vctrl)
  let points = length(time)
  let edge   = v(clk_out) - vdd/2
  let before = edge[0,points-2]
  let after  = edge[1,points-1]
  let rising = (before lt 0) and (after ge 0)
  let since  = time[0,points-2] - tedge + grid*(-before)/(after - before + 1 - rising)

  * edge phase folded around the first edge of the last cycle
  let last   = cycles - 1
  let first  = floor((tedge + last*tref)/grid)
  let span   = floor(tout/grid)
  let hits   = rising[first,first+span]
  let centre = mean(hits*since[first,first+span])/mean(hits) - last*tref
  let phase  = since - tout*floor((since - centre)/tout + 0.5)

  * per-cycle means
  let cycle_phase = vector(cycles)
  let cycle_vctrl = vector(cycles)
  let cycle_edges = vector(cycles)
  let width = floor(tref/grid) - 1
  let n = 0
  while n < cycles
    let start = floor((tedge + centre - tout/2 + n*tref)/grid)
    let hits  = rising[start,start+width]
    let cycle_edges[n] = mean(hits)*(width + 1)
    let cycle_phase[n] = mean(hits*phase[start,start+width])/max(mean(hits), 1e-9)
    let start = floor((tedge + n*tref)/grid)
    let cycle_vctrl[n] = mean(v(vctrl)[start,start+width])
    let n = n + 1
  end
  if pass = 0
    print cycle_phase cycle_vctrl cycle_edges > loop_behavioural_on.txt
  else
    print cycle_phase cycle_vctrl cycle_edges > loop_behavioural_off.txt
  end

  * last eight cycles
  let tail      = cycle_phase[cycles-8,cycles-1]
  let drift     = (vecmax(tail) - vecmin(tail))*1e12
  let settled   = mean(tail)
  let vsettled  = mean(cycle_vctrl[cycles-8,cycles-1])
  let edges_min = vecmin(cycle_edges[cycles-8,cycles-1])
  let edges_max = vecmax(cycle_edges[cycles-8,cycles-1])

  * first cycle from which every mean phase stays within 1 ps of the settled one
  let n = cycles - 1
  while n > 0
    if abs(cycle_phase[n] - settled) > 1p
      break
    end
    let n = n - 1
  end
  let settle_cycles = n + 1

  * vctrl time constant from cycles at 15 % and 45 % of the run
  let early = floor(cycles*0.15 + 0.5)
  let late  = floor(cycles*0.45 + 0.5)
  let ratio = abs(cycle_vctrl[early] - vsettled)/abs(cycle_vctrl[late] - vsettled)
  let tau   = (late - early)*tref/ln(ratio)*1e9

  if pass = 0
    echo lock_drift_ps = $&drift
    echo vctrl_settled = $&vsettled
    echo settle_cycles = $&settle_cycles
    echo tau_ns = $&tau
    echo edges_per_cycle_min = $&edges_min
    echo edges_per_cycle_max = $&edges_max
  else
    echo off_lock_drift_ps = $&drift
    echo off_vctrl_settled = $&vsettled
    echo off_settle_cycles = $&settle_cycles
    echo off_tau_ns = $&tau
    echo off_edges_per_cycle_min = $&edges_min
    echo off_edges_per_cycle_max = $&edges_max
  end
  setplot const
  let pass = pass + 1
end
.endc

.end
