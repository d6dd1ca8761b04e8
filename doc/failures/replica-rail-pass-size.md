# Replica rail pass device sized for one corner

**Seen.** With a 192-fin pass device the replica rail sat 20 to 21 mV above vvirt at ss_hot (band 15, vvirt 0.58 to 0.60 V), and with 64 fins and a 40 uA bleed it sat 12.5 to 14.6 mV below it (follower test deck with the pulser as load and vvirt driven through 100 ohm, transistors). At tt the offsets were 2 to 3 mV.

**Cause.** The error amplifier is a single stage with a gain near ten, so any difference between the gate voltage that the pass device needs and the balanced output of the mirror appears at vrep divided only by that gain. At ss_hot the pass device has 65 to 85 mV of headroom, so its current swings hard with its size: too large and it sources more than the bleed and load take even with the gate near the amplifier's top, too small and the gate cannot go low enough.

**Fix.** The pass device has 96 fins and the bleed is twice the reference current (about 26 uA). The follower test deck then gave 1.6 to 4.8 mV at ss_hot band 15 and 1.9 to 2.4 mV at tt band 5. The ring bench prints the offset at both window ends at every corner (`rail_offset_low_mv`, `rail_offset_high_mv`).
