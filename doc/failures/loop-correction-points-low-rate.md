# Loop bench correction points at a 250 MHz reference

**Seen.** The loop bench at a 250 MHz reference (ring 2.0 GHz) stopped at the injection correction curve at tt, ss_hot and ff_cold, with "rebec.ring: too few points for a slope".

**Cause.** The six correction points were set as shares of the ring period, chosen at 2.5 GHz to fall at -26, -18, -8, 0, +10 and +20 ps. At 2.0 GHz the same shares fall at -32.5, -22.5, -10, 0, +12.5 and +25 ps, so only the point at 0 ps lay within beta's fit over the lock point +-10 ps.

**Fix.** The shares are scaled by the ring frequency over 2.5 GHz, which holds the points at the same times in ps at every reference rate. At 312.5 MHz the factor is exactly 1, and the decks are unchanged.
