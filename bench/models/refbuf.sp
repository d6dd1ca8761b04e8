* ==============================================================================
* refbuf.sp  behavioural reference buffer for loop benches
* ==============================================================================
* Both outputs come from one node, so they match exactly. The delay is timed by
* an integrator of the squared input, started at its half-way crossing, so it
* holds exactly whatever the time step; an ideal line would do the same but
* stalls ngspice's time step control. The output edge is a tanh of about
* 13 ps, offset so that it starts from exactly zero.

.subckt refbuf_bm ref_in ref_pfd ref_inj vdd vss params: delay=15p gain=4 edge=6p

* ------------------------------------------------------------------------------
* Squarer
* ------------------------------------------------------------------------------
Bsquare square vss V = 0.5*(1 + tanh(gain*(v(ref_in,vss)/max(v(vdd,vss),0.1) - 0.5))
+                                /tanh(gain/2))

* ------------------------------------------------------------------------------
* Delay timer
* ------------------------------------------------------------------------------
* timer in ps since the half-way crossing; it stops five edge widths past the
* delay and is cleared in about 10 ps once the input is below 5 %
Ctimer timer vss 1f
Rtimer timer vss 1T
Btimer vss timer I = 1f*1e12*(v(square,vss)
+                    *0.5*(1 - tanh((v(timer,vss) - 1e12*(delay + 5*edge))/(1e12*edge)))
+                    - 0.5*(1 - tanh(60*(v(square,vss) - 0.05)))*v(timer,vss)/10)

Blate late vss V = (tanh((v(timer,vss) - 1e12*delay)/(1e12*edge)) + tanh(delay/edge))
+                  /(1 + tanh(delay/edge))

* ------------------------------------------------------------------------------
* Matched outputs
* ------------------------------------------------------------------------------
Bpfd ref_pfd vss V = v(vdd,vss)*v(late,vss)
Binj ref_inj vss V = v(vdd,vss)*v(late,vss)

.ends refbuf_bm
