# Window monitor stalls the transient solver at a trip

**Seen.** A transient through vmon's high trip stopped with "timestep too small" at vctrl (vmon testbench, tt, transistors). A DC sweep through either trip also failed.

**Cause.** The gate-tunnelling model of the high comparator's input device stalls the solver when the comparator flips, and the hysteresis folds the DC transfer curve, which the DC solver cannot follow.

**Fix.** Each ladder tap carries 100 fF, and the testbench ramps vctrl slowly with gear integration at a 2 ps step, which passes at all three corners; trapezoidal runs still fail there. The ring bench reads the trips from a rising DC sweep, which converges at tt. The loop bench never takes vctrl across a trip, so it has not met the stall.
