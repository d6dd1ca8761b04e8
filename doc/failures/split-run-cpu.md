# Split run near the 30-minute run budget

**Seen.** The loop bench's split run took 21.7 CPU minutes at ss_hot and 23.2 at ff_cold in the sign-off of commit "Model figures take the operating point's pump current once", and 30.0 at ff_cold in another sign-off, against 30 minutes a run and 150 in all. Planted faults that rerun rows at every corner are still to come.

**Cause.** After the block runs (5.0 to 5.2 minutes) and the fitted settling run (half a minute), the split run probed the IP's start three times, each probe 4.65 ns long whatever edge it found, and ran three transistor segments of 5, 9 and 7 cycles that each went on half a reference period past their last edge. The stepped segment repeated the twin's first three cycles. Every start also runs from the supply ramp to its first usable divider edge, and at ff_cold that edge comes 4.1 ns in, because the divider's first edge (0.98 ns) falls just before the 1 ns that a start must run.

**Fix.** The split run probes its start once. The scout's and the twin's starts lie a few mV from the probe's, and they are placed from it with the ring's Kvco and the park's time constant; against a second probe from the scout's start this was within 0.10 ps and 0.002 mV at ss_hot and 0.23 ps and 0.001 mV at ff_cold. The twin also takes over the scout's pump dummy node (19 mV above vctrl at ss_hot), which the probe does not have, and its vctrl at the release came 0.36 mV above the placement, so each segment's level is read from its own waveform. Every segment ends 0.15 ns after the pulse of its last edge. The stepped segment runs five cycles with the step at its second edge and takes its state from the twin, which is the same run up to the step. The whole loop's second probe stops 0.6 ns after the first probe's edge. This cuts the split run's simulated time from about 94 to 74 ns at ss_hot and from 98 to 78 ns at ff_cold.

The loop bench at commit "Split run places the scout and the twin from its one probe, shifted for their starts" took 17.2 CPU minutes at ss_hot and 20.4 at ff_cold, on a machine shared with other runs at a load average of 6 to 7 on 8 logical CPUs, and the next commit, whose split run is the same, took 18.6 at ss_hot with identical figures. With one probe more (commit "Settled window and model state leave out the first stepped pulse; split run probes less, ends segments after their last pulse and steps at the second edge") it took 17.6 and 19.8 at a load average of about 5. The same decks took 0.5 to 1.7 times as long from one of these runs to the other, so a figure near 20 minutes at ff_cold can read either side of it. The next cut at ff_cold is the start: a first edge allowed from 0.9 ns would save a reference period in each of its three segments, about 1.5 CPU minutes.

**Third attempt.** The first reference edge was allowed from 0.9 ns, and the whole loop at tt settles 20 reference cycles before its step instead of 22, which the settled figures allow because its pre-pulse error settles by about the 13th cycle. Loop bench runs with `signoff sim` on a machine loaded by other runs (load average 4 to 9 on 8 logical CPUs) gave 23.0 CPU minutes at tt, 17.8 at ss_hot and 20.4 at ff_cold. At tt the figures moved little (lock drift 0.90 ps against 1.03, reference spur -40.7 dBc against -41.0, residual agreement -1.01 ps against -1.13), so the 20 cycles stay. At ss_hot the split run found the same edges and gave the same figures. At ff_cold the earlier edge (0.98 ns) is taken while the ring and the rail still start up, and the split run's lock drift rose to 3.25 ps (limit 2) and its reference spur to -37.6 dBc, for 0.4 CPU minutes saved, so the first edge is allowed from 1.0 ns again. The split run stays near 20 CPU minutes at ff_cold.

The two sign-off runs of the revision with the noise model and the acquisition bench, with identical figures, took 19.5 and 22.0 CPU minutes for the split run at ss_hot and ff_cold and 140.1 in all (commit "Merge the lock from reset, the noise model, the acquisition bench and the planted R1 slip"), and 14.5, 16.9 and 107.5 (commit "Merge the documents of the lock time, jitter and acquisition bench, and the shared free-running ring deck"). The third run, of the same figures (commit "Model bench: the band map command's closing bracket left from its dropped assignment removed"), took 17.3 and 22.8 and 129.1 in all. The second run meets the 20 minutes a split run and the sum near 110 that were aimed at, the other two do not, and the same work reads up to a third more on a loaded machine.

The sign-off run of the revision that added the mismatch bench and the reference watch (commit "Design review: DR-36's offset deck as built"), on the same split run and loop decks, took 10.1 and 11.3 CPU minutes for the split run at ss_hot and ff_cold, 11.9 for the whole loop at tt, and 92.1 in all with the mismatch bench's 13.9. The machine was less loaded than in the runs above, and the project row that held the split run's aim was taken off the pending list with this run.
