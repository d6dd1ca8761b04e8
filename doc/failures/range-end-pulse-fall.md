# Range-end correction runs started off the rail

**Seen.** The model bench's first correction runs at 2.67 GHz at tt started with vrep 0.997 mV off vvirt at the reference edge, at the edge of the 1 mV bound of bench_start_model.

**Cause.** The pulses fell on p0's sixth fall, as at 2.5 GHz. A ring at 2.67 GHz reaches its sixth fall about 0.2 ns sooner, while the replica rail is still settling from the ring's start.

**Fix.** A ring faster than 2.5 GHz takes its pulses on the first fall that comes no earlier than the sixth fall at 2.5 GHz, which is the seventh at 2.67 GHz (`blocks::pulsed_fall`). vrep then read 0.432 mV off vvirt, and the lock point moved by 0.02 ps.
