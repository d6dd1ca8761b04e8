# Split run's twin started off the loop's steady state

**Seen.** With the start-path trim inverters at 4 fins (commit "Start-path trim inverters at 4 fins with a dummy read-out load, in the pulser and the PFD's copy; lock point trimmed by the dummy's size"), the loop bench's split run at ff_cold read a lock drift of 2.25 ps against the row `lock` (at most 2 ps; 1.89 ps without the commit). The scout's pre-pulse errors from its second pulse on were 1.34, 0.90, 0.56, 0.23 and -0.03 ps, read as a steady -0.46 ps. The twin's were -3.42 ps falling to -0.68 ps over nine cycles, and the lock drift read that settling. The twin takes over the scout's replica rail (vrep) and pump dummy node, which the probe that places it does not have, so the pulse start was thought to follow the rail level at the start.

**Cause.** The loop bench at ff_cold (`signoff sim`, transistors) was run again on that commit and its waveforms read.
- The pulse start does not follow the rail. The twin's first pulse came 70.543 ps after its reference edge, as the scout's did, and both came 70.41 to 70.45 ps after the later edges, with vrep at 585.10 to 585.34 mV at every edge. The supply ramp pulls vrep to 545 mV within 0.2 ns in every run, so a level taken over is gone long before the first edge at 4.1 ns.
- The twin was placed right for the target it was given. Its first pulse read -5.28 ps against a target of -5.08 ps. The target was not the scout's steady error. The scout's mean charge over its last four cycles, -3.06 fC, passed the 1 fC limit, and the secant step moved vctrl by -0.42 mV and the target by -4.62 ps along the error slope of 11.0 ps/mV. The scout's charges a cycle were 6.43 (hand-over), -7.02, -2.56, -1.66 and -1.02 fC. The second cycle holds the pump's first pulse after the release, when the dummy node is still about 50 mV low (it drops from vctrl to 170 mV at the release and is back near 318 mV only by the third edge). From the third cycle on the charge settles at 1 - beta to within 0.01 fC of a geometric fit, towards +0.63 fC, under the limit. Placed 0.42 mV low, the twin drew +1.8 fC a cycle and spent its window settling back while the pump raised vctrl by 0.2 mV.
- The hand-over cycle drifts by its own amount. The scout's second pulse read 1.34 ps after its first at -0.37 ps, a drift of 1.60 ps in that cycle against -0.07 to -0.25 ps in the later ones. A twin placed at the steady error itself still carries that jump's settling in its window.
- The dummy node taken over moves the falls. At ss_hot the twin's dummy node started 22 mV above vctrl, and the hold's preset shared that charge into vctrl, about 1 mV above the scout's through the hold. The twin's falls moved 1.5 ps later by 2.5 ns, and its first pulse read 0.51 ps against a target of -0.89 ps. At ff_cold the dummy node sat 3 mV below vctrl, and the twin's vctrl followed the placement within 0.08 mV. The taken-over level never reaches the pump, because the preset pulls the node to vctrl and it drops by 50 to 75 mV at the release in every segment.

**Fix.** `loopbench segment` fits the steady charge from the third cycle on, and the secant takes that figure instead of the four-cycle mean. It also prints the hand-over's drift (`seg_handover_ps`, the second pulse's error less 1 - beta of the first's), and the twin's first pulse is placed at (steady error - hand-over drift) / (1 - beta), moved by the secant step along the error slope, so that its second pulse, the first of the settled window, lands at the steady error. The twin starts its dummy node and replica rail as the probe and the scout do. Tests cover the hand-over drift and a charge kick in the first cycle after the hand-over.

Loop bench (`signoff sim`, transistors), before and after, with the 4-fin trim:

| Row | ff_cold before | ff_cold after | ss_hot before | ss_hot after |
|-----|----------------|---------------|---------------|--------------|
| lock (ps) | 2.25 | 0.51 | 0.34 | 0.43 |
| ref_spur (dBc) | -42.1 | -42.4 | -41.0 | -38.3 |
| model_agreement (%) | 8.0 | 8.5 | 4.0 | 4.3 |
| residual_agreement (ps) | -0.05 | -0.32 | 0.38 | 0.89 |
| track_residual (ps) | -1.81 | 0.06 | 0.21 | 3.94 |

Every row of the loop bench was met at both corners. The twin's first pulse now lands within 0.02 ps of its target at both corners (-2.85 against -2.86 ps at ff_cold, -0.89 against -0.89 ps at ss_hot), and its second pulse at the steady error (-0.44 against -0.46 ps, and 3.73 against 3.74 ps). The twin's pre-pulse errors then stay within -0.18 to +0.20 ps at ff_cold and 3.62 to 4.07 ps at ss_hot. At ss_hot the scout's steady charge, +0.92 fC, is under the limit, so the twin no longer takes the secant step that the four-cycle mean of -3.80 fC gave. It now sits 1.1 ps from its zero-charge error of 2.86 ps (the model's steady error is 3.75 ps). Before, by the figures of the earlier run, it sat 3.2 ps from its zero-charge error of 3.37 ps. The reference spur and the residual at ss_hot read that state, so they moved from -41.0 to -38.3 dBc and from 0.21 to 3.94 ps. A run with the first two parts of the fix alone, the twin still taking over the dummy node, read lock drifts of 0.64 ps at ff_cold and 0.32 ps at ss_hot, with the twin's first pulse 0.32 and 1.39 ps off its target. The ngspice decks of the final runs took 10.8 CPU minutes at ff_cold and 9.4 at ss_hot (the sum of `cpu.txt`), on a machine shared with other runs.
