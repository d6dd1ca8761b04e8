# Filter impedance deck singular at some held levels

**Seen.** The loop bench at a 333.33 MHz reference at tt stopped at the filter's impedance run, whose operating point met a singular matrix at node n.xlpf.nbypass_p#t before ngspice turned to gmin stepping. The preset put vctrl at 0.3077 V there.

**Cause.** The deck holds vctrl through 1 Tohm with the bypass devices off, so the first Newton step of the operating point is near singular. Run alone at tt, held levels of 0.25, 0.3077 and 0.35 V met it and 0.20, 0.30, 0.305, 0.3078, 0.31, 0.3148 and 0.32 V did not. The run helpers accept a singular matrix only inside gmin stepping, as they should.

**Fix.** A filter deck that stops on a singular matrix is run once more as pump_filter_gmin.sp, with `.options noopiter`, so that the operating point starts with gmin stepping. That deck ran clean from 0.20 to 0.45 V at tt. At 0.31 V its impedance differs from the first deck's by 0.05 % (open) and 0.12 % (bypassed), and the fitted R1, C1, C2 and bypass resistance agree to 0.001 %. Decks that run clean the first time are unchanged.
