# Reference spur misses at ss_hot

**Seen.** The loop bench gives -26.6 dBc at ss_hot against the specification's -30 dBc, and -33.1 dBc at tt and -38.3 dBc at ff_cold (whole transistor loop, last sign-off run).

**Attempts.**
1. The first closed transistor loop (replica on vvirt at 1/32 scale, PFD replica path, 100 settling cycles, no frequency error): -27.5 dBc at ss_hot, -31.3 at tt, -32.5 at ff_cold.
2. Replica rail, pump gating and follower tails, pulser driven from vrep, PFD copy with the pulser's 8-fin edge inverter: -30.7 dBc at tt in a whole loop of 27 settling cycles from a 0.1 % frequency error (the other corners ran the split run, which did not start in lock).
3. PFD copy trimmed with a 24-fin edge inverter and a 60-fin injection switch: -33.1, -26.6 and -38.3 dBc (whole loops, 27 settling cycles).

**Cause.** Two parts at ss_hot. The PFD zero sits -6.4 ps from the lock point there (model bench), which alone leaves about 1.9 ps of drift a cycle (-37 dBc by the drift rule, the model's estimate). The larger part is that the tracking loop, whose bandwidth is 1.3 to 1.8 MHz at ss_hot (model), has not settled within the 27 cycles that the CPU budget allows: at the end of the run it still pumps -4.3 fC a cycle and p0 arrives 24.9 ps late before each pulse, so each pulse still corrects 5.6 ps.

**Fix.** None yet. A longer run at ss_hot, or a pump current that follows the ring's gain so that the slow corner settles in the same number of cycles, are the next steps; the row stands on the pending list with these figures.
