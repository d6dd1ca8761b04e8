# PFD zero outside 4 ps of the lock point

**Seen.** The PFD zero against the injection lock point must stay within 4 ps. It read -5.0 ps at tt, +4.5 ps at ss_hot and -4.9 ps at ff_cold in the first cut (offset bench, no pump, transistors).

**Attempts.**
1. First cut: the reference replica copies the pulser's gating NAND, edge inverter, pulse NAND and driver, a tap buffer, the divider's receiver and its output gate. Figures above.
2. The offset is now measured with the pump and filter in place (model bench: the PFD-and-pump zero, the preset run's path delays and the lock point with the IP's own loads). With the new pulser front end and the copy's edge inverter cut to the pulser's 8 fins, it read -4.75 ps at tt, -11.3 ps at ss_hot and -2.79 ps at ff_cold (commit "Model bench at 2.5 GHz alone, logic load move from two preset runs"). The replica's delay (ref pin to ref_r against div pin to div) was 60.8, 77.5 and 50.1 ps.
3. A sweep of the copy's edge inverter alone gave replica delays of 60.8, 57.7, 59.9 and 64.7 ps at tt for 8, 24, 40 and 64 fins (77.5, 72.3, 74.9, 80.9 ps at ss_hot; 50.1, 48.1, 50.2, 54.3 ps at ff_cold), so 24 fins is the fastest. With it and the 60-fin injection switch the sign-off run reads -1.94, -6.36 and -1.06 ps.

**Cause.** Two parts. The copy's tap buffer is driven by the fast pulse NAND output, while the divider's sees p0's slow fall, so the two paths part with the corner. And at ss_hot the lock point with the IP's loads on the ring is -5.3 ps, 3.8 ps from the ring bench's figure with tap-buffer stand-ins (-1.56 ps), which the copy cannot follow.

**Fix.** Partial: the 24-fin edge inverter in the copy meets the row at tt and ff_cold. The row `inj_offset` stays on the pending list for ss_hot, with these attempts.
