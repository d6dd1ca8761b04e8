# Preset run read the pulser's power-up pulse as its pulse delay

**Seen.** At the corner crossing of ff, 0.665 V and 125 C the model bench stopped in its first preset run (band 8, vctrl 0.2837 V) with "pulse delay -2.93e-09 s is out of range". inj rose to 0.58 V at 0.07 ns, 2.93 ns ahead of the reference edge, and the reference edge's own pulse came 92 ps after that edge.

**Cause.** The preset deck starts from `uic` with the supply ramped in over 100 ps, while the pulser's nodes start at their operating point under the full supply. At this crossing the pulser fires once during the ramp, and the measure takes the first rise of inj as the reference edge's pulse. At tt, ss_hot and ff_cold inj stays under 5 mV before 0.45 ns.

**Fix.** The preset figures read the reference, pulse and PFD-input edges from 0.5 ns on, as they already read p0's falls, after the ramp (`rebec/preset.py`). The deck is unchanged. A first mend cut the waveform file at 0.45 ns in the bench before the read; one preset run at each sign-off corner's 2.5 GHz point gave the same figures, digit for digit, from the whole and from the cut waveform. The cut was then replaced by the read from 0.5 ns, which leaves the file whole.
