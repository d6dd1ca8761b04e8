# Long runs and cold runs stopped at steps of 2 ps and more

**Seen.** The loop bench's preset run (ring, pulser, divider, combiner and buffer, band 7) stopped with "timestep too small, trouble with node band0" at ff_cold when its maximum step was 2 ps. Taking blocks out one at a time showed that it ran whenever the combiner was left out. In the revised benches the ff_cold tuning run (ring, divider, combiner and buffer, no pulser) stopped the same way at 2.0, 1.8 and 2.5 ps within 0.5 ns, and at tt the whole-IP loop run stopped at 37.6 ns at a 2.5 ps step, again at band0. Driving the band bits from ideal sources moved the trouble to vvirt.

**Cause.** Not found. Damping the trapezoidal rule (xmu 0.3), gear integration, tighter reltol, looser abstol and vntol, a larger itl4, a shunt resistance, a 10 times larger or smaller gate capacitance or source resistance on the band bits and ideal band sources did not help; only the step did. Every deck that stopped ran at 1.5 ps.

**Fix.** Every run of the whole IP takes a 1.5 ps step, and short block decks at a cold corner (below 0 C) are held to 1.5 ps by `sim::step` whatever step they ask for. The loop bench's CPU time a simulated ns is therefore about 11 s at tt on a loaded machine, which sets how many reference cycles fit in its 30 CPU minutes.

**Seen again.** After the band plates' start was corrected (see that note), the model bench's 4.5 ns preset run at ff_cold (band 12, 0.3210 V, bare ports) stopped at 2.778 ns at the 1.5 ps step, trouble with node band0, and the ring bench's rail run at tt stopped at 1.25 ns at 4 ps, trouble with node ref_inj. The same preset deck ran through at 1.4 ps, at 1.2 ps and with gear integration; a larger capacitor on band0, a shunt resistance and a larger itl4 stopped at the same time point.

**Fix.** The stall depends on the exact sequence of steps, not on one step size, so `sim::run` now reruns a transient that stalls once at nine tenths of its time step (and maximum step), keeps the first log as NAME.stalled.log and lists the rerun in stalls.txt in the run folder. A second stall stops the bench. The ring bench's level runs take 2.5 ps instead of 4 ps.
