# Correction runs started before the replica rail had settled

**Seen.** With their pulse near the third fall of p0, the ring bench's correction runs read vrep - vvirt over the ring period before their reference edge at up to 1.85 mV at tt, 2.86 mV at ss_hot and 1.94 mV at ff_cold (first revision of the 1/32 pulser, transistors). With vrep started from a single settle run, the 2.67 GHz runs at ss_hot started vrep 30 to 35 mV above vvirt, and the lock point there fell near -12 ps, outside the points that beta is fitted over, which stopped the bench.

**Cause.** Three starts were not settled. The pulser's nodes began at 0 V and charged from vrep in the first picoseconds, which pulled the rail 6 mV down (tt). The rail's own nodes began at 0 V, so its pass device came up fully on. The settle run started vrep at 0.55 V, and the rail pulls vrep down only through its bleed (2.5 mV/ns), which at ss_hot left it 30 mV above a vvirt of 0.505 V after 6 ns. Besides, each pulsed run placed its pulse near the third fall of p0, about 1 ns in, while the ring's start from its initial taps still moved vvirt and the rail followed it by ±2 mV (tt). At about 0.5 ps of pulse width a mV, these moved the tt lock points by 1.8 to 2.9 ps.

**Fix.** Every pulser run starts the pulser in the state it holds between reference edges, with each open bank plate at its node's level. A first pulser-less run from 0.55 V finds vvirt, and a second one started there gives vvirt, vrep and the rail's eleven nodes over whole periods of p0 in its last 2.5 ns, which start every run at that operating point. The probe's pulse comes after 15 periods and each pulsed run's near the ninth fall. The bench prints the largest magnitude of vrep - vvirt over the period before each correction run's edge (`start_rail_mv`, row `bench_start_ring`). The ring bench (transistors, revision 3 of the note on the injection pulse width) gives 0.93 mV at tt, 1.20 mV at ss_hot and 0.61 mV at ff_cold. Its CPU rose to 9.8, 9.1 and 10.1 CPU minutes at tt, ss_hot and ff_cold, against 5.5, 5.7 and 7.1 in the last sign-off run, read on a machine shared with other runs.

**Still open.** At ss_hot the settled rail itself sits 1.2 mV above vvirt with the pulser idle (1.21 mV at the end of the second settle run, 1.17 to 1.20 mV at the probes' edges), so the row misses by the rail's own offset, which its pass device's sizing puts at -0.2 to 1.2 mV. The correction runs read 0.87 to 1.10 mV there, because the rail has not climbed back to its offset after the ring's start.
