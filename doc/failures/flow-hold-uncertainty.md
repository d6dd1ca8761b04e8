# Flow stopped in hold repair

**Seen.** The first run of the sequencer through the stock OpenROAD flow stopped in clock tree synthesis with RSZ-0060 (maximum buffer count reached) after 269 hold buffers. Every one of the 176 flip-flops showed a hold violation, and the worst (`watch.ref_count[0]`) stayed at -8.2 ps.

**Cause.** The constraints set 50 ps of clock uncertainty on both clocks for setup and hold alike. A same-edge hold check has no cycle-to-cycle jitter to cover, and 50 ps plus the flow's 20 ps hold margin is longer than the shortest register-to-register paths at the fast library.

**Fix.** The uncertainty applies to setup only (`set_clock_uncertainty -setup`). The flow then found no hold violation after the tree and routed clean, with 22 ps of hold slack left at the fast library.
