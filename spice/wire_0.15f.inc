* ==============================================================================
* wire_0.15f.inc  estimated wire load of a local net
* ==============================================================================
.param cwire = 0.15f
