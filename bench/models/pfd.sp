* ==============================================================================
* pfd.sp  behavioural tri-state PFD for loop benches
* ==============================================================================
* Every edge in the timing path is timed by an integrator started at its
* clock's half-way crossing, so that it holds exactly whatever the time step;
* a sharp edge between time points would move the PFD's zero by up to a step.
* The reference passes the same 40 ps timer, with the same edge, that div8_bm
* places after p0's falling edge, so that the PFD's zero is the injection lock
* point.
*
* Each flop rises clk_to_out after its clock. A hold latch keeps it high past
* the end of its clock, and a block latch keeps it low after reset until its
* clock has gone low and its timer has cleared, as in a flop with D tied high.

.subckt pfd_bm ref div up upb dn dnb vdd vss
+ params: ref_delay=40p reset_delay=30p clk_to_out=20p tau=2p edge=6p

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
Bref_level ref_level vss V = v(ref,vss)/max(v(vdd,vss),0.1)
Bdiv_level div_level vss V = v(div,vss)/max(v(vdd,vss),0.1)

Cref_timer ref_timer vss 1f
Rref_timer ref_timer vss 1T
Bref_timer vss ref_timer I = 1f*1e12*(v(ref_level,vss)
+   *0.5*(1 - tanh((v(ref_timer,vss) - 1e12*(ref_delay + 5*edge))/(1e12*edge)))
+   - 0.5*(1 - tanh(60*(v(ref_level,vss) - 0.05)))*v(ref_timer,vss)/10)
Bref_late ref_late vss V = (tanh((v(ref_timer,vss) - 1e12*ref_delay)/(1e12*edge)) + tanh(ref_delay/edge))
+                         /(1 + tanh(ref_delay/edge))

* ------------------------------------------------------------------------------
* UP flop
* ------------------------------------------------------------------------------
Cup_timer up_timer vss 1f
Rup_timer up_timer vss 1T
Bup_timer vss up_timer I = 1f*1e12*(v(ref_late,vss)
+   *0.5*(1 - tanh((v(up_timer,vss) - 1e12*(clk_to_out + 5*edge))/(1e12*edge)))
+   - 0.5*(1 - tanh(60*(v(ref_late,vss) - 0.05)))*v(up_timer,vss)/10)
Bup_edge up_edge vss V = (tanh((v(up_timer,vss) - 1e12*clk_to_out)/(1e12*edge)) + tanh(clk_to_out/edge))
+                      /(1 + tanh(clk_to_out/edge))*(1 - v(up_block,vss))

Cup_block up_block vss 1f
Rup_block up_block vss 1T
Bup_block vss up_block I = 1f*(v(reset,vss)*(1 - v(up_block,vss))
+   - 0.5*(1 - tanh(5*(v(up_timer,vss) - 1)))*v(up_block,vss)
+   - 1000*u(1p - time)*v(up_block,vss))/tau

Cup_hold up_hold vss 1f
Rup_hold up_hold vss 1T
Bup_hold vss up_hold I = 1f*(0.5*(1 + tanh(30*(v(up_edge,vss) - 0.9)))*(1 - v(up_hold,vss))
+   - 10*v(reset,vss)*v(up_hold,vss)
+   - 1000*u(1p - time)*v(up_hold,vss))/tau

Bup_state up_state vss V = v(up_edge,vss) + v(up_hold,vss) - v(up_edge,vss)*v(up_hold,vss)

* ------------------------------------------------------------------------------
* DN flop
* ------------------------------------------------------------------------------
Cdn_timer dn_timer vss 1f
Rdn_timer dn_timer vss 1T
Bdn_timer vss dn_timer I = 1f*1e12*(v(div_level,vss)
+   *0.5*(1 - tanh((v(dn_timer,vss) - 1e12*(clk_to_out + 5*edge))/(1e12*edge)))
+   - 0.5*(1 - tanh(60*(v(div_level,vss) - 0.05)))*v(dn_timer,vss)/10)
Bdn_edge dn_edge vss V = (tanh((v(dn_timer,vss) - 1e12*clk_to_out)/(1e12*edge)) + tanh(clk_to_out/edge))
+                      /(1 + tanh(clk_to_out/edge))*(1 - v(dn_block,vss))

Cdn_block dn_block vss 1f
Rdn_block dn_block vss 1T
Bdn_block vss dn_block I = 1f*(v(reset,vss)*(1 - v(dn_block,vss))
+   - 0.5*(1 - tanh(5*(v(dn_timer,vss) - 1)))*v(dn_block,vss)
+   - 1000*u(1p - time)*v(dn_block,vss))/tau

Cdn_hold dn_hold vss 1f
Rdn_hold dn_hold vss 1T
Bdn_hold vss dn_hold I = 1f*(0.5*(1 + tanh(30*(v(dn_edge,vss) - 0.9)))*(1 - v(dn_hold,vss))
+   - 10*v(reset,vss)*v(dn_hold,vss)
+   - 1000*u(1p - time)*v(dn_hold,vss))/tau

Bdn_state dn_state vss V = v(dn_edge,vss) + v(dn_hold,vss) - v(dn_edge,vss)*v(dn_hold,vss)

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* The AND sets a latch that clears only once reset is asserted and UP and DN
* are both low, so that a reset, once started, always completes. The delay is
* an RC (reset_delay = RC ln 2), and reset is exactly zero below half-way.
Cpair pair vss 1f
Rpair pair vss 1T
Bpair vss pair I = 1f*(0.5*(1 + tanh(30*(v(up_state,vss)*v(dn_state,vss) - 0.5)))
+   *(1 - v(pair,vss))
+   - v(reset,vss)*0.5*(1 - tanh(30*(v(up_state,vss) + v(dn_state,vss) - 0.1)))
+   *v(pair,vss))/tau

Clate pair_late vss 1f
Rlate pair_late vss 1T
Blate vss pair_late I = 1f*(v(pair,vss) - v(pair_late,vss))/(reset_delay/0.693147)

Breset reset vss V = max(0, tanh(50*(v(pair_late,vss) - 0.5)))

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
Bup  up  vss V = v(vdd,vss)*v(up_state,vss)
Bupb upb vss V = v(vdd,vss)*(1 - v(up_state,vss))
Bdn  dn  vss V = v(vdd,vss)*v(dn_state,vss)
Bdnb dnb vss V = v(vdd,vss)*(1 - v(dn_state,vss))

.ends pfd_bm
