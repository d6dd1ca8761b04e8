# Unequal tap loads moved single output edges

**Seen.** A combiner testbench without the divider on p0 gave a 1 ps edge error on one tap's edges (tt, transistors).

**Cause.** The divider's tap buffer loads p0 only, and the testbench drove the taps through 100 ohm, so the missing load shifted one tap.

**Fix.** The testbench carries div8 on p0, as the IP does; the combiner's dummy buffers on b and c match it.
