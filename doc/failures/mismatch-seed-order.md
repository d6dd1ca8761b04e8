# A deck's own seed was ignored after the corner header

**Seen.** A two-inverter test deck with the header's `.option seed=1` followed by the deck's own `.option seed=N` (mism = 1) gave the same threshold offsets and the same edge times for N = 1, 7 and 8, and ngspice-45 printed "Warning: Multiple 'option seed=val|random' found!". A deck with one `.option seed=N` alone gave a different sample for each N. A mismatch run built that way would have repeated the header's one sample on every seed.

**Cause.** ngspice takes the first `seed=` option of a deck and ignores the later ones. The standalone header writes `.option seed` from REBEC_SEED, and a sign-off header may carry one too.

**Fix.** The spurs deck writes its `.option seed=N` ahead of the header's include, echoes `$rndseed` and prints the threshold offsets (`delvtrand`) of the ring's header, a combiner tap buffer and the output buffer's input device. The bench stops unless the log's rndseed is N, and unless a seed's free-running and injected decks print the same offsets. The duplicate-seed warning is still printed and is harmless.
