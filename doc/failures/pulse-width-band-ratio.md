# Injection pulse width against half a ring period

**Seen.** The pulse width W did not follow T_ring/2 over bands and corners. A free-running deck of ring, replica rail and pulser (pulse kept off p0 with the switch gate as load, vvirt and vrep started at vvirt's settled level, middle of the control window, transistors, commit "track_residual at tt is 7.55 ps once the first stepped pulse is left out") gave W/(T/2) for bands 0, 1, 5, 12 and 15 as below.

| corner | band 0 | band 1 | band 5 | band 12 | band 15 |
|--------|--------|--------|--------|---------|---------|
| tt     | 0.867  | 0.864  | 0.861  | 0.852   | 0.847   |
| ss_hot | 0.799  | 0.801  | 0.813  | 0.819   | 0.817   |
| ff_cold | 0.931 | 0.920  | 0.906  | 0.889   | 0.881   |

At ss_hot the ratio sat 0.06 to 0.07 below tt in the low bands that 2.5 and 2.67 GHz use there, which put the lock point 4.3 to 4.5 ps before the pulse start (see the note on the ring's lock point at ss_hot on a settled ring).

**Cause.** Two parts of the pulser did not scale with the ring. The replica floor was cut to 8.3 fF against the ring's 435/32 = 13.59 fF, a fixed cut in every band, and the pulse start came from a vdd inverter while the end came through the replica and its read-out on vrep, so the two edges moved apart as vvirt and the process moved. With the floor restored and the pulse start moved onto vrep, the same deck separated what remains (tt):

1. Stage 1 is driven by a sharp edge from the start inverter, so its delay is 0.69 of a ring stage in band 0 and 0.47 in band 15, a part that is fixed in picoseconds.
2. Each replica net carries its own 0.15 fF of wire, which the ring has at 1/32 only. Three replica stages closed into a loop ran 3.4, 1.1 and 0.2 % slower than the ring in bands 0, 5 and 15, both on an ideal vvirt, which follows the number of open bank bits and so their plates' wire.
3. The read-out after r3 grows less than linearly with the band (14.7 to 27.1 ps from band 0 to band 15), and the ring's own vvirt ripple lengthens its period by 0.55 % in band 15 against 0.15 % in band 0. These bend the ratio over the bands, so that no fixed delay makes it flatter than about 0.009 at tt.

The fixed parts are delays of gates loaded by their own devices, which scale with the process alone, while the ring stage scales with the passives as well (cap_scale 1.2 at ss_hot, 0.8 at ff_cold). A start path set at tt therefore leaves the low bands short at ff_cold, where T/2 is only 68 ps in band 0.

Scaling every replica capacitor by one common ratio was judged from the same decks and not taken. The devices' own capacitance is about 266 fF of a ring node (from the band 0 and band 5 periods), 38 % in band 0 and 10 % in band 15, so a common ratio away from 1/32 adds a term that falls with the band, which the floor offsets tried in the decks (-0.5 and -1.0 fF) showed as a fixed shift, and it cannot remove the bend of item 3.

**Fix.** Every capacitor of the replica stage node is the ring's at exactly 1/32, the floor included. The gating NAND drives two copies of a 4-fin inverter on vrep: start feeds the replica chain, and lead0, loaded by a copy of stage 1's input, reaches the pulse NAND through two more inverters on vrep as r3 does through rt3 and r3_sharp. The first of these has 1 fin and the second a 4-fin pull-down, which set the start path so that the lock point sits at the pulse start. The PFD's reference copy repeats lead0's path gate for gate, with the pulse NAND copy's second input at vrep and its pull-down at 13 fins, so that the copy trails the pulser by 7.8, 9.5 and 6.8 ps at tt, ss_hot and ff_cold against 8.7, 9.7 and 8.1 ps before (deck of pulser and PFD on one reference edge, vrep from a source). That pull-down was later set to 15 fins, once the PFD zero was read against the reference pin through the reference buffer (failure note on the zero's pin skew).

The ring bench (transistors) gives these figures for each revision. Lock points are in ps at 2.0, 2.5 and 2.67 GHz, and the spread is W/(T/2) over bands 0, 1, 5, 12 and 15.

| revision | tt | ss_hot | ff_cold | spread tt, ss_hot, ff_cold |
|----------|----|--------|---------|----------------------------|
| as found | -0.22, +0.38, +1.41 | -1.93, -4.34, -4.48 | +1.23, +1.23, +1.12 | not measured |
| 1: floor at 1/32, NAND input from start through inverters of 1 and 8 fins, 4-fin start inverter | -1.40, -0.35, +0.33 | +3.31, +2.05, -0.10 | -0.38, +0.44, +0.22 | 0.0097, 0.0076, 0.044 |
| 2: pulse start from its own copy lead0 with stage 1's input load, PFD copy gate for gate | -2.28, -2.18, -2.16 | -2.62, -3.25, -6.00 | not run | 0.041, 0.031, not run |
| 3: second start-path inverter's pull-down at 4 fins | +0.89, +0.93, +1.06 | +1.69, +0.81, -1.48 | -0.13, -0.04, -0.35 | 0.0108, 0.0067, 0.040 |

Revision 1 was read on earlier forms of the bench, all with the pulse near the third fall of p0: at tt with the pulser and the rail started from 0 V as found, and at ss_hot and ff_cold with the pulser started settled (see the note on correction runs started before the replica rail had settled). Its tt lock points moved to +1.56, +1.48 and +1.95 ps once the rail's nodes started settled as well, and its tt spread is from that run. Revisions 2 and 3 were read on the bench as it now stands. Beta at 2.5 GHz is 0.290, 0.271 and 0.278 in revision 3. The model bench's block runs (transistors, revision 3) give inj_offset -3.01, -7.31 and -2.93 ps at tt, ss_hot and ff_cold, against -0.55, -9.29 and -0.57 before, and their own lock point with the IP's loads -1.23, -2.23 and -4.25 ps. Those runs still start vvirt and vrep at 0.55 V and feed the pump-zero deck a fixed vrep, which now reaches the PFD copy's start path on vrep as well.

**Still open.** The spread misses 0.01 at ff_cold (0.040, band 0 at 0.817 against 0.857 in band 12) and narrowly at tt (0.0108). At ff_cold the fixed delays of the start path and of stage 1 weigh more against a ring stage made faster by the passives. A start-path trim set for ff_cold would raise the lock points at tt and ss_hot, where 2.0 GHz at ss_hot already sits at +1.69 ps, so the trim was set for the lock rows. A trim that scales with the passives, or a stage 1 input shaped like a ring edge without a band-dependent delay on the pulse start, has not been tried.
