# Rail bench gave no settling figure for an unsettled rail

**Seen.** The rail bench exited 1 at ss_hot, because vrep settled 1.07 mV below vvirt after the +20 mV vctrl step. The row `rail_settle` then had no figure at that corner, and its miss read as a crash.

**Cause.** The settling measure raised an error when the settled offset lay beyond the 1 mV limit, in place of giving a time for a rail that never comes within it.

**Fix.** A step whose averaged error is still outside 1 mV at the end of its run reads the run's length from the step, and the bench prints a companion figure for each step and for both together (`control_settle_within`, `supply_settle_within`, `settle_within`), which is 0 for such a run and 1 for a rail that settles. A settled step keeps its figure as before. A run that ends while the rail still moves, or a file that cannot be read, still stops the bench. At ss_hot the bench now gives 1.77 ns for the supply step and 9.4 ns with `control_settle_within = 0` for the vctrl step (offset -1.07 mV), so `settle_ns` reads 9.4 ns and the row is missed with its figure.
