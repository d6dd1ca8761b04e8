# Injection strength far above the planned range

**Seen.** A 256-fin injection switch gave beta = 0.57 at the nominal band (ring bench correction curve, tt, transistors), against the planned 0.2 to 0.3.

**Cause.** The switch was sized by estimate, before the correction curve was measured.

**Fix.** The switch and its dummies on p1 and p2 are 64 fins. The ring bench gives beta = 0.294 at tt, 0.283 at ss_hot and 0.286 at ff_cold.
