# Split run's segments did not start in lock

**Seen.** At ss_hot the split run (commit "Loop deck at 1.5 ps; 0.1 % start error; one secant step before the final pair; no zero run in the whole loop", 64-fin injection switch) settled its fitted-model run to a pre-pulse error of 16.6 ps at vctrl 0.2225 V. The transistor segment started there read -3.74 fC a cycle of net pump charge; one secant step to 0.2205 V read -4.49 fC in the twin segment, whose last eight cycles drifted by 19.0 ps with a pre-pulse error of 30.4 ps and a -26.1 dBc spur. The stepped segment agreed with the model within 13.2 % of the 20 ps step. At tt the whole transistor loop (same commit) gave 0.075 ps of drift and -30.7 dBc.

**Cause.** Three faults of the transistor segments' start, found in the next revision:
- The band capacitors' lower plates started at 0 V and crept for tens of ns, so every segment's ring slowed by up to 0.3 % while it ran (see the note on the band plates). The fitted settling run and the tuning runs carried the same error.
- The divider's start-up could set the PFD's DN for ns before the first reference edge, which moved vctrl by up to 37 mV in some segments (see the note on the divider's start-up).
- A five-cycle segment read mostly the hand-over's own phase transient, and the first pulse was placed from a separate preset deck, up to 28 ps from where the segment's own ring put it.

**Fix.** The plates start at their taps' voltage. Every transistor run holds the pump until 150 ps after its first reference edge, and a probe of the same start places that edge for the pre-pulse error that the segment should hold and reads vctrl at the release. A five-cycle scout reads the pump charge of its last four cycles and the steady pre-pulse error that it settles to (extrapolated at 1 - beta a cycle), and takes one secant step on vctrl unless the charge is under 1 fC a cycle. The nine-cycle twin starts at the new vctrl and at that steady error, and the stepped segment repeats the twin's start. In the sign-off run the twin started 6.2 ps (ss_hot) and 2.1 ps (ff_cold) from the steady error that it settled to, and its last eight cycles drifted 1.59 and 1.39 ps.
