* ==============================================================================
* pulser.sp  behavioural injection pulser for loop benches
* ==============================================================================
* The pulse starts at the half-way crossing of ref_inj, with no delay and the
* same edge, because pfd_bm assumes that the reference reaches inj unchanged.
* Its width is half the period of the band's centre frequency, by the same
* stand-in law as ring_bm: width = (1 + bandstep code) / (2 ftop). vvirt is
* not used.

.subckt pulser_bm ref_inj inj_en band0 band1 band2 band3 vvirt inj vdd vss
+ params: ftop=2.9e9 bandstep=0.045

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------
Bedge   edge   vss V = min(max(v(ref_inj,vss)/max(v(vdd,vss),0.1), 0), 1)
Benable enable vss V = 0.5*(1 + tanh(50*(v(inj_en,vss)/max(v(vdd,vss),0.1) - 0.5)))
Bcode   code   vss V =
+   0.5*(1 + tanh(50*(v(band0,vss)/max(v(vdd,vss),0.1) - 0.5)))
+ + 1.0*(1 + tanh(50*(v(band1,vss)/max(v(vdd,vss),0.1) - 0.5)))
+ + 2.0*(1 + tanh(50*(v(band2,vss)/max(v(vdd,vss),0.1) - 0.5)))
+ + 4.0*(1 + tanh(50*(v(band3,vss)/max(v(vdd,vss),0.1) - 0.5)))

* ------------------------------------------------------------------------------
* Width timer
* ------------------------------------------------------------------------------
* The timer counts pulse widths (1.0 ends the pulse) while the edge is high,
* stops at 1.5, and is cleared in about 50 ps once the edge is low.
Ctimer timer vss 1p
Btimer vss timer I = 1p*(v(edge,vss)*2*ftop/(1 + bandstep*v(code,vss))
+                    *0.5*(1 - tanh(20*(v(timer,vss) - 1.5)))
+                    - (1 - v(edge,vss))*v(timer,vss)/50p)

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
Binj inj vss V = v(vdd,vss)*v(enable,vss)*v(edge,vss)
+              *0.5*(1 - tanh(50*(v(timer,vss) - 1)))

.ends pulser_bm
