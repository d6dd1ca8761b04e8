# PFD reset overlap too long at ss_hot, runt pulses when shortened

**Seen.** With the first reset chain (NOR, four 1-fin and two stronger inverters) up and dn were both high for 31.7 ps at tt and about 41 ps at ss_hot (pump bench, time both are above half supply, transistors); the design review read 46 to 48 ps at ss_hot. With two of the weak stages removed the overlap fell to 13.4 ps at ss_hot and 5.6 ps at ff_cold, and the later of the two pulses peaked at only 0.34 to 0.48 V, so the charge no longer followed the skew near the zero.

**Cause.** Each weak stage costs about 11 ps at ss_hot and half that at ff_cold, so the chain's delay spreads about two to one over the corners. The later pump switch needs its pulse to reach the supply before the reset cuts it, which takes about 20 ps at ff_cold.

**Fix.** The first chain is kept with its fourth stage at 2 fins instead of 1. The overlap is 30.1 ps at tt, 39.3 ps at ss_hot and 22.7 ps at ff_cold, and the later pulse peaks at 0.687, 0.650 and 0.714 V (pump bench, high gain). A tighter spread needs a delay that does not follow the corner, which was not tried.
