# Replica stages kick the ring at both reference edges

**Seen.** The pulser's replica stages switch at the rising and at the falling reference edge. While they ran on vvirt, the ring bench's quiet run (one edge, pulse kept off p0) measured 1.47 to 1.98 ps of phase shift a cycle, and the falling edge, which that run did not cover, adds 2.6 to 3.3 ps mid-cycle where injection cannot remove it. A 1/32 header on vctrl for the replicas would sit 80 to 175 mV above vvirt, which shortens the pulse.

**Cause.** The replica's capacitors charge from the ring's own starved supply once at each reference edge.

**Fix.** The replicas run from vrep, which the reprail follower holds at vvirt from vdd with its own 10 pF decoupling. Its input is the gate of an NMOS stack, so vvirt carries only ring-rate loads. The ring bench now runs two whole reference periods at 40, 50 and 60 % duty with the pulse kept off p0 and prints each edge's kick. In the ring bench (transistors) the worst kick is 0.0016, 0.0012 and 0.0017 ps at tt, ss_hot and ff_cold, and the single-edge drift is -0.016, -0.058 and -0.007 ps. vrep sits 5.1, 8.3 and 3.2 mV above vvirt at the low end of the control window and 1.6, 3.9 and 1.8 mV above it at the high end.
