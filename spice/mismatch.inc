* ==============================================================================
* mismatch.inc  local threshold mismatch, off unless a bench sets mism = 1
* ==============================================================================
* Each device carries delvtrand = {mism*agauss(0, sigvt/sqrt(nfin), 1)}; the
* sample is chosen by .option seed.
.param mism  = 0
.param sigvt = 15m
