# Hold parked vctrl through R1

**Seen.** The design review (DR-19) computed a park time constant of 0.6 us at tt and 0.85 to 0.9 us at ss_hot, because the park divider (Thevenin resistance 5.75 kOhm) reached C1 through its own switches and R1, and the R1 bypass closed on gain alone.

**Cause.** The bypass did not include hold, and the park divider was sized for a small static current rather than for the park time.

**Fix.** The filter bypasses R1 when (gain AND inj_en) OR hold, and the park divider has a Thevenin resistance of 600 ohm (1.35 kOhm over 1.08 kOhm) with 64-fin park switches. In hold it draws about 270 uA at tt. The pump bench (`pump::park`, from vctrl = 0 V, transistors) reads a time constant of 47 ns at tt, 72 ns at ss_hot and 29 ns at ff_cold (within 5 mV after 190, 286 and 119 ns), with the park level at 0.309, 0.291 and 0.327 V.
