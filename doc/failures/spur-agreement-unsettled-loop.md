# Spur agreement read on an unsettled loop

**Seen.** With every local net at 0.30 fF, spur_agreement read +4.79 dB at tt against 3 dB: the model's estimate was -36.3 dBc and the loop run's spur -41.1 dBc.

**Cause.** The larger offset puts the model's steady pre-pulse error at -5.7 ps, but the whole loop's 20 settling cycles end with p0 2.5 ps before the lock point while the pump still carries charge. The loop's spur is read in that state and the model's at its steady state, so the drift terms differ. The moved residual agrees with the model's steady error within 0.53 ps.

**Fix.** Not made yet; it stands in `signoff/pending` as wire_agreement. The next step is an estimate at the loop run's own pre-pulse error beside the steady one.
