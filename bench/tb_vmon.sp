* tb_vmon.sp  window monitor trip points
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 res_scale=1.0 cap_scale=1.0
.include ../spice/wire_0.15f.inc
.include ../spice/mismatch.inc
.include ../spice/vmon.sp

* ==============================================================================
* tb_vmon.sp  window monitor trip point sweep
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and input
* ------------------------------------------------------------------------------
Vdd    vdd   0 {vdd}
Vss    vss   0 0
Vsweep drive 0 pwl(0 0      10n 0.09  1.21u 0.21  1.22u 0.40  2.42u 0.55  2.43u 0.7
+                   2.44u 0.55 3.64u 0.40  3.65u 0.21  4.85u 0.09  4.86u 0)
Rsrc   drive vctrl 100

* ------------------------------------------------------------------------------
* Device under test and logic load
* ------------------------------------------------------------------------------
Xvmon  vctrl vlow vhigh vdd vss vmon

Nlow_p  low_load  vlow  vdd vdd pmos_lvt nfin=2
Nlow_n  low_load  vlow  vss vss nmos_lvt nfin=2
Nhigh_p high_load vhigh vdd vdd pmos_lvt nfin=2
Nhigh_n high_load vhigh vss vss nmos_lvt nfin=2

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
.control
* A slow ramp through each trip region stands in for the DC sweep, because the
* hysteresis folds the transfer curve and the DC solver cannot follow the jump.
* Gear integration and a 2 ps step are used, because longer trapezoidal steps
* stall on the regenerative output edge.
option method=gear
tran 2p 4.9u 0 2p
let half = 0.5*v(vdd)[0]
meas tran vlow_release_v    find v(vctrl) when v(vlow)=$&half  fall=1
meas tran vhigh_trip_v      find v(vctrl) when v(vhigh)=$&half rise=1
meas tran vhigh_release_v   find v(vctrl) when v(vhigh)=$&half fall=1
meas tran vlow_trip_v       find v(vctrl) when v(vlow)=$&half  rise=1
meas tran supply_current    avg i(Vdd) from=1.0u to=1.1u
let supply_ua           = -1e6*supply_current
let vlow_hysteresis_mv  = 1000*(vlow_release_v - vlow_trip_v)
let vhigh_hysteresis_mv = 1000*(vhigh_trip_v - vhigh_release_v)
print supply_ua vlow_hysteresis_mv vhigh_hysteresis_mv
.endc

.end
