# Lock point moved by the doubled wire load

**Seen.** With every local net at 0.30 fF (`make wires2x`), the ring bench's lock points moved about 3 ps later against the pulse start: +3.77 ps at 2.5 GHz and +5.07 ps at 2.0 GHz at ss_hot, +2.41 ps at 2.67 GHz at tt, against 2 ps. The PFD zero against the lock point reached +3.98 ps at tt, and the offset's spread over the mismatch seeds 11.1 ps.

**Cause.** The pulser's replica stages sit on small nets whose own wire is a larger share of their load than of a ring stage's, so doubling the wire lengthens the pulse more than the ring's period (band 0 at tt from 0.831 to 0.864 of half a period), and the lock point moves with the pulse's width.

**Fix.** Not made yet; it stands in `signoff/pending` as wire_lock_point. The next step is replica nets whose wire is a smaller share of their load.
