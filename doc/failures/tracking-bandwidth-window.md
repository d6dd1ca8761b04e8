# Tracking bandwidth and injection-off margin over the control window

**Seen.** The model bench (model fitted to block runs on transistors, 64-fin injection switch, commit "Model bench at 2.5 GHz alone, logic load move from two preset runs") gives these tracking bandwidths under injection at the two ends of the control window on the 2.5 GHz band, against the 1.5 to 6 MHz held for the specification's 3 MHz, and the margin with injection off:

| corner | bandwidth, window low end | bandwidth, window high end | Kvco low end, high end (GHz/V) | margin, injection off |
|--------|---------------------------|----------------------------|--------------------------------|-----------------------|
| tt     | 1.18 MHz | 3.44 MHz | -0.83, -2.43 | 62.1 deg |
| ss_hot | 1.23 MHz | 2.84 MHz | -0.95, -2.21 | 64.8 deg |
| ff_cold | 1.18 MHz | 5.98 MHz | -0.50, -2.59 | 47.2 deg |

At the operating point itself (2.5 GHz) the bandwidth is 2.6 MHz at tt, 1.7 MHz at ss_hot and 5.6 MHz at ff_cold (continuous-time check of the same model). With the 60-fin injection switch, whose lower beta raises the loop gain under injection, the last sign-off run reads 1.27 to 3.69 MHz at tt, 1.32 to 3.03 MHz at ss_hot and 1.27 to 6.36 MHz at ff_cold, and 47.2 degrees at ff_cold with injection off.

**Cause.** The header's gain falls three to five times towards the low end of the window, where the always-on leg carries most of the ring current, so one pump current cannot hold a 4 to 1 bandwidth span over the whole window. Over the corners the unit current (vdd - Vgs)/R moves the wrong way (0.89 times at ss_hot and 1.31 times at ff_cold of tt, pump bench), which widens the span at ff_cold. The injection-off margin is lost at the window's low end, not its high end. At ff_cold the loop with injection off crosses over at 1.25 MHz there, close to the filter zero (1/(2 pi R1 C1) = 1.06 MHz at the corner's scales), and reads 47.2 degrees, while the high end reads 67.5 degrees at 5.0 MHz (the model on the last sign-off run's parameter file, margin at each end).

**Attempts.** One: the pump with its gain branch gated by inj_en and its follower tails scaled, figures above. The first loop's settling time constants (24, 89 and 18 ns) had already placed it near 6.6, 1.8 and 8.8 MHz at the operating point.

Two: a pump current that follows the ring's gain. A replica of the header's gate drive (two stacked 3-fin pmos_slvt, gate on vctrl, drain on the pump's reference diode) adds to a fixed share through Rref, raised to 39 kOhm. The replica's drain sits on the diode rather than near vvirt, because the pump has no vvirt port. The load on vctrl is two 3-fin gates. The pump bench reads these unit currents (transistors, mean of UP and DN):

| corner | vctrl 0.166 V | vctrl 0.31 V | vctrl 0.461 V | attempt one, all levels |
|--------|---------------|--------------|---------------|-------------------------|
| tt     | 45.4 uA | 27.0 uA | 14.4 uA | 20.1 to 20.3 uA |
| ss_hot | 32.4 uA | 21.4 uA | 13.5 uA | 17.9 to 18.1 uA |
| ff_cold | 68.9 uA | 40.5 uA | 19.2 uA | 26.3 to 26.6 uA |

The model now takes the pump current at each window end where it computes that end's bandwidth and margin (`rebec.model figures --pump`, straight interpolation between the pump bench's levels). On the model bench runs of this attempt (one run a corner, transistors, ring unchanged) it gives:

| corner | bandwidth, low end | bandwidth, high end | margin, injection off | margin, injection on |
|--------|--------------------|---------------------|-----------------------|----------------------|
| tt     | 2.63 MHz | 2.75 MHz | 67.6 deg | 87.1 deg |
| ss_hot | 2.37 MHz | 2.45 MHz | 66.5 deg | 86.4 deg |
| ff_cold | 3.14 MHz | 4.70 MHz | 62.4 deg | 82.6 deg |

The bench itself still hands the model the current at the window middle alone, because the parameter file carries no levels. Its own rows read 1.68 to 4.88 MHz and 65.2 degrees at tt, 1.58 to 3.62 MHz and 62.9 degrees at ss_hot, and 1.93 to 9.34 MHz and 54.7 degrees at ff_cold, which misses track_bw_high and pm_off at ff_cold.

The same runs moved the pump's other figures as follows. The worst mismatch fell from -9.4, -18.9 and -10.2 % to 6.8, -12.5 and 7.3 % with the gain branch off (7.3, -8.1 and 7.8 % to 6.5, -7.0 and 7.0 % with it on). The PFD zero against the lock point (inj_offset) moved from -1.94, -6.36 and -1.06 ps to -1.23, -5.82 and -0.18 ps at tt, ss_hot and ff_cold. The park time constant (47, 72 and 29 ns), the move of the PFD zero under the logic load and the reset overlap did not change. With vctrl at 0 V the replica runs fully on, and the park run at ss_hot stopped on a singular matrix at the first gmin step. A nodeset on the pump's bias nodes in that deck removed it at all three corners.

**Fix.** Attempt two is merged. The model bench hands the pump bench's table to the model (`rebec.model figures --pump`), and the loop bench does the same for its model step and the fitted settling run. After the band plates' start was also corrected, the model bench (`signoff sim` at each corner, transistors and model) reads:

| corner | bandwidth, low end | bandwidth, high end | margin, injection off | margin, injection on |
|--------|--------------------|---------------------|-----------------------|----------------------|
| tt     | 2.59 MHz | 2.72 MHz | 67.6 deg | 87.3 deg |
| ss_hot | 2.70 MHz | 2.76 MHz | 66.4 deg | 84.6 deg |
| ff_cold | 3.02 MHz | 4.53 MHz | 62.4 deg | 83.4 deg |

Every row of the tracking loop is met at every corner. The gain branch now draws up to 1.56 mA at the window's low end at ff_cold (0.92 mA at the operating point), which the power row at tt holds.
