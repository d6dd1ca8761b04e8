# Model's static offset against the transistor loop

**Seen.** Fitted from the block runs, the model put the steady pre-pulse error at 0.77 ps at tt and 0.79 ps at ff_cold, where the transistor loop held 7.5 and 4.5 ps (sign-off run of the split-run revision). The step comparison subtracts the twin, so it could not see a static offset.

**Cause.** A reference cycle of the tt loop in lock was taken apart edge by edge (reference source to pulse start, pulse start to p0's fall, p0's fall to div, reference source to the PFD copy's ref_r, div against ref_r) and set beside the same delays in the block runs. Three terms were missing or wrong in the block runs:

1. The PFD-and-pump zero was turned into a pin skew with the replica's delay taken against the div pin, which took in div's drive copies (failure note on the zero's pin skew). This was 5 to 10 ps.
2. The zero deck drove the reference pin with a 15 ps ramp through 100 ohm, where the reference buffer gives a 2.5 ps edge. The replica's delay from that pin then read 65.2 ps at tt against 61.5 ps with the buffer in place, and the loop's own ref_r followed its reference edge by 79.7 ps, which is the buffer's 18.2 ps plus 61.5 ps.
3. The divider's lag was read on free-running p0 falls at half of vvirt's mean, where the lock point is read at p0's mid-level on an injected fall. The lag on an injected fall at the lock point is 0.5 to 1 ps shorter.

**Fix.** The zero deck reads the replica delay against the reference pin and drives that pin through the reference buffer. The model bench and the loop bench read the divider's lag on a fall injected at the lock point (`blocks::div_lag`). The loop bench prints the model's steady pre-pulse error beside the transistors' residual moved to zero net pump charge along the pump's slope, I (1 - beta) a ps, as the row residual_agreement.

With these fixes and the settled bench start, before the pulser's exact replica, the three loop benches (commit "Datasheet: the push-pull replica rail", transistors and model) gave the table below. The residual was moved to zero charge there along I (1 - beta), the model's own slope; the pump's measured charge against skew is about 1.7 times I, and the bench now uses it.

| Corner | Model's steady error (ps) | Transistors' residual, and at zero charge along I (1 - beta) (ps) | Agreement (ps) |
|--------|---------------------------|------------------------------------------------|----------------|
| tt     | 4.82                      | 5.89, 4.66                                     | +0.16          |
| ss_hot | 16.03                     | 10.08, 15.73                                   | +0.30          |
| ff_cold| -0.91                     | -0.87, +1.86                                   | -2.77, misses 1.5 |

With the exact 1/32 pulser, the push-pull rail, the PFD copy retrimmed to the corrected zero and the measured pump slope, the sign-off run of this revision gave the model's steady error at -2.50, +2.46 and -1.75 ps and the transistors' residual at zero charge at -1.37, +2.45 and -1.52 ps at tt, ss_hot and ff_cold, so residual_agreement is met at -1.13, +0.01 and -0.23 ps.

**Still open.** On the earlier circuit, at ff_cold, the twin's own cycles showed the pump zero, the reference path and the divider's lag within 0.5 ps of the block runs, but p0's fall after each pulse sat about 1.6 ps from where the block runs' correction curve put it for the measured pre-pulse error. The block runs measure one pulse on a free-running ring, and the loop pulses every eight periods; what the single pulse leaves out has not been found, and the agreement of this revision at ff_cold (-0.23 ps) does not show whether it is still there.
