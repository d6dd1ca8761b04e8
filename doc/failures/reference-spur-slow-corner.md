# Reference spur misses at ss_hot

**Seen.** The loop bench gives -31.3 dBc at tt and -32.5 dBc at ff_cold, but -27.5 dBc at ss_hot, against the specification's -30 dBc (transistors, loop bench).

**Attempts.** One: the first closed transistor loop as built, with the pulse width from replica stages, the replica on vvirt at 1/32 scale with a 4 pF decoupling capacitor, and the PFD replica path. Figure -27.5 dBc at ss_hot.

**Cause.** Not found yet. The PFD offset at ss_hot (+4.5 ps, offset bench) would give only about -39 dBc through the drift rule, so the larger part must come from the pulse itself: the replica's draw on vvirt and the pull-down acting on p0 each reference cycle, both of which grow when the ring is slow.

**Fix.** None yet; the row stands on the pending list with its figure.
