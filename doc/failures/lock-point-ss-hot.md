# Ring's lock point at ss_hot on a settled ring

**Seen.** Once the band capacitors' plates started at their taps' voltage (see the note on the band plates), the ring bench at ss_hot read the lock point against the pulse start at -1.93, -4.34 and -4.48 ps at 2.0, 2.5 and 2.67 GHz, against the ±2 ps rows. The previous revision's ring bench, whose ring crept through every run, had read -0.32, -1.67 and -1.38 ps. At tt (-0.22, +0.38, +1.41 ps) and ff_cold (+1.23, +1.23, +1.12 ps) the rows still hold. The model bench's lock point with the IP's loads at ss_hot moved the same way, from -5.45 to -9.02 ps, and the PFD zero now sits 9.29 ps from it (row inj_offset).

**Cause.** Not analysed yet. The move is at ss_hot alone, where the pulser's replica stages should hold the pulse width to the ring's half period, so the pulse width that they set at ss_hot is the first thing to measure.

**Fix.** None in this revision. The rows `lock_point` and `lock_point_high` stand on the pending list with these figures, beside `inj_offset` and `track_residual` at ss_hot, which may have the same origin.
