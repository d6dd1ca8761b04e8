# Replica rail offset at high vvirt

**Seen.** The ring bench put vrep 1.6 to 8.3 mV above vvirt, and the lock point 3.0 ps (tt) and 4.2 ps (ff_cold) ahead of the pulse start at 2.0 GHz and 4.0 ps ahead at 2.67 GHz at ss_hot (ring bench, transistors). A DC sweep of the follower alone (vvirt driven from a source, bleed as the only load) gave an offset that climbed with vvirt: 1.8 mV at 0.48 V and 12.5 mV at 0.60 V at tt, 5.0 to 42 mV over the same span at ss_hot.

**Cause.** With lvt devices, the top device of the input stack left saturation as vvirt rose, because in_s follows vvirt up while the mirror holds the drain near 0.48 V. The error amplifier's gain fell with it. A slvt mirror alone brought the tt offset to 0.3 to 0.6 mV in the DC sweep, and rvt input stacks alone brought it to 1.6 to 2.2 mV, which is consistent with that cause.

**Fix.** The input and feedback stacks are rvt, the mirror is slvt and the pass device has 80 fins. The DC sweep over vvirt 0.48 to 0.63 V now gives 0.0 to 0.14 mV at tt, -0.6 to 1.2 mV at ss_hot and -0.2 to -0.1 mV at ff_cold. The ring bench gives -0.38 and -0.30 mV at the window ends at tt (commit "Cut the ring bench CPU and raise the replica rail's gain at high vvirt").

**Still open.** The rail offset was only part of the lock error. With the new rail the ring bench gives these lock points (ps):

| corner | 2.0 GHz | 2.5 GHz | 2.67 GHz |
|--------|---------|---------|----------|
| tt     | -2.50   | -0.12   | -1.15    |
| ss_hot | -1.96   | +0.94   | -3.36    |

The ss_hot figures come from the first run of that commit, which stopped at the 2.67 GHz slope fit and were read from its run files with `python3 -m rebec.ring correction` (`--lock-only` at 2.67 GHz). The bench now runs seven points at the band ends so that the slope fits hold when the lock sits this far off. At ss_hot the three points span 4.3 ps, so a single shift of the pulser's replica capacitors cannot put all three within 2 ps. A trim that depends on the band code (the capacitor ratio of the replica bits) is needed and has not been tried. The check with an ideal vrep equal to vvirt was started in a scratch deck and lost before it reached the pulsed runs. It has not been run again.

The lock point's drift with vvirt was traced to the pulser's replica chain and is covered in pulse-width-vvirt-drift.md.
