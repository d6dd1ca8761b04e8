# PFD zero against the lock point under mismatch

**Seen.** The offset mismatch deck (`bench/spurs_offset.tcl`, transistors, tt, band 5 at 2.5 GHz) reads, for each seed with mism = 1, the PFD-and-pump zero against the injection lock point with the same sign as the model bench's `inj_offset`. Over seeds 1 to 20 it read a mean of +1.06 ps and a standard deviation of 3.38 ps, from -4.98 to +9.68 ps (seed 16), and 4 of the 20 parts lay outside 4 ps. The worst part's drift alone gives -29.8 dBc at the reference offset at its beta of 0.309 (model estimate, no edge kicks). Its parts spread as follows.

| Part                                   | Standard deviation (ps) |
|----------------------------------------|-------------------------|
| pulse start less the copy's delay      | 2.05                    |
| lock point                             | 1.90                    |
| zero, div against ref_r                | 2.15                    |
| divider lag on the injected fall       | 0.36                    |

**Cause.** Runs of the 1-fin design with one device's threshold moved by its own sigma and the rest nominal (tt) gave these moves:

| Device                                 | Threshold move | Pulse start (ps) | Lock point (ps) | Offset (ps) |
|----------------------------------------|----------------|------------------|-----------------|-------------|
| 1-fin trim inverter, pull-down (Nxn)   | 15 mV          | -1.87            | +1.15           | -0.64       |
| 4-fin start-path inverter, pull-up (Nap) | 7.5 mV       | -0.74            | +0.48           | -0.26       |
| 4-fin start inverter, pull-up (Nsp)    | 7.5 mV         | 0.00             | -0.33           | -0.31       |

A move of the pulse start is partly followed by the lock point, because the pulse end does not move with it, so the pulser's own devices count for less than their twins in the PFD's copy, whose delay moves the offset one for one. The 1-fin trim inverters, with the largest offset of the path, thus gave most of the spread of the pulse start against the copy. The lock point and the zero spread for other reasons: the replica rail's vrep less vvirt at its operating point spread by 3.4 mV over the same seeds, which moves the replica stages against the ring, and the zero follows the PFD's 2- and 4-fin flip-flops and the pump's currents.

**Fix, first attempt.** Both trim inverters were given 4 fins and drive the read-out inverter and a dummy inverter of about three times its size, 49 fins of gate against the 12 of the 1-fin inverter, so that the stage keeps its delay. The start inverters were left at 4 fins. The pulser's start inverter drives the first replica stage, which is the ring's at exactly 1/32, so its load cannot grow with it. On the round 1 design, the start-path inverter and its load copy at 16 and 96 fins in both paths put the pulse start 3.6 ps later and moved the nominal lock point by +0.89 ps, which the trim would have to take back, to halve a device whose sigma moves the copy's delay by 0.74 ps.

The dummy's size trims the lock point. With a dummy of 24 and 12 fins the offset deck's nominal lock point moved by -0.53 ps against the 1-fin design, with 28 and 14 fins by -1.61 ps. The ring bench (transistors) read the nine lock points, in ps at 2.0, 2.5 and 2.67 GHz, and W/(T/2) spread over bands 0, 1, 5, 12 and 15 as below.

| Round | Change | tt | ss_hot | ff_cold | Spread tt, ss_hot, ff_cold |
|-------|--------|----|--------|---------|----------------------------|
| before | 1-fin trim inverters | +1.03, +0.98, +1.18 | +2.75, +1.65, -0.58 | +0.35, +0.36, 0.00 | 0.0113, 0.0087, 0.0427 |
| 1 | 4-fin trim inverters, dummy of 26 and 13 fins | -0.05, -0.16, +0.07 | +1.33, +0.31, -2.06 | -0.61, -0.48, -0.91 | 0.0198, 0.0117, 0.0577 |
| 2 | dummy of 25 and 12 fins | +0.37, +0.24, +0.55 | +1.87, +0.79, -1.52 | -0.27, -0.19, -0.58 | 0.0169, 0.0089, 0.0533 |

The first row is the last sign-off run's, as the pending list records it. Round 2 holds all nine points within 2 ps. The later pulse start that moves the lock point also shortens the pulse by a fixed time, so W/(T/2) spreads further over the bands at tt and ff_cold, where the row was already missed.

The same 20 seeds after round 2 read a mean of +1.58 ps and a standard deviation of 2.82 ps, from -4.77 to +5.41 ps (seed 8, -34.8 dBc at its beta of 0.310 by the drift term alone), with 6 parts outside 4 ps. The pulse start less the copy's delay now spreads 1.78 ps, the lock point 1.60 ps and the zero 2.08 ps. The added dummies shift every later device's draw, so a seed is not the same part before and after. The model bench at tt put `inj_offset` at +1.03 ps (+1.75 before) and `pfd_zero_move` at -7.8e-6 ps.

