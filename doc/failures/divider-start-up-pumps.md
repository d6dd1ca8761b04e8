# Divider start-up edges pumped before the first reference edge

**Seen.** After the band plates' start was corrected, the whole transistor loop at ff_cold (0.1 % frequency error and 50 ps phase error intended) never locked within its 36 cycles: vctrl left 0.321 V for 0.41 V within 8 ns and the pre-pulse error swung by up to 200 ps a cycle. The first split-run segment at ff_cold (vctrl 0.3222 V) saw the same: DN rose at 0.17 ns and stayed high until the first reference edge at 2.6 ns, vctrl rose 37 mV, and the first pulse landed 71 ps from its intended place. The same deck at 0.3210 V in the previous sign-off run had no such edge, and its first pulse landed 28 ps off the stated 50 ps at tt.

**Cause.** The divider comes up from `uic` in a state that the supply ramp decides. Some starts give a rising edge on div within the first 0.2 ns, which sets the PFD's DN flip-flop. Nothing resets it until the first reference edge, so the 24-unit pump branch charged vctrl for ns. A mV of vctrl decides whether the edge appears, so no placement from a separate preset deck could be relied on, and the divider could also follow a different p0 fall than the preset deck's.

**Fix.** Every transistor loop run now holds the pump with `hold` until a fixed release at 4.4 ns, after the first reference edge has reset the PFD. vctrl starts where the hold's park leaves it at the stated value on release. A probe run of the same deck with no reference edge, identical up to the first edge, gives the p0 falls that the divider follows, and the first reference edge is placed from it for the stated first pre-pulse error.
