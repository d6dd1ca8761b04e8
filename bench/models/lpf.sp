* ==============================================================================
* lpf.sp  behavioural loop filter for loop benches
* ==============================================================================
* R1 is shorted by 10 ohm while gain is high.

.subckt lpf_bm vctrl gain vdd vss params: r1=4.7k c1=50p c2=2p rbypass=10

R1 vctrl zero {r1*res_scale}
C1 zero  vss  {c1*cap_scale}
C2 vctrl vss  {c2*cap_scale}

Bbypass vctrl zero I = 0.5*(1 + tanh(50*(v(gain,vss)/max(v(vdd,vss),0.1) - 0.5)))
+                    *(v(vctrl,vss) - v(zero,vss))/rbypass

.ends lpf_bm
