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
Vsweep drive 0 pwl(0 0 7u 0.7 14u 0)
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
* A slow ramp stands in for the DC sweep, because the hysteresis folds the DC
* transfer curve and the DC solver cannot follow the jump.
tran 2n 14u 0 2n
let half = 0.5*v(vdd)
meas tran vlow_trip_v       find v(vctrl) when v(vlow)=half[0]  fall=1
meas tran vhigh_trip_v      find v(vctrl) when v(vhigh)=half[0] rise=1
meas tran vhigh_trip_down_v find v(vctrl) when v(vhigh)=half[0] fall=1
meas tran vlow_trip_down_v  find v(vctrl) when v(vlow)=half[0]  rise=1
meas tran supply_ua         avg -i(Vdd) from=2.8u to=3.4u
let supply_ua_print     = 1e6*supply_ua
let vlow_hysteresis_mv  = 1000*(vlow_trip_down_v - vlow_trip_v)
let vhigh_hysteresis_mv = 1000*(vhigh_trip_v - vhigh_trip_down_v)
print supply_ua_print vlow_hysteresis_mv vhigh_hysteresis_mv
.endc

.end
