# Pump bench singular with a mis-sized unit branch

**Seen.** The first candidate for the planted circuit fault sized the pump's unit branches at four units of the bias mirror instead of one, which the model puts at a 43-degree injection-off margin at tt. The acquisition bench's pump-current run then stopped on "singular matrix: check nodes dnb and vdd#branch" at tt, so the bench failed before the margin was computed, and the sign-off would have counted a crash, which is no catch.

**Cause.** The pump-current deck steps its controls with `alter` between operating points, and with the larger unit branch one of the intermediate operating points needed gmin stepping; the run script treats a singular matrix in the log as a failed run. The clean pump's decks never meet it.

**Fix.** The planted fault is a filter slip instead (R1 entered as 470 ohm), which the filter's fitted impedance carries into the model. The pump-current deck's sensitivity to a mis-sized branch stays as it is, because a failed run is reported and not hidden; a nodeset for the operating points of the current steps has not been tried.
