# Edge kick runs started from levels alone

**Seen.** The first kick runs of the reference and output edges started each offset's run a few ps before its kick from the quiet run's node levels with `uic`, and the quiet edge of those runs moved by up to 14 ps from the quiet run's own, which would have read as a kick's shift.

**Cause.** With `uic` only the listed nodes start at their levels. The devices' internal nodes (the BSIM-CMG module's own) start at 0 V, and the edge then runs from a state that the circuit never had.

**Fix.** `noise::kick_run` takes the start levels through an operating point that holds them, so every internal node starts consistent with them. The quiet edges of an edge's 20 kick runs then lie within 0.07 to 0.25 ps of each other at every corner, and each kick's shift is read against its own run's quiet copy (block noise runs at tt, ss_hot and ff_cold).
