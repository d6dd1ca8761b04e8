# Replica rail slow to follow a fall of vvirt

**Seen.** The replica rail could pull vrep down only through its bleed, about 26 uA into 10 pF. After any fall of vvirt, vrep stayed high for about 10 ns (design review, DR-31). A short deck of the rail and the pulser at ss_hot, with vvirt stepped 30 mV down from 0.534 V by an ideal source and the reference running at 312.5 MHz, put vrep 24 mV above vvirt 2 ns after the step and 8.5 mV above it 7.5 ns after (transistors). The first version of the rail bench, on the same rail at ss_hot, found vrep still 4.1 mV off vvirt 8.9 ns after the -35 mV supply step.

**Cause.** The output was a single PMOS pass device. Once vrep sat above vvirt the error amplifier could only turn the pass device off, and the bleed and the replicas' own draw then discharged the 12 pF at 2 to 3 mV/ns at ss_hot. Rises were followed at once, so the error was one-sided.

**Fix.** The output is push-pull. A source follower shifts the amplifier's output down by a gate-source drop and drives a 192-fin rvt pull-down, which idles at a few uA (about 25 uA at ss_hot) and conducts hard only while vrep sits above vvirt. The bleed is cut to one reference current to pay for that idle current at ss_hot. The tail runs at six times the reference current, because the gate node must cross about 150 mV within a nanosecond, and the pass device has 96 fins so that its gate still sits near the mirror's diode with the pull-down idling. The decoupling is 6 pF, because 10 pF held the step response near 2 ns at ss_hot.

The rail bench (`bench/rail.tcl`, transistors) gives the following at the final commit, each figure the time for the ring-period mean of vrep - vvirt to stay within 1 mV of vvirt's settled pattern after the step.

| corner | supply step -35 mV (ns) | vctrl step +20 mV (ns) | CPU (s) |
|--------|-------------------------|------------------------|---------|
| tt     | 1.17 | 0.63 | 113 |
| ss_hot | 1.55 | 0.43 | 101 |
| ff_cold | @FF_SUPPLY@ | @FF_CONTROL@ | @FF_CPU@ |

Four revisions were tried, each first in a short deck of the rail, the reference buffer and the pulser at ss_hot (vvirt from an ideal source, 30 mV down, with the supply stepped 35 mV down with it except where said, settling read as in the bench), and then in the rail bench at ss_hot. The first bench version read the settling with the pulse on p0 (see below).

| revision | short deck, fall and rise (ns) | rail bench at ss_hot | outcome |
|----------|--------------------------------|----------------------|---------|
| 1: push-pull, 128-fin pull-down, tail 4 x reference | 1.96, 1.45 | first version 6.7 ns supply, 6.3 ns vctrl; final version 1.98 ns supply, 0.58 ns vctrl | met with no margin |
| 2: as 1, with a 0.1 ns low-pass on the amplifier's vvirt input | 2.28 fall with vvirt alone stepped, against 1.31 for revision 1 | first version 6.9 ns supply, 0.80 ns vctrl | slower, dropped |
| 3: tail 4 x reference, bleed 2 x reference, and in place of the follower a 24-fin PMOS pull-down switched on when a 1/10 copy of the pass device's current falls below about 1.6 uA | 1.95, 1.60; at ff_cold band 12 a limit cycle, the pull-down firing 120 to 300 uA at every reference edge (4.1, 4.6) | not run | dropped |
| 4: tail 6 x reference, 96-fin pass device, 192-fin pull-down | 1.58, 1.26 (tt 1.30, 1.07; ff_cold 1.02, 0.70) | 1.55 ns supply, 0.43 ns vctrl | kept |

Sizing sweeps inside revision 1 showed that the pull-down's idle current, which is exponential in its threshold, sets both its peak current and the rail's offset. An lvt pull-down idled at 0.5 uA at ff_cold and 16 uA at ss_hot, and every uA of idle current at ss_hot moved the offset by about -0.05 mV, because the pass device must supply it and the amplifier's gain is near 25.

The first version of the rail bench read the settling with the pulse on p0. The -35 mV supply step at a fixed vctrl slows the free-running ring by a tenth, so the ring slips by about half a period within two reference cycles, and vvirt then dips by up to 8 mV under each pulse at a depth that p0's phase sets. Those dips, not the rail, set the figure (6.7 ns). The bench therefore reads the settling with the pulse kept off p0 and the phase with it on, and takes the ring period of the settled cycles as the averaging window, because the ring's ripple otherwise leaks into the mean by 0.4 mV.

**Still open.** The pull-down's idle current still moves the rail's offset with the corner, and the ring bench's offsets at the window ends are @OFFSETS@. The phase figures after the supply step show the ring slipping by about half a period, which is the frequency step at a fixed vctrl and not the rail. The datasheet's reprail row still gives the old sizes.
