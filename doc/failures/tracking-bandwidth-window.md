# Tracking bandwidth and injection-off margin over the control window

**Seen.** The model bench (model fitted to block runs on transistors, 64-fin injection switch, commit "Model bench at 2.5 GHz alone, logic load move from two preset runs") gives these tracking bandwidths under injection at the two ends of the control window on the 2.5 GHz band, against the 1.5 to 6 MHz held for the specification's 3 MHz, and the margin with injection off:

| corner | bandwidth, window low end | bandwidth, window high end | Kvco low end, high end (GHz/V) | margin, injection off |
|--------|---------------------------|----------------------------|--------------------------------|-----------------------|
| tt     | 1.18 MHz | 3.44 MHz | -0.83, -2.43 | 62.1 deg |
| ss_hot | 1.23 MHz | 2.84 MHz | -0.95, -2.21 | 64.8 deg |
| ff_cold | 1.18 MHz | 5.98 MHz | -0.50, -2.59 | 47.2 deg |

At the operating point itself (2.5 GHz) the bandwidth is 2.6 MHz at tt, 1.7 MHz at ss_hot and 5.6 MHz at ff_cold (continuous-time check of the same model). With the 60-fin injection switch, whose lower beta raises the loop gain under injection, the last sign-off run reads 1.27 to 3.69 MHz at tt, 1.32 to 3.03 MHz at ss_hot and 1.27 to 6.36 MHz at ff_cold, and 47.2 degrees at ff_cold with injection off.

**Cause.** The header's gain falls three to five times towards the low end of the window, where the always-on leg carries most of the ring current, so one pump current cannot hold a 4 to 1 bandwidth span over the whole window. Over the corners the unit current (vdd - Vgs)/R moves the wrong way (0.89 times at ss_hot and 1.31 times at ff_cold of tt, pump bench), which widens the span at ff_cold and gives the injection-off loop too much gain there.

**Attempts.** One: the pump with its gain branch gated by inj_en and its follower tails scaled (this revision), figures above. The first loop's settling time constants (24, 89 and 18 ns) had already placed it near 6.6, 1.8 and 8.8 MHz at the operating point.

**Fix.** None yet. A pump current that follows the ring's gain (a replica of the header's transconductance) or a narrower window for the sequencer's lock test would close it; both change the plan and wait for review. The rows `track_bw_low` and `pm_off` stand on the pending list with these figures.
