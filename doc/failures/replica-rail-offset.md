# Replica rail settles away from vvirt while the ring runs

**Seen.** With the push-pull replica rail, vrep settled 0.83 mV above vvirt at tt and 1.20 mV above it at ff_cold in the model bench's probe run, averaged over the ring period before the reference edge (transistors, commit "Rail bench starts the rail and the pulser from preset::rail_start"). The rail bench gave no settling time at ff_cold, because the rail settled 1.07 mV above vvirt there.

A short deck was built to find the cause. It holds the ring, the pulser, the reference buffer, the rail and the ring bench's six tap buffers at the 2.5 GHz point of each corner (band 5 at 0.26 V for tt, band 1 at 0.22 V for ss_hot, band 12 at 0.32 V for ff_cold). vvirt and vrep start at 0.566, 0.534 and 0.585 V, and the rail's own nodes at their operating point. The rail has its own supply source there. The figures below come from that deck on the rail as it stood before this note (transistors).

| condition | tt | ss_hot | ff_cold |
|-----------|----|--------|---------|
| operating point, vvirt held (mV) | +0.75 | -0.17 | +0.49 |
| gate less diode at that point (mV) | +21.7 | -2.9 | +15.7 |
| ring running, no reference edge (mV) | +0.82 | not run | +1.18 |
| same, gate swing peak to peak (mV) | 185 | not run | 300 |
| same, rail supply current (uA) | 120 | not run | 158 |
| reference at 312.5 MHz, mean over a cycle (mV) | +0.33 | -0.63 | +0.76 |

**Cause.** The offset has two parts, and their weight differs by corner.

The first is the ring's ripple. vvirt carries 35 mV peak to peak at ff_cold and 18 mV at tt. The amplifier passes it to the pass device's gate with a gain near 9 at the ring's rate, so the gate swings by 300 mV at ff_cold. The pass device's current is convex in its gate voltage, so the mean gate must rise to hold the mean current (by 20 mV at ff_cold). That costs +0.69 mV of offset at ff_cold and +0.07 mV at tt, and the rail's current at ff_cold rises from 151 to 158 uA.

The second is a systematic offset of the amplifier. It follows the difference between the gate level that the pass device needs and the mirror diode's level, divided by the amplifier's gain, which is about 40 at tt and ff_cold and about 19 at ss_hot. At ss_hot the pull-down idles at 25 to 30 uA, which the pass device must supply, so the gate sits 3 mV below the diode, while at tt and ff_cold it sits 16 to 22 mV above it. A fixed trim moves every corner by about the same amount and cannot close this spread of 0.9 mV.

**Fix.** One fin more on the mirror's lower output device (49 against 48) takes about 0.5 mV out at every corner. The level-shift follower has 6 fins instead of 8, which lifts the gate at ss_hot and moves the offset there by +0.5 mV and at tt by only +0.1 mV. At the operating point with vvirt held, the offset is then +0.29, -0.34 and -0.01 mV at tt, ss_hot and ff_cold. The bias, the tail and the output devices are unchanged, so the operating-point current stays at 119 uA at tt. The ripple's part is left in, for the reason given under the revisions.

The rail bench gives the following on this rail (transistors), beside the rail before this note. Settling and settled offsets are read as in that bench, with the pulse kept off p0. The first figure of each pair is the supply step and the second the vctrl step.

| corner | before, settling (ns) | before, offset (mV) | now, settling (ns) | now, offset (mV) |
|--------|------|------|------|------|
| tt      | 1.17, 0.63 | +0.42, +0.36 | 1.86, 0.64 | -0.08, -0.10 |
| ss_hot  | 1.55, 0.43 | -0.24, -0.62 | 1.88, 1.55 | -0.56, -0.91 |
| ff_cold | none, 0.44 | +1.07, +0.83 | 0.92, 0.46 | +0.69, +0.47 |

The model bench at the same netlist gives the rail at the reference edge in each block run (transistors). The probe and retimed runs read the rail once it has settled, while the pulsed and quiet runs put their reference edge 0.9 ns after a start from `uic`, where vrep is still recovering from the start.

