# Self-biased receiver sagged at the reference rate

**Seen.** With 300 kOhm and 8 fF, the divider's receiver was 2.3 ps faster on a 312.5 MHz input than on a 2.5 GHz one (divider testbench, tt, transistors). Its copy in the PFD's reference path runs at the reference rate, so this would enter the PFD offset.

**Cause.** The coupling time constant was short enough for the input's mean to droop within a reference period.

**Fix.** 1 MOhm and 10 fF. The two rates now differ by 0.6 ps.
