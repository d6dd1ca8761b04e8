# Injection strength over 0.3 at ff_cold after the pulser change

**Seen.** With the pulser's replica chain driven from vrep (lock points within 2 ps), the ring bench read beta = 0.302 at ff_cold against the 0.2 to 0.3 row, with the 64-fin injection switch (transistors, commit "Cold corners run every deck with the pulser or combiner at 1.5 ps").

**Cause.** The new pulse is slightly wider against T_ring/2 at ff_cold, and beta follows the width and the switch strength.

**Fix.** The injection switch and its dummies on p1 and p2, and the switch gate copy in the PFD, are 60 fins. The ring bench reads beta 0.283, 0.256 and 0.287 at tt, ss_hot and ff_cold, and every lock point stays within 2 ps (last sign-off run).
