# Pulse-width replica disturbs the ring through vvirt

**Seen.** A quarter-scale replica of the ring stages in the pulser delayed the ring by 12.8 ps at every reference edge (ring bench, tt, transistors). This is a phase sawtooth at the reference rate, worth roughly -14 dBc of reference spur.

**Cause.** The replica's capacitors charge from vvirt, the ring's own starved supply, once each reference cycle.

**Fix.** The replica went to 1/32 scale with 4 pF on vvirt first, which left 1.8 ps at the rising edge and about 3 ps at the falling one. The replicas now run from their own rail, vrep, which the reprail follower holds at vvirt from vdd (see the notes on the replica rail). The ring bench's kicks over whole reference periods are now under 0.01 ps at every corner.
