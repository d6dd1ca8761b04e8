# Charge pump mismatch

**Seen.** The first pump cut had UP 7 % below DN at tt (pump testbench, transistors). With the fix in, gain 0 at ss_hot still reads -10.5 %, and at the ends of the 0.12 to 0.50 V window the gain-1 currents move by up to 13.8 % at ss_hot.

**Cause.** Unequal drain voltages in the bias copy set the first error. The hot gain-0 error is leakage of the disabled 23-unit branch through the shared steering switches. At 0.12 V and 125 C the sources have only about 0.1 V left, below the 0.14 V a weak-inversion source needs.

**Fix.** The PMOS bias copy is 30 of 32 fins, which leaves -1.1 % at tt. The hot gain-0 leakage and the window-end spread are not fixed; a separate switch pair for the gain branch and a replica-feedback bias are the candidates.
