# Long runs and cold runs stopped at steps of 2 ps and more

**Seen.** The loop bench's preset run (ring, pulser, divider, combiner and buffer, band 7) stopped with "timestep too small, trouble with node band0" at ff_cold when its maximum step was 2 ps. Taking blocks out one at a time showed that it ran whenever the combiner was left out. In the revised benches the ff_cold tuning run (ring, divider, combiner and buffer, no pulser) stopped the same way at 2.0, 1.8 and 2.5 ps within 0.5 ns, and at tt the whole-IP loop run stopped at 37.6 ns at a 2.5 ps step, again at band0. Driving the band bits from ideal sources moved the trouble to vvirt.

**Cause.** Not found. Damping the trapezoidal rule (xmu 0.3), gear integration, tighter reltol, looser abstol and vntol, a larger itl4, a shunt resistance, a 10 times larger or smaller gate capacitance or source resistance on the band bits and ideal band sources did not help; only the step did. Every deck that stopped ran at 1.5 ps.

**Fix.** Every run of the whole IP takes a 1.5 ps step, and short block decks at a cold corner (below 0 C) are held to 1.5 ps by `sim::step` whatever step they ask for. The loop bench's CPU time a simulated ns is therefore about 11 s at tt on a loaded machine, which sets how many reference cycles fit in its 30 CPU minutes.
