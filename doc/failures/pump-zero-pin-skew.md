# PFD zero read against the wrong pin

**Seen.** The model put the steady pre-pulse error at 0.77 ps at tt (inj_offset -0.55 ps), while the whole transistor loop held 7.55 ps. A decomposition of the tt loop waveform (commit "track_residual at tt is 7.55 ps once the first stepped pulse is left out") gave, a reference cycle in lock, 49.5 ps from the reference source to the pulse start, 5.5 ps on to p0's fall, 21.6 ps on to div, 79.7 ps from the source to the PFD copy's ref_r, and div 3.1 ps ahead of ref_r at the flip-flops, against the -3.7 ps zero of the pump bench.

**Cause.** The zero runs read the pump's zero as div less ref_r. The replica delay that turns it into a skew between the PFD's two pins was taken as ref_r less div for equal source edges, so it took in div's two drive copies as well. A copy of the model bench's replica-delay deck at ss_hot read div's pin 9.85 ps after the reference pin for equal source edges, and ref_r 81.4 ps after the reference pin against the 71.6 ps that the bench used. The PFD copy's edge inverter had been trimmed to that error.

**Fix.** The replica-delay deck reads ref_r against the reference pin for the pin skew, and keeps the delay against div only to centre the skew sweep. With the fix and the bench start of DR-29 the model bench put inj_offset at -6.8 ps at tt, and the model's steady pre-pulse error at 9.5 ps (model bench, tt, commit "Replica rail's own nodes start at their operating point for the settled vvirt").

With the exact 1/32 pulser and the zero deck driving the reference pin through the reference buffer, the PFD zero sat -1.41, -5.91 and -1.60 ps from the lock point at tt, ss_hot and ff_cold (model bench, commit "Block runs read the start rail as the ring bench does"). The replica delay from the reference pin fell by 3.1, 4.1 and 2.7 ps when the pulse NAND copy's pull-down went from 13 to 15 fins (the model bench's replica-delay deck at each corner), and the model bench then gave +1.75, -1.82 and +1.26 ps (commit "Merge the replica rail's offset trim"), inside the row inj_offset at every corner.
