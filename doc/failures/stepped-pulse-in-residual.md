# Settled figures read the first stepped pulse

**Seen.** The whole loop at tt (CI run of commit "Model figures take the operating point's pump current once") printed a pre-pulse error of 5.0 ps over the last eight cycles before the 20 ps step, inside the 6.6 ps of the row track_residual. Its pre-pulse errors were 7.4 to 7.7 ps a cycle from cycle 13 on, and -12.7 ps at the step edge. Read again from the same waveform with the window stopped before the step edge, the residual is 7.55 ps and misses the row. The model's pre-step state took the same pulse, x0 = 2.5 ps where the loop held 7.5 ps.

**Cause.** The settled window and the state for the model took every pulse up to a quarter period after the step edge, and that edge's own pulse already carries the step. Averaged over eight cycles it pulled the residual by 2.5 ps, and over four cycles the state by 5 ps. The split run's twin has no step, so its rows were right, but its stepped segment's state took the stepped pulse too.

**Fix.** `loopbench figures` and `state` read only the pulses that start before the step edge, because a pulse follows its own reference edge by the pulser's delay. The settled window takes the eight pulses of the edges ahead of the step and the model's state the last four of them. The split run's twin has no step, so its window takes the pulses of its own edges after the first, the edge that ends the window included, as before, and its residual still reads the drift of the window's cycles and not the hand-over's. The stepped segment takes its state from the twin, which is the same run up to the step, at the step edge's own pulse; the bench stops if the two runs part before the step. A test puts a 20 ps step of either sign on a record with a known 3 ps error, where the old window read 0.5 and 5.5 ps. Read with the fix, the tt waveform of the whole loop (loop bench at tt, commit "track_residual at tt is 7.55 ps once the first stepped pulse is left out", transistors) gives a residual of 7.55 ps against 5.03 ps printed, x0 = 7.51 ps against 2.41 ps, and a model comparison of 1.64 % against 1.84 %. track_residual at tt stands as a miss.
