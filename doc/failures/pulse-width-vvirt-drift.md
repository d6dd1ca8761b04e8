# Injection lock point drifting with vvirt

**Seen.** With the replica rail in place, the ring bench (transistors, commit "Block decks load clk_ref and clk_div with the logic's charge") put the lock point between -4.28 and +0.94 ps, and at every corner it fell as vctrl rose and vvirt fell, by roughly 25 to 45 ps/V. At ss_hot, band 1 at vctrl 0.224 V gave +0.94 ps and band 0 at 0.360 V gave -3.36 ps, and at ff_cold band 15 gave -4.28 ps.

**Cause.** A free-running deck of the ring, the replica rail and the pulser (no injection, the pulse switch gate as load, vvirt and vrep started at their settled level) compared the pulse width at inj with T_ring/2. At a fixed band the ratio fell with vvirt, from 0.873 to 0.823 over vvirt 0.574 to 0.544 V at tt (band 5) and from 0.839 to 0.793 over 0.539 to 0.510 V at ss_hot (band 1), so the pulse shrank against the ring rather than growing. Two parts of the chain did not follow vrep:

1. The NAND read r3, which swings 0 to vrep, at a threshold set by vdd. r3 crossed vdd/2 10 to 15 ps ahead of vrep/2, and that lead grew as vrep fell. An inverter pair on vrep between r3 and the NAND alone cut the drift at tt from 0.049 to 0.031.
2. Stage 1 was driven by the vdd-level edge. Its pull-down saw a full-vdd gate whatever vrep was, so its delay stayed nearly fixed while the ring's stages slowed. Driving stage 1 from an inverter on vrep as well left the ratio flat within 0.0012 over the same vvirt span at tt and at ss_hot.

**Fix.** Stage 1 is driven by its own inverter on vrep, fed from the gating NAND. The edge inverter keeps a copy of the stage-1 input as load, so that the pulse start still matches its copy in the PFD. The tap buffer copy on r3 and a second inverter on vrep square r3 before the NAND, and r3 is now loaded exactly like r1 and r2. The bank bits are the ring's at 1/32 and the floor is cut to 8.3 fF, which pays for the added gates. A deeper floor cut (5.3 fF) made the pulse short at ss_hot, because the devices' own capacitance, which cap_scale does not scale, then carried more of the stage delay.

Two numerical problems were met on the way. A bare load node on the stage-1 copy, 8.5 fF on it, and a 4-fin read-out inverter each stopped some ring bench run (kick, rail or 2.67 GHz quiet run) with timestep too small near a reference edge at tt or ff_cold. The copy's output carries 2 fF and the read-out inverter has 8 fins, which ran every run that had stopped when those decks were rerun alone at their own corner.

The ring bench (transistors) gives these lock points in ps at the final commit "Trim the pulser's floor to 8.3 fF and its input load copy to 2 fF":

| corner | 2.0 GHz | 2.5 GHz | 2.67 GHz | beta | slopes | kick_max (ps) |
|--------|---------|---------|----------|------|--------|---------------|
| tt     | -0.31   | -0.02   | +0.88    | 0.298 | -0.308, -0.277 | 0.005 |
| ss_hot | -0.13   | -1.56   | -1.26    | 0.269 | -0.279, -0.256 | 0.003 |
| ff_cold | stopped | stopped | stopped | | | |

The intermediate versions gave the following lock points in ps (2.0, 2.5 and 2.67 GHz) and beta at 2.5 GHz:

| version | tt | ss_hot | ff_cold |
|---------|----|--------|---------|
| floor 8.5 fF, bare load node | -0.12, +0.45, +1.37, beta 0.300, kick run stopped | +0.33, -1.13, -0.70, beta 0.272 | not run |
| as above, 4-fin read-out, 8.5 fF load | -0.99, -0.19, +0.73, beta 0.296, kick run stopped | not run | +0.82, +1.10, 2.67 GHz quiet run stopped |
| as above, 8-fin read-out | +0.72, +1.27, +2.16, beta 0.305, rail run stopped | +1.57, +0.20, +0.66, beta 0.281 | not run |

Beta at 2.5 GHz rose with the lock point at tt, so the final trim also brings it back below 0.3.

**Still open.** At ff_cold the final version stops in the 2.5 GHz quiet run (pulse kept off p0) with timestep too small, 0.21 ns after the reference edge, near the pulse end, so no ff_cold figure exists for it. The failures so far all fell near a reference edge or near the pulse end, where the squared r3 now switches the NAND faster than the bare r3 did, and each change of a device or capacitor moved them to another run. The main version never stopped in these runs. The cause has not been found. A smaller maximum step in the ring bench, as the loop bench uses (1.5 ps), has not been tried.
