# Output buffer took 1 % off the duty cycle at ss_hot

**Seen.** With equal PMOS and NMOS fins, clk_out read 48.2 % at ss_hot (combiner testbench, transistors).

**Cause.** The PMOS is the weaker device at the slow corner, so every inverter's rising edge lagged.

**Fix.** The chain's P:N ratios are 5:4 and 7:6, which bring the buffer's own duty error close to zero at all three corners.
