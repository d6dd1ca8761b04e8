# Tracking loop under injection is second order

**Seen.** The behavioural loop with injection on settled with a 23 ns time constant at 480 uA, not the 53 ns of a first-order estimate, and a copy at 140 uA did not settle in 100 reference cycles (drift 2.05 ps, time constant 103 ns).

**Cause.** The injection's own phase memory adds a pole. Per reference cycle the poles solve l^2 - (2 - beta) l + (1 - beta + k) = 0 with k = |Kvco| Icp T_ref / (C f_ring), which gives about 24 ns at 480 uA and beta 0.25, and about 120 ns at 140 uA.

**Fix.** The pump's high current is 480 uA under injection, with R1 bypassed, so the loop settles within about 45 reference cycles.
