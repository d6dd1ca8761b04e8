# Ring bench printed Kvco a factor 1e9 off

**Seen.** A unit test of the ring measurement, with a synthetic tuning ramp of known slope, failed on the Kvco figure.

**Cause.** A wrong unit conversion on the way from Hz/V to the printed GHz/V.

**Fix.** The conversion was corrected in the measurement script. The test stays, so the error cannot return unseen.
