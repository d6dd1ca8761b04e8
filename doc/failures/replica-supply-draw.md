# Pulse-width replica disturbs the ring through vvirt

**Seen.** A quarter-scale replica of the ring stages in the pulser delayed the ring by 12.8 ps at every reference edge (ring bench, tt, transistors). This is a phase sawtooth at the reference rate, worth roughly -14 dBc of reference spur.

**Cause.** The replica's capacitors charge from vvirt, the ring's own starved supply, once each reference cycle.

**Fix.** The replica is now at 1/32 scale, and vvirt carries a 4 pF decoupling capacitor. The disturbance is 1.8 ps; the ring bench measures it alone (`replica_drift_ps`) and takes it off the correction curve.
