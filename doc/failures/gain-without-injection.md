# Pump gain raised with injection off

**Seen.** The design review (DR-22) found that gain alone raised the pump 24 times and bypassed R1. With injection off and gain still high the loop's margin computed to 8 to 21 degrees.

**Cause.** The pump's boost and the filter's bypass decoded gain and hold only.

**Fix.** The pump's 23-unit branch is enabled by NOR(hold, NAND(gain, inj_en)), and the filter's bypass by an AOI21 of gain, inj_en and hold. The pump bench's current runs take gain and inj_en separately.
