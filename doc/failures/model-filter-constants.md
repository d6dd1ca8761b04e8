# Loop filter typed into the model

**Seen.** The model's parameter file carried R1, C1, C2 and the bypass resistance as constants typed from `spice/lpf.sp` (the bypass at 150 ohm), so a wrong value in the filter's netlist would never have moved a row of the model. When the filter was fitted from its own impedance, the closed bypass read 85 ohm at tt, 115 at ss_hot and 63 at ff_cold (model bench runs at commit "Acquisition bench for the injection-off margin and the park, the filter fitted from its impedance in every bench, and the planted R1 slip").

**Cause.** The constants were set when the bypass was first sized ("under 200 ohm at ss_hot") and were never read back from the circuit.

**Fix.** Every bench that writes the model's parameters runs an ac sweep of the filter at its corner, with the bypass open and closed, and fits R1, C1, C2 and the bypass to the admittance (misfit under 0.2 %). The injection-on margin at ff_cold moved from 82.3 to 77.2 degrees with the lower bypass resistance, and the loop bench's step response against the model from 2.6, 3.2 and 5.0 % to 2.0, 4.0 and 8.1 % of the step at tt, ss_hot and ff_cold (sign-off run of commit "Merge the lock from reset, the noise model, the acquisition bench and the planted R1 slip"). The fitted value is the bypass's small-signal resistance at the operating point, while the switch's resistance moves with vctrl; whether that explains the larger difference at ff_cold has not been checked. The planted fault `filter_r1_decade_low` (R1 entered as 470 ohm) now drops the injection-off margin to 8.4 to 14.5 degrees in the acquisition bench (same sign-off run).
