# Rail bench gave no settling figure for an unsettled rail

**Seen.** The rail bench exited 1 at ss_hot, because vrep settled 1.07 mV below vvirt after the +20 mV vctrl step. The row `rail_settle` then had no figure at that corner, and its miss read as a crash.

**Cause.** The settling measure raised an error when the settled offset lay beyond the 1 mV limit, in place of giving a time for a rail that never comes within it.

**Fix.** A step whose averaged error is still outside 1 mV at the end of its run reads the run's length from the step, and the bench prints a companion figure for each step and for both together (`control_settle_within`, `supply_settle_within`, `settle_within`), which is 0 for such a run and 1 for a rail that settles. A settled step keeps its figure as before. A run that ends while the rail still moves, or a file that cannot be read, still stops the bench. At ss_hot the bench now gives 1.77 ns for the supply step and 9.4 ns with `control_settle_within = 0` for the vctrl step (offset -1.07 mV), so `settle_ns` reads 9.4 ns and the row is missed with its figure.

**Seen again.** At the corner crossing of ss, 0.665 V and -40 C the rail bench stopped, because after the supply step vrep - vvirt still moved by 12.5 mV between the last two reference cycles of the quiet run, which gives the rail 3 ns and then two reference cycles after the step.

**Cause.** The rail follows the -35 mV supply step in about 8 ns at that crossing, so the run ended before it settled.

**Fix.** When a quiet run ends before the rail settles, both quiet runs are made once more in a second deck with 12 ns of settling in place of 3 ns, and the settling is read from those. The first deck is unchanged, so a corner whose rail settles within it keeps its figures. At the crossing the bench now reads 7.84 ns for the supply step and 2.25 ns for the vctrl step, and the row rail_settle is missed with its figure.
