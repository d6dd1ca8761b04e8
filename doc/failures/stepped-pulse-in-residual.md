# Settled figures read the first stepped pulse

**Seen.** The whole loop at tt (CI run of commit "Model figures take the operating point's pump current once") printed a pre-pulse error of 5.0 ps over the last eight cycles before the 20 ps step, inside the 6.6 ps of the row track_residual. Its pre-pulse errors were 7.4 to 7.7 ps a cycle from cycle 13 on, and -12.7 ps at the step edge. Read again from the same waveform with the window stopped before the step edge, the residual is 7.55 ps and misses the row. The model's pre-step state took the same pulse, x0 = 2.5 ps where the loop held 7.5 ps.

**Cause.** The settled window and the state for the model took every pulse up to a quarter period after the step edge, and that edge's own pulse already carries the step. Averaged over eight cycles it pulled the residual by 2.5 ps, and over four cycles the state by 5 ps. The split run's twin has no step, so its rows were right, but its stepped segment's state took the stepped pulse too.

**Fix.** On the sequencer branch, `loopbench figures` and `state` stop at the step edge and read only the pulses before it. A test puts a 20 ps step of either sign on a record with a known 3 ps error. With the fix the tt model comparison of that waveform reads 1.64 % (1.84 % before), and track_residual at tt stands as a miss.
