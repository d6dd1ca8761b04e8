# Pump current runs stopped on a solver warning at tt

**Seen.** The pump bench's operating points at tt logged "Warning: singular matrix: check nodes n.xcp.nsw_dnb#di and vdd#branch" inside dynamic gmin stepping, which then completed; the run helper treated the warning as a failure and stopped the bench. A nodeset and a shunt resistance did not remove it.

**Cause.** An off steering switch leaves its internal node floating at the first gmin step.

**Fix.** The run helper passes over a singular-matrix warning only when the next note says that dynamic gmin stepping completed; any other singular matrix still stops the bench.

**Seen again.** At the corner crossing of ff, 0.665 V and 125 C the acquisition bench's pump-current deck logged "Warning: singular matrix: check nodes n.xcp.nbp_out#di and vss#branch" just ahead of "Starting dynamic gmin stepping", which then completed, and every one of the twelve current rows was printed. The run helper stopped the bench, because the note between the warning and the completion did not fit its pattern.

**Fix.** The pattern also takes the "Starting dynamic gmin stepping" note between the warning and the completion. A singular matrix that no completed gmin stepping follows still stops the bench.
