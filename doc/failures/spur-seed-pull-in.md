# Mismatch seeds read before their ring had pulled in

**Seen.** The spurs deck first held vctrl at the nominal lock point (band 5, 0.2592 V at tt) for every seed and read the spur over the second of two reference periods after the settled start. Over eight periods, seed 2's spur at a third of the output went from -49.6 dBc in the second period to -43.0 dBc in the eighth, seed 1's from -38.6 to -37.5 and seed 3's from -41.7 to -40.4 dBc. The mean phase of the taps still moved by 7.0, 2.8 and -3.6 ps a reference period in the second period and by 1.3, 0.5 and -0.5 ps in the eighth.

**Cause.** Mismatch moves the free-running ring by -0.29 to +0.12 % over these seeds (-0.105, -0.286 and +0.121 %). With vctrl held, injection alone pulls the ring in, by about a quarter of the error each reference period, and the held rate error leaves a sawtooth of several ps a reference period whose harmonics reach the spur bins. In the IP the tracking loop moves vctrl until the ring runs free at its nominal rate, so neither the slow pull-in nor the sawtooth belongs to the figure.

**Fix.** Each seed first runs free for two ring periods from the settled start with the reference held low. Its vctrl is then moved by the rate error over the nominal ring's gain (-1.77 GHz/V, from two nominal free runs 10 mV apart), which stands in for the loop, and the injected run starts from the same settled state. Seeds 1 to 3 took trims of -1.5, -4.0 and +1.7 mV. Seed 2 then read -45.16 dBc in the second period and -45.14 dBc in the eighth, with 0.70 and 0.08 ps of phase move a period. Over seeds 1 to 20 the rate errors ran from -0.29 to +0.27 %, the trims from -4.0 to +3.9 mV, and the spur moved by at most 1.4 dB between the two periods (0.10 dB or less on the five worst seeds). The free run adds about 4 CPU seconds a seed.

**CPU.** The twenty-period settled start and the two-period read cost about 25 CPU seconds a seed and 200 once. The bench now settles twelve periods and reads the first period after the start, at about 13 CPU seconds a seed and 130 once (quiet machine). Seeds 20, 18 and 2 then read -34.36, -35.01 and -45.05 dBc against -34.48, -35.02 and -45.16 with the longer start and read. A six-period start read 0.6 to 0.8 dB higher (-33.79 and -44.28 dBc on seeds 20 and 2), so twelve periods stay.
