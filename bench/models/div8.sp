* ==============================================================================
* div8.sp  behavioural divide-by-8 for loop benches
* ==============================================================================
* A synchronous 3-bit count of p0's falling edges in continuous master-slave
* latches. div follows p0's falling edge by exactly the delay (40 ps), timed
* by an integrator started at the edge's half-way crossing. No edge in the
* timing path is sharpened, because a sharp edge between time points would
* move the PFD's zero by up to a time step, and no ideal line is used, because
* it stalls ngspice's time step control.
*
* count0 is the count before the first edge, loaded at the operating point.
* div rises on the edge that takes the count from 3 to 4.

.subckt div8_bm p0 vvirt div vdd vss params: count0=0 delay=40p tau=2p edge=6p

* ------------------------------------------------------------------------------
* Clock, high while p0 is low
* ------------------------------------------------------------------------------
* The latches open at 70 % (masters) and 30 % (slaves) of the p0 swing, so that
* they never follow together.
Blevel level vss V = v(p0,vss)/max(v(vvirt,vss),0.1)
Bclock clock vss V = 1 - v(level,vss)
Bopen_master open_master vss V = 0.5*(1 + tanh(30*(v(level,vss) - 0.7)))
Bopen_slave  open_slave  vss V = 0.5*(1 - tanh(30*(v(level,vss) - 0.3)))

* ------------------------------------------------------------------------------
* Next count
* ------------------------------------------------------------------------------
* Each next state is snapped back to 0 or 1, so that small latch errors decay
* instead of building up over the run.
Bbit0  bit0  vss V = 0.5*(1 + tanh(10*(v(slave0,vss) - 0.5))/tanh(5))
Bbit1  bit1  vss V = 0.5*(1 + tanh(10*(v(slave1,vss) - 0.5))/tanh(5))
Bbit2  bit2  vss V = 0.5*(1 + tanh(10*(v(slave2,vss) - 0.5))/tanh(5))
Bnext0 next0 vss V = 1 - v(bit0,vss)
Bnext1 next1 vss V = v(bit1,vss) + v(bit0,vss) - 2*v(bit1,vss)*v(bit0,vss)
Bcarry carry vss V = v(bit1,vss)*v(bit0,vss)
Bnext2 next2 vss V = v(bit2,vss) + v(carry,vss) - 2*v(bit2,vss)*v(carry,vss)

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------
* The preset term acts only at time zero and loads count0.
Cmaster0 master0 vss 1f
Cmaster1 master1 vss 1f
Cmaster2 master2 vss 1f
Rmaster0 master0 vss 1T
Rmaster1 master1 vss 1T
Rmaster2 master2 vss 1T
Rslave0  slave0  vss 1T
Rslave1  slave1  vss 1T
Rslave2  slave2  vss 1T
Bmaster0 vss master0 I = 1f*v(open_master,vss)*(v(next0,vss) - v(master0,vss))/tau
Bmaster1 vss master1 I = 1f*v(open_master,vss)*(v(next1,vss) - v(master1,vss))/tau
Bmaster2 vss master2 I = 1f*v(open_master,vss)*(v(next2,vss) - v(master2,vss))/tau

Cslave0 slave0 vss 1f
Cslave1 slave1 vss 1f
Cslave2 slave2 vss 1f
Bslave0 vss slave0 I = 1f*(v(open_slave,vss)*(v(master0,vss) - v(slave0,vss))
+   + 1000*u(1p - time)*(count0 - 2*floor(count0/2) - v(slave0,vss)))/tau
Bslave1 vss slave1 I = 1f*(v(open_slave,vss)*(v(master1,vss) - v(slave1,vss))
+   + 1000*u(1p - time)*(floor(count0/2) - 2*floor(count0/4) - v(slave1,vss)))/tau
Bslave2 vss slave2 I = 1f*(v(open_slave,vss)*(v(master2,vss) - v(slave2,vss))
+   + 1000*u(1p - time)*(floor(count0/4) - 2*floor(count0/8) - v(slave2,vss)))/tau

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* A timer started at every falling edge of p0 gives the delay. The output
* holds the top bit's previous value until the timer crosses the delay, then
* switches to the new one along a tanh edge of about 13 ps.
Ctimer timer vss 1f
Rtimer timer vss 1T
Btimer vss timer I = 1f*1e12*(v(clock,vss)
+                    *0.5*(1 - tanh((v(timer,vss) - 1e12*(delay + 5*edge))/(1e12*edge)))
+                    - 0.5*(1 - tanh(60*(v(clock,vss) - 0.05)))*v(timer,vss)/10)
Bswitch switch vss V = (tanh((v(timer,vss) - 1e12*delay)/(1e12*edge)) + tanh(delay/edge))
+                      /(1 + tanh(delay/edge))

Cprevious previous vss 1f
Rprevious previous vss 1T
Bprevious vss previous I = 1f*(0.5*(1 + tanh(60*(v(switch,vss) - 0.95)))
+                          *(v(bit2,vss) - v(previous,vss))
+   + 1000*u(1p - time)*(floor(count0/4) - 2*floor(count0/8) - v(previous,vss)))/tau

Bdiv div vss V = v(vdd,vss)*(v(bit2,vss)*v(switch,vss)
+                            + v(previous,vss)*(1 - v(switch,vss)))

.ends div8_bm
