# Combiner output duty 47.6 % in the first cut

**Seen.** With every combiner gate at 32 fins, the combiner node's duty cycle was 47.6 % at tt from ideal taps (combiner testbench, transistors).

**Cause.** The rising path (tap-buffer PMOS, NAND2 NMOS stack, NAND3 PMOS) was 3.2 ps slower than the falling one.

**Fix.** The NAND3 pull-up is 56 fins. The combiner node is at 49.8 % at tt, and clk_out stays within 49.5 to 50.8 % at every corner.
