# Pump zero bench started with a long DN pulse

**Seen.** The first runs of the PFD-and-pump zero bench read charges in the first swept cycles that did not follow the skew, and at ss_hot with the low gain the net charge was -163 fC in every cycle with almost no slope.

**Cause.** The replica's AC-coupled receiver passes no first reference edge, so the first div edge opened a DN pulse of a whole reference period that drained the dummy node. In the second case the run started with `uic` and C1 at 0 V, so the held vctrl charged C1 through R1 (55 uA) for the whole run.

**Fix.** The bench gives div no edge in the first cycle, keeps three settling cycles, and starts the dummy node and C1 at the held vctrl.
