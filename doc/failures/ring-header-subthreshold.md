# Ring header runs subthreshold at the top of the control window

**Seen.** With the vctrl-gated PMOS header alone, the ring's gain Kvco/f varied about twenty times across the control window at tt (ring bench, transistors). Near vctrl = 0.47 V the header ran subthreshold and the ring almost stopped tuning.

**Cause.** The header was the only path from vdd to vvirt, so at high vctrl its gate overdrive vanished.

**Fix.** A parallel, always-on PMOS leg (168 fins, gate on vss) now carries part of the ring current. Kvco/f stays within 0.4 to 1.4 per volt over the window.
