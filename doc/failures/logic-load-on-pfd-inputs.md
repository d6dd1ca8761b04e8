# Logic clock load moved the PFD zero

**Seen.** The design review (DR-18) found that clk_ref and clk_div were the PFD's own inputs. One kit flip-flop clock pin and 1 fF delayed div by 4.4 to 4.7 ps and ref by 1.3 to 1.5 ps at ss_hot, a 3.1 to 3.5 ps move of the PFD zero against its 4 ps budget, and the Gray counter will put about seven flip-flops on clk_div. Those figures are the review's and were not rerun here.

**Cause.** Any load the logic put on its clocks was a load on the PFD's timing nodes.

**Fix.** The reference buffer has a third branch for clk_ref, and the divider has a second output gate on its counter clock and enable for clk_div, so the PFD pins see only the PFD. With the logic's load on both ports (bench/ports.tcl, transistors, kit flip-flops) against none, the PFD zero moves by 0.0003 ps at tt and 0.0004 ps at ff_cold.
