* ==============================================================================
* wire_0.30f.inc  doubled wire load, for the margin rerun
* ==============================================================================
.param cwire = 0.30f