| corner | run | before (mV) | now (mV) |
|--------|-----|------|------|
| tt      | probe | +0.83 | +0.40 |
| tt      | pulsed, eight runs | -0.72 to -2.00 | -1.97 to -2.96 |
| tt      | quiet | -1.47 | -2.56 |
| tt      | retimed | +0.84 | +0.40 |
| ff_cold | probe | +1.20 | +0.82 |
| ff_cold | pulsed, eight runs | +1.64 to +3.57 | +0.34 to +2.42 |
| ff_cold | quiet | +2.52 | +1.25 |
| ff_cold | retimed | +1.22 | +0.85 |

The bench's start_rail_mv is therefore -2.96 mV at tt and +2.42 mV at ff_cold, against -2.00 and +3.57 mV before, and the row bench_start_model is missed at both corners before and after. Its injection offset at tt moved from -2.61 ps with the rail of revision 1 to -3.95 ps, against a limit of 4 ps (the run before this note was stopped before that figure).

**Revisions.** Four revisions were tried. The trims were first sized from operating points of the rail and the pulser with vvirt held, and each revision then went to the short deck or the rail bench.

| revision | what was tried | figures | outcome |
|----------|----------------|---------|---------|
| 1 | a low-pass on the pair's vvirt input alone, 15 kOhm and 10 fF (0.15 ns) in the short deck, 8 kOhm (80 ps) in the benches | short deck with no reference edge: ff_cold +0.49 mV at 15 kOhm, +0.56 at 8 kOhm, +0.67 at 5 kOhm, tt +0.73 at 15 kOhm. Rail bench at 8 kOhm: 1.90, 1.64 and 0.85 ns at tt, ss_hot and ff_cold, offsets +0.26 and +0.27, -0.26 and -0.64, +0.74 and +0.62 mV. Model bench at 8 kOhm: settled start +0.74 (tt) and +0.57 mV (ff_cold), but -2.2 mV (tt) and -7.3 mV (ff_cold) in the pulsed runs | dropped |
| 2 | 15 kOhm low-pass with the trim and the 6-fin follower of the fix | rail bench: tt no value (the settled pattern moved by 0.39 mV between the last two cycles, and the vctrl step gave 1.66 ns and -0.32 mV), ss_hot 2.08 and 2.46 ns, -0.60 and -0.94 mV, ff_cold 1.50 and 1.31 ns, -0.02 and +0.02 mV | dropped, slow at tt and ss_hot |
| 3 | the fix above | see the tables | kept |
| 4 | 80 ps low-pass, the mirror's lower devices at 24 fins against 48 above for gain, the feedback stack's lower device at 33 fins as the trim | operating point +0.51, +0.48 and +0.20 mV. Rail bench: ss_hot 1.94 and 0.78 ns, +0.38 and +0.00 mV, tt no value (the pattern moved by 0.41 mV, and the vctrl step gave 0.72 ns and +0.19 mV) | dropped, no settling time at tt |

The low-pass takes the ripple's part out, but the pair's gates then sit on a small high-impedance node. At the block decks' start from `uic` that node takes a kick of about 40 mV, the pass device turns hard on, vrep overshoots by 14 mV and is still 2 to 7 mV off at the first reference edge (an 80 ps low-pass at 2 kOhm and 40 fF left it 4.4 mV off at tt). In the rail bench the rail also recovered more slowly from the replicas' draw at the reference edges, which showed as a settled pattern that no longer repeated within 0.3 mV at tt.

**Still open.** The pulsed and quiet block runs read the rail at the first reference edge, 0.9 ns after the start, where vrep still rings from the start transient by a few mV, and that figure moves with any change of the rail's dynamics. The settled offset is within 0.5 mV at tt only, because the ripple's part remains at ff_cold and the pull-down's idle current, exponential in temperature, sets the spread at ss_hot. A class-AB bias that holds the pull-down's idle current within a factor of two over the corners would close the spread, and a low-pass at the pair's input would then remove the ripple's part once the block decks start the rail settled. The ring bench (kick row) was not run on this rail.