The model bench then read `inj_offset` at -2.77 ps at ss_hot and +0.68 ps at ff_cold, and the loop bench met every row at tt and ss_hot (lock drift 0.81 and 0.34 ps). At ff_cold the split run's lock drift read 2.25 ps against its limit of 2 (1.89 ps before), because its nine-cycle twin started with a pre-pulse error of -3.40 ps where the scout had read a steady -0.46 ps, and the last eight cycles still carried that settling (-3.19 ps to -0.67 ps). The twin takes over the scout's replica rail and pump dummy node, which the probe that places it does not have, and the first reading was that with the heavier start path the pulse start follows that rail level further than the placement allows. The pulse start was then found not to follow the rail. The twin's miss came from its placement, and with that corrected the 4-fin trim met every row of the loop bench at ff_cold and ss_hot (failure note on the twin's placement), so it is kept.

Over seeds 1 to 100 (`make spurs100`) the first attempt's gain was small: the offset's standard deviation read 3.14 ps against 3.42 ps with the 1-fin trim, the worst part 9.52 ps against 9.97 ps, and 32 parts against 29 lay outside 4 ps. The 20 seeds above happened to favour it. The 4-fin trim stays for the lock points, which it holds within 2 ps at every corner.

**Second attempt.** On top of the 4-fin trim, the pulser's start-path inverter (`Nap`, `Nan`) and its twin in the PFD's copy (`Nra_p`, `Nra_n`) went from 4 to 16 fins with their loads in proportion: the stage-1 input copies from 24 to 96 fins, the load capacitors from 2 to 8 fF and the trim inverters from 4 to 16 fins. The read-out inverters kept their 8 and 4 fins, because they drive the pulse NAND, and the trim dummy took the rest of the fourfold load. The start inverter stayed at 4 fins, since it drives the first replica stage at exactly 1/32. A dummy of 137 and 68 fins held the offset deck's nominal lock point at +0.24 ps (+0.30 before). The gating NAND then drives 20 fins of gate instead of 8, so the pulse start and the copy's delay both came about 6 ps later. Over seeds 1 to 20 the offset read a mean of +1.34 ps and a standard deviation of 2.62 ps, from -4.41 to +5.64 ps (seed 8), with 3 parts outside 4 ps. The pulse start less the copy's delay spread 1.14 ps (1.78 before), the lock point 1.67 ps and the zero 2.07 ps. The lock point did not narrow, because it follows each part's vrep at -0.37 ps a mV (correlation -0.77), and vrep spread 3.4 mV. The ring bench was not run on this attempt.

**Third attempt.** The zero was split by running the PFD deck with mismatch on one group of devices at a time, the draws kept in order so that each seed stayed the same part. Over seeds 3, 5, 8 and 19, picked for large zeros, the pump's bias moved the zero by 2.63 ps rms, the PFD's flip-flops by 0.73, its output drivers by 0.64, the pump's current sources by 0.46, the dummy-node follower by 0.37, the PFD's reset by 0.11 and the steering switches by 0.09. Within the bias, the DN copy mirror (`Ncopy`) moved it by -1.99, -2.77 and +2.02 ps on seeds 3, 5 and 11 and the PMOS diode (`Npref`) by -0.48, -1.31 and -0.12 ps, while the reference and replica devices, which set UP and DN alike, moved it by 0.03 ps at most. On top of the second attempt, the copy mirror went from 30 to 120 fins and the PMOS diode from 48 to 192, so that the copy branch runs at four times its current at the same current density (its supply current was not measured). Over seeds 1 to 20 the offset read a mean of +1.35 ps and a standard deviation of 2.19 ps, from -3.39 to +5.08 ps (seed 8), with one part outside 4 ps. The zero now spread 1.34 ps. With mismatch on one group of cells at a time, seed 8's offset moved by +1.69 ps from the replica rail alone (vrep -7.0 mV, lock point +2.48 ps), by +2.35 ps from the pulser alone, by +0.13 ps from the ring, divider and buffers, and by -0.16 ps from the PFD and pump. Neither the ring bench nor the model bench was run on this attempt, and neither attempt was kept, since neither meets the row.

**Still open.** The worst part stays outside 4 ps, and the row stands in `signoff/pending`. After the third attempt the lock point, set by the replica rail's offset and the pulser's own devices, is the largest part. The next step is a replica rail whose offset does not spread with mismatch.
