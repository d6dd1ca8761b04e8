# Injection pulse short of half a ring period

**Seen.** The replica-made pulse came out about 27 ps shorter than T_ring/2, which put the injection lock point 7 to 12 ps ahead of the pulse start at 2.0, 2.5 and 2.67 GHz (ring bench, tt, transistors).

**Cause.** The scaled replica stages see less load than the ring's stages, whose taps also drive the tap buffers and the injection switch.

**Fix.** The replica's bank capacitors are 1.2 times the scaled ring values. The lock point now lies within 2 ps of the pulse start at all three frequencies at tt.
