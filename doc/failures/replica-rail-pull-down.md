# Replica rail slow to follow a fall of vvirt

**Seen.** The replica rail could pull vrep down only through its bleed, about 26 uA. After any fall of vvirt, vrep stayed high for about 10 ns (design review, DR-31). A short deck of the rail, the reference buffer and the pulser at ss_hot, with vvirt stepped 30 mV down from 0.534 V by an ideal source and the reference running at 312.5 MHz, put vrep 24 mV above vvirt 2 ns after the step and 8.5 mV above it 7.5 ns after (transistors). The rail bench at ss_hot, run on that rail, found vrep - vvirt still moving by 8.3 mV between two reference cycles 3 to 9.4 ns after the -35 mV supply step, so it gave no settling time, and 1.91 ns for the +20 mV vctrl step, which moves vvirt by only 3 mV there.

**Cause.** The output was a single PMOS pass device. Once vrep sat above vvirt the error amplifier could only turn the pass device off, and the bleed and the replicas' own draw then discharged the 12 pF at 2 to 3 mV/ns at ss_hot. Rises were followed at once, so the error was one-sided.

**Fix.** The output is push-pull. A source follower shifts the amplifier's output down by a gate-source drop and drives a 192-fin rvt pull-down, which idles at 2 to 26 uA (ff_cold to ss_hot) and sinks 240 to 540 uA after a 30 mV fall of vvirt (short deck below). The bleed is cut to one reference current to pay for that idle current at ss_hot. The tail runs at six times the reference current, because the gate node must cross about 150 mV within a nanosecond, and the pass device has 96 fins so that its gate still sits near the mirror's diode with the pull-down idling. The decoupling is 6 pF, because 10 pF held the step response near 2 ns at ss_hot.

The rail bench gives the following at commit "Rail bench starts the rail's own nodes at their operating point for the settled vvirt" (transistors). Each settling time is read on the ring-period mean of vrep - vvirt against its settled pattern, and the settled offset is the mean over the run's last reference cycle, with the pulse kept off p0.

| corner | supply step, settling (ns) | supply step, settled offset (mV) | vctrl step, settling (ns) | vctrl step, settled offset (mV) | CPU (s) |
|--------|------|------|------|------|-----|
| tt     | 1.16 | +0.42 | 0.63 | +0.36 | 76 |
| ss_hot | 1.55 | -0.24 | 0.43 | -0.62 | 81 |
| ff_cold | none, offset beyond 1 mV | +1.07 | 0.44 | +0.83 | 131 |

Four revisions were tried, each first in a short deck of the rail, the reference buffer and the pulser at ss_hot (vvirt from an ideal source, 30 mV down, with the supply stepped 35 mV down with it except where said, settling read as in the bench), and then in the rail bench at ss_hot. The first bench version read the settling with the pulse on p0 (see below).

| revision | short deck, fall and rise (ns) | rail bench at ss_hot | outcome |
|----------|--------------------------------|----------------------|---------|
| 1: push-pull, 128-fin pull-down, tail 4 x reference | 1.96, 1.45 | first version 6.7 ns supply, 6.3 ns vctrl; final version 1.98 ns supply, 0.58 ns vctrl | met with no margin |
| 2: as 1, with a 0.1 ns low-pass on the amplifier's vvirt input | 2.28 fall with vvirt alone stepped, against 1.31 for revision 1 | first version 6.9 ns supply, 0.80 ns vctrl | slower, dropped |
| 3: tail 4 x reference, bleed 2 x reference, and in place of the follower a 24-fin PMOS pull-down switched on when a 1/10 copy of the pass device's current falls below about 1.6 uA | 1.95, 1.60; at ff_cold band 12 a limit cycle, the pull-down firing 120 to 300 uA at every reference edge (4.1, 4.6) | not run | dropped |
| 4: tail 6 x reference, 96-fin pass device, 192-fin pull-down | 1.58, 1.26 (tt 1.30, 1.07; ff_cold 1.02, 0.70) | 1.55 ns supply, 0.43 ns vctrl | kept |

Sizing sweeps inside revision 1 showed that the pull-down's idle current, which is exponential in its threshold, sets both its peak current and the rail's offset. An lvt pull-down idled at 0.5 uA at ff_cold and 16 uA at ss_hot, and every uA of idle current at ss_hot moved the offset by about -0.05 mV, because the pass device must supply it and the amplifier's gain is near 25.

The first version of the rail bench read the settling with the pulse on p0. The -35 mV supply step at a fixed vctrl slows the free-running ring by a tenth, so the ring slips by about half a period within two reference cycles, and vvirt then dips by up to 8 mV under each pulse at a depth that p0's phase sets. Those dips, not the rail, set the figure (6.7 ns). The bench therefore reads the settling with the pulse kept off p0 and the phase with it on, and takes the ring period of the settled cycles as the averaging window, because the ring's ripple otherwise leaks into the mean by 0.4 mV.

**Ring bench.** The ring bench at tt and ss_hot (transistors, commit "Rail bench: supply and vctrl steps with the settling read with the pulse off p0; rail_settle row; replica rail with a 6x tail, 96-fin pass and 192-fin pull-down", whose rail is the final one) gives these figures, beside the same bench on the old rail (commit "track_residual at tt is 7.55 ps once the first stepped pulse is left out; the printed 5.0 ps took it in (docs and pending reason only)").

| figure | tt, old rail | tt, new rail | ss_hot, old rail | ss_hot, new rail |
|--------|------|------|------|------|
| lock point at 2.0, 2.5 and 2.67 GHz (ps) | -0.22, +0.38, +1.41 | +0.30, -1.11, -0.70 | -1.93, -4.34, -4.48 | -3.18, -5.04, -4.76 |
| beta at 2.5 GHz | 0.285 | 0.279 | 0.240 | 0.235 |
| rail offset at the window ends (mV) | -0.30, -0.19 | +0.37, +0.36 | -0.10, +0.17 | -0.67, -0.54 |
| largest edge kick (ps) | 0.004 | 0.003 | 0.001 | 0.001 |

The lock points moved because the ring bench's pulsed runs start from `uic` with the rail's own nodes at 0 V and put the pulse about 1 ns in, while the rail is still starting. At tt the pulse there is 171.1 ps wide with the old rail and 168.7 ps with the new one, but with both rails settled and the pulse on p0 (4.6 ns into a run that starts the ring at its lock point) it is 168.8 and 169.9 ps. Settled, the new rail therefore widens the pulse by 1.1 ps, about +0.5 ps of lock point, and the ring bench's -1.5 ps at 2.5 GHz is mostly the start. At ss_hot the ring bench's pulse is 160.1 ps with the old rail and 159.0 ps with the new one, while the short deck with both rails settled (no injection) gives 155.7 and 156.4 ps. The old rail's figures carried the same start, the other way.

**Still open.** At ff_cold the rail settles 1.07 mV above vvirt after the supply step (0.83 mV after the vctrl step), so rail_settle has no value there, and the offset spans -0.62 to +1.07 mV over the corners. The pull-down's idle current, largest at ss_hot, pulls the offset down there, and nothing pulls it down at ff_cold. The ring bench's pulsed runs should start the rail's own nodes at their operating point, as the block decks now do, before its lock points are read against the rail. The ring bench was not run at ff_cold.

The failure note on the replica rail settling away from vvirt while the ring runs takes up the offset.
