# Band capacitors' lower plates started at 0 V

**Seen.** At ss_hot the whole transistor loop (sign-off run of the last revision, 0.1 % frequency error intended at the start) held a pre-pulse error near 30 ps, which means a ring 0.22 % slow, while vctrl moved by under 2 mV. The ring's free-running period in the same run grew from 399.5 to 400.9 ps over the first nine reference cycles. A 12 ns tuning run at ss_hot (band 1, vctrl 0.2281 V) showed the same creep: the period rose from 390 to 402.7 ps and was still rising at the end, and the frequency that the 5 ns tuning run reports (2.4915 GHz) was 0.39 % above the ring's settled 2.4818 GHz.

**Cause.** The decks started every node that no `.ic` names at 0 V. Under tap p1, which starts high, the lower plates of the open band capacitors (b10 to b13) were driven below ground at the first fall, clamped through their open switches, and then crept back through the switches' leakage (mean plate voltage -0.19 V at 0.4 ns, 0.14 V at 12 ns, 0.25 V settled). The ring's load, and so its frequency, followed the plates. Every tuning run, preset, correction run and loop deck shared the start, so the tuning curves, the model's fit, the preset vctrl and the loop's stated frequency error all carried the error.

**Fix.** `preset::start` sets every band capacitor's lower plate to its tap's starting voltage. The same tuning run then settles within two periods at 402.9 ps, and its 5 ns frequency (2.48179 GHz) is within 0.002 % of the 12 ns one.
