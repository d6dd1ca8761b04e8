# PFD zero off the lock point at 333 MHz and ss_hot

**Seen.** At 333 MHz and ss_hot the model bench read the PFD zero 7.27 ps before the lock point, and the transistor loop of `make loop-range` held p0 10.3 ps late before each pulse, against the residual's 6.6 ps, with a reference spur of -33.0 dBc.

**Cause.** The ring needs band 0 there, at a lower vvirt, where the PFD copy's delay rises 11 ps above the nominal one and the pulse start does not follow it fully.

**Fix.** Not made yet; it stands in `signoff/pending` as range_residual. The spur still meets -30 dBc there.
