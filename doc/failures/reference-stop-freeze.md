# Sequencer frozen in lock by a stopped reference

**Seen.** The design review (DR-33) ran the landed RTL in Icarus with the reference stopped in lock and clk_div running on. Twenty microseconds later locked, gain and inj_en were still high, hold was low and STATUS read locked, while in the IP the tri-state PFD would hold DN and rail vctrl.

**Cause.** Every register of `rebec_ctrl` runs on clk_ref, so nothing can move once the reference stops.

**Fix.** `rebec_ref_watch` counts clk_div edges since a two-bit Gray count of clk_ref last moved, and raises ref_lost after 8 quiet edges. ref_lost forces locked, gain and inj_en low and hold high at the outputs and shows in STATUS bit 8. It returns to clk_ref through two flip-flops and restarts the sequence from the park. It clears after four moves of the count, and only once the sequencer reports that its restart holds the outputs off. A single toggle was not used, because a divider at half the reference rate samples it at the same level every edge.
