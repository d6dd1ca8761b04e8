# Band search that never counts band 0

**Seen.** In the first logic bench run, the boundary cases 60 % of the way from band 0's park frequency to band 1's (tt and ff_cold band maps) kept band 0, with a parked count error of about +6 against band 1's -4, and locked there through vctrl instead of on band 1.

**Cause.** The binary search tries codes 8, 4, 2 and 1 and keeps a bit when the trial counts fast or exact. When every trial counts slow, band 0 is the only candidate left, and the pick took it without a window on it, so the bracketing pair of bands 0 and 1 was never compared.

**Fix.** When every trial counts slow, the search counts one more window on band 0 and then compares it with band 1 like any other bracketing pair. Both boundary cases then kept band 1, and every boundary case on the three band maps passed (logic bench, sequencer RTL around the model).
