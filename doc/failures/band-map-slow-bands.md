# Band map runs too short for the slow bands

**Seen.** The first model bench run with the band map at tt stopped at band 15's run at the window's high end: "2 p0 edges after 1.2e-09 s: the ring does not run".

**Cause.** The preset's tuning runs last 3 ns and read the ring's period from the falls after 1.2 ns, which suits the bands near 2.5 GHz. Band 15 runs at 1.0 GHz at the high end at tt and 0.62 GHz at ss_hot, so 1.8 ns holds fewer than three of its falls.

**Fix.** The band map measures bands 0 and 15 and one band between them at the window's centre alone, with the nominal band's three points giving every band's ends. Each of those runs lasts long enough for four of its periods after the start, guessed from a period linear in the code through band 0 and the nominal band (the guess came within 4 % of the ring bench's periods at every corner). On the ring bench's full maps at tt, ss_hot and ff_cold the cubic in the code lies within 0.5 % of every band at the centre and 2.3 % at the ends, against band steps of 5 % or more.
