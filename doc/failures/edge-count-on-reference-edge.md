# Output edge count with an edge on the reference edge

**Seen.** The loop bench's split run at a 333.33 MHz reference at ss_hot gave edges_max = 25 against a limit of 24, with edges_min = 24, a lock drift of 0.73 ps and output edges 125.1 ps apart throughout, with the one shorter interval at each pulse.

**Cause.** The edges were counted between reference edges. In that run an output rising edge locked within 0.1 to 4 ps after each reference edge, drifting towards it as the twin settled, and in one cycle the first edge fell 0.08 ps after the cycle's start while the next cycle's first edge fell 0.08 ps before its start. That cycle held 25 edges, of which 24 were its own.

**Fix.** The count moves every bound earlier by less than one output period, to the middle between output edges, found from the circular mean of the edges' phase in their cycles. A missing or extra edge is still counted in its own cycle. On that run's twin the count reads 24 in each of the eight cycles. In the unit tests a clean 24-edge clock reads 24 wherever its edges lie against the reference, and an edge drifting across the reference edge by 0.1 ps a cycle, which the old count read as 25 or 23, reads 24.
