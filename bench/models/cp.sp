* ==============================================================================
* cp.sp  behavioural charge pump for loop benches
* ==============================================================================
* UP sinks the pump current from vctrl and DN sources it, because the ring
* slows as vctrl rises. Each current fades out within 50 mV of its rail.

.subckt cp_bm up upb dn dnb hold gain vctrl vdd vss
+ params: ilow=20u ihigh=480u vpark=0.31 rpark=1k

* ------------------------------------------------------------------------------
* Control levels
* ------------------------------------------------------------------------------
* UP and DN are read in proportion to their level, so that the charge equals
* the current times the difference of their half-way crossings
Bup   up_on   vss V = min(max(v(up,vss)/max(v(vdd,vss),0.1), 0), 1)
Bdn   dn_on   vss V = min(max(v(dn,vss)/max(v(vdd,vss),0.1), 0), 1)
Bhold hold_on vss V = 0.5*(1 + tanh(50*(v(hold,vss)/max(v(vdd,vss),0.1) - 0.5)))
Bgain gain_on vss V = 0.5*(1 + tanh(50*(v(gain,vss)/max(v(vdd,vss),0.1) - 0.5)))

* pump current in uA
Bcurrent current vss V = 1e6*(ilow + (ihigh - ilow)*v(gain_on,vss))*(1 - v(hold_on,vss))

* ------------------------------------------------------------------------------
* Pump and park
* ------------------------------------------------------------------------------
Bpump vctrl vss I = 1e-6*v(current,vss)*(
+       v(up_on,vss)*0.5*(1 + tanh((v(vctrl,vss) - 0.05)/0.01))
+     - v(dn_on,vss)*0.5*(1 + tanh((v(vdd,vss) - 0.05 - v(vctrl,vss))/0.01)))
Bpark vctrl vss I = v(hold_on,vss)*(v(vctrl,vss) - vpark)/rpark

.ends cp_bm
