# Split run's segments did not start in lock

**Seen.** At ss_hot the split run (commit "Loop deck at 1.5 ps; 0.1 % start error; one secant step before the final pair; no zero run in the whole loop", 64-fin injection switch) settled its fitted-model run to a pre-pulse error of 16.6 ps at vctrl 0.2225 V. The transistor segment started there read -3.74 fC a cycle of net pump charge; one secant step to 0.2205 V read -4.49 fC in the twin segment, whose last eight cycles drifted by 19.0 ps with a pre-pulse error of 30.4 ps and a -26.1 dBc spur. The stepped segment agreed with the model within 13.2 % of the 20 ps step. At tt the whole transistor loop (same commit) gave 0.075 ps of drift and -30.7 dBc.

**Cause.** The fitted settling run and the transistors disagree on the ring's frequency at the lock by about 0.1 %, and a five-cycle secant segment reads mostly the hand-over's own phase transient, so its charge does not predict the twin's. The same is what the design review found (DR-25); the secant was too short to overcome it.

**Fix.** None in this revision. The rows come from whole transistor loops at every corner, and the split run stays as `make loop-split` (REBEC_LOOP_MODE=split) for the next attempt, which needs longer secant segments or a settling run fitted from the transistor segment itself.
