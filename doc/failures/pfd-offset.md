# PFD zero a little outside 4 ps of the lock point

**Seen.** The offset bench gives -5.0 ps at tt, +4.5 ps at ss_hot and -4.9 ps at ff_cold between the PFD zero and the injection lock point, against the 4 ps of the plan (transistors, offset bench).

**Attempts.** One on the circuit: the reference replica copies the pulser's gating NAND, edge inverter, pulse NAND and driver, a tap buffer, the divider's receiver and its output gate. The tap copy is fed from the pulse NAND, whose second input is tied high, so it sees p0's duty; the driver's delay is therefore left out of the reference path. The bench itself needed one correction: its first version took the free-running error from a single secant slope, which was far off at ss_hot and ff_cold and gave -16, +235 and -96 ps; it now measures the free-running frequency at both vctrl points.

**Cause.** Not proven. The likely parts are the driver delay left out of the replica and the different edge rates at the tap-buffer input (p0's slow fall against the NAND's fast one), which move in opposite directions over the corners.

**Fix.** None yet; the row stands on the pending list with its figures.
