# Ring runs stopped at ff_cold with a 2 ps step

**Seen.** The loop bench's preset run (ring, pulser, divider, combiner and buffer, band 7) stopped with "timestep too small, trouble with node band0" at ff_cold when its maximum step was 2 ps. Taking blocks out one at a time showed that it ran whenever the combiner was left out.

**Cause.** Not found. Damping the trapezoidal rule, gear integration, tighter tolerances, a shunt resistance, and a smaller or larger source on the band bits did not help; only the step size did.

**Fix.** The preset, offset and loop decks run at a 1.5 ps maximum step, which ran at every corner; the loop bench's CPU time grew by about a third.
