# PFD testbench had no operating point at ff_cold

**Seen.** The PFD testbench, with four bistable detectors in one deck, failed its operating point at ff_cold.

**Cause.** Several static flip-flops with no defined state gave the DC solver too many solutions to choose from.

**Fix.** The testbench ramps the supply from zero with `uic`, as the loop bench now does.
