# First transistor loop wandered instead of locking

**Seen.** The first whole-IP run at tt (loop bench, transistors, 100 reference cycles, 31 CPU minutes) never settled: vctrl swung between 0.21 and 0.35 V, and some reference cycles held 22 output edges instead of 24.

**Cause.** Two start-up faults of the bench. The divider's count phase was arbitrary, so the PFD saw whole ring periods of error besides the planned 50 ps and drove the ring into cycle slips under injection. Divider edges also reached the PFD for 3 ns before the first reference edge, so DN pumped vctrl away from its preset. The behavioural loop showed the same need for an aligned divider.

**Fix.** A preset run at the same start state records which p0 falls the divider follows, and the first pulse is placed 50 ps after the first of them, ahead of any divider edge. The runs start from `uic` with a ramped supply and each AC-coupled receiver preset to its working bias, so the divider's edges are valid from the first nanosecond. The loop then locked at all three corners.
