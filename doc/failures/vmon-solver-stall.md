# Window monitor stalls the transient solver at a trip

**Seen.** A transient through vmon's high trip stopped with "timestep too small" at vctrl (vmon testbench, tt, transistors). A DC sweep through either trip also failed.

**Cause.** The gate-tunnelling model of the high comparator's input device stalls the solver when the comparator flips, and the hysteresis folds the DC transfer curve, which the DC solver cannot follow.

**Fix.** Each ladder tap carries 100 fF, and the testbench ramps vctrl slowly with gear integration at a 2 ps step, which passes at all three corners; trapezoidal runs still fail there. The ring and model benches read the trips from a rising ramp of vctrl (a DC sweep was used in an earlier revision only). The loop bench never takes vctrl across a trip, so it has not met the stall.

**Seen again.** The shortened ramp of the ring and model benches (slow, 0.3 mV/ns, only from 25 mV below to 30 mV above each ladder tap, 5 mV/ns between) stopped at a 10 ps step with "timestep too small, trouble with node xvmon.ref_high" at the high trip at ff_cold, at 345 ns, and at 439 ns with a wider slow band.

**Cause.** The same stall. It depends on the exact step sequence, so the earlier 1.6 us ramp had passed by chance.

**Fix.** The ramp runs at an 8 ps step, which passed at every corner in nine bench runs and gave the earlier run's trips exactly at ff_cold (0.173673 and 0.484887 V). A 0.25 mV/ns ramp also passed but moved the trips by about 42 uV. A run that stalls all the same is rerun once at nine tenths of its step by the run helper, which lists it in the run folder's stalls.txt.
