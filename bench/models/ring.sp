* ==============================================================================
* ring.sp  behavioural injection-locked ring for loop benches
* ==============================================================================
* The ring is one phase state theta, in cycles, and p0 falls at theta = 0.5.
*
* Free-running frequency: ftop / (1 + bandstep code) + kvco (vctrl - vcenter).
*
* Injection: while inj is high, the phase error e against the lock point (p0
* falling at inj's rising edge, advancing at the ring frequency from there)
* decays at the rate 2 f ln(1/(1 - beta)). A pulse of half a ring period
* therefore removes exactly the fraction beta of the error. The edge is taken
* where the integral of inj's level starts, which is its half-way crossing
* when the edge is symmetric.

.subckt ring_bm vctrl band0 band1 band2 band3 inj p0 p1 p2 vvirt vdd vss
+ params: ftop=2.9e9 bandstep=0.045 kvco=-1.7e9 vcenter=0.31 beta=0.25
+         vlevel=0.55 fmin=0.5e9 edge=0.15 lock=0

* ------------------------------------------------------------------------------
* Band code and frequency
* ------------------------------------------------------------------------------
Bcode code vss V =
+   0.5*(1 + tanh(50*(v(band0,vss)/max(v(vdd,vss),0.1) - 0.5)))
+ + 1.0*(1 + tanh(50*(v(band1,vss)/max(v(vdd,vss),0.1) - 0.5)))
+ + 2.0*(1 + tanh(50*(v(band2,vss)/max(v(vdd,vss),0.1) - 0.5)))
+ + 4.0*(1 + tanh(50*(v(band3,vss)/max(v(vdd,vss),0.1) - 0.5)))

* ring frequency in GHz
Bfreq freq vss V = max(ftop/(1 + bandstep*v(code,vss))
+                      + kvco*(v(vctrl,vss) - vcenter), fmin)/1e9

* ------------------------------------------------------------------------------
* Injection window and lock-point phase
* ------------------------------------------------------------------------------
* switch gate load stand-in
Cinj  inj  vss 5f

* The gate is inj's own level, so that the lock point is inj's half-way
* crossing however the time points fall on the edge.
Bgate gate vss V = min(max(v(inj,vss)/max(v(vdd,vss),0.1), 0), 1)

* Lock-point phase in cycles since inj rose; cleared only once inj is below
* 5 % of vdd, so that clearing never overlaps the start of a pulse.
Celapsed elapsed vss 1p
Belapsed vss elapsed I = 1p*(1e9*v(freq,vss)*v(gate,vss)
+       - 0.5*(1 - tanh(30*(v(gate,vss) - 0.05)))
+       *v(elapsed,vss)/20p)

* error e = wrap(theta - 0.5 - elapsed + lock f) in cycles, by the half-angle
* form of atan2; p0 falls `lock` after inj rises at lock
Berror error vss V = atan(-sin(2*pi*(v(phase,vss) - v(elapsed,vss) + lock*1e9*v(freq,vss)))
+                    /max(1 - cos(2*pi*(v(phase,vss) - v(elapsed,vss) + lock*1e9*v(freq,vss))), 1e-9))/pi

* ------------------------------------------------------------------------------
* Phase state
* ------------------------------------------------------------------------------
* theta in cycles on a 1 pF integrator. Trapezoidal integration of a constant
* rate is exact, so the ring holds its frequency at any time step.
Cphase phase vss 1p
Bphase vss phase I = 1p*1e9*v(freq,vss)
+                    *(1 - 2*ln(1/(1 - beta))*v(gate,vss)*v(error,vss))

* ------------------------------------------------------------------------------
* Supply and taps
* ------------------------------------------------------------------------------
Bvirt vvirt vss V = vlevel

* p1 lags p0 by 240 degrees and p2 by 120 degrees
Bp0 p0 vss V = v(vvirt,vss)*0.5*(1 + tanh(sin(2*pi*v(phase,vss))/edge))
Bp1 p1 vss V = v(vvirt,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 2/3))/edge))
Bp2 p2 vss V = v(vvirt,vss)*0.5*(1 + tanh(sin(2*pi*(v(phase,vss) - 1/3))/edge))

.ends ring_bm
