# Tracking loop slow at ss and -40 C

**Seen.** At the crossing of ss, 0.665 V and -40 C with passives +20 % (`make crossings`), the model bench read a tracking bandwidth of 1.18 MHz at both window ends against 1.5, and the loop bench's split run a lock drift of 2.48 ps against 2, with p0 6.3 ps late before each pulse.

**Cause.** The pump's high-gain current falls to 390 uA at mid-window and 213 uA at the top there, against 570 to 856 uA at the other crossings, so the loop gain and the pump's pull on the residual fall with it.

**Fix.** Not made yet; it stands in `signoff/pending` as crossing_track_bw and crossing_lock.
