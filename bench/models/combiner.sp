* ==============================================================================
* combiner.sp  behavioural majority edge combiner for loop benches
* ==============================================================================
* Inputs are read at half of vvirt and the output swings 0 to vvirt. The vote
* is exact for 0 and 1 and symmetric in between, so a tap's timing reaches the
* output unchanged. The 10 ps RC sets the delay (7 ps) and the edges.

.subckt combiner_bm a b c vvirt out vdd vss params: lag=10p

Ba sa vss V = 0.5*(1 + tanh(6*(v(a,vss)/max(v(vvirt,vss),0.1) - 0.5)))
Bb sb vss V = 0.5*(1 + tanh(6*(v(b,vss)/max(v(vvirt,vss),0.1) - 0.5)))
Bc sc vss V = 0.5*(1 + tanh(6*(v(c,vss)/max(v(vvirt,vss),0.1) - 0.5)))

Bvote vote vss V = v(sa,vss)*v(sb,vss) + v(sb,vss)*v(sc,vss) + v(sc,vss)*v(sa,vss)
+                - 2*v(sa,vss)*v(sb,vss)*v(sc,vss)
Rlag  vote    settled 1k
Clag  settled vss     {lag/1k}

Bout out vss V = v(vvirt,vss)*v(settled,vss)

.ends combiner_bm
