# Behavioural loop models stalled or drifted

**Seen.** The first behavioural closed loop stalled 2.6 ps off its lock point with UP and DN high together, later railed vctrl at 0.03 V, and once ran away at cycle 22 (behavioural loop deck, tt).

**Cause.** XSPICE's analog-to-digital bridge sampled each edge to one time step, making a dead zone; an RC on an integrator-driven latch node kept the PFD reset from completing; the divider model's latches did not restore their levels; ideal transmission lines used as delays collapsed the time step.

**Fix.** Every timing edge in the bench models is continuous and timed by an integrator started at the edge, the PFD reset delay is an unloaded integrator, and each divider state is snapped to 0 or 1. These are bench models only and never stand in the product.
