* ==============================================================================
* vmon.sp  behavioural vctrl window monitor for loop benches
* ==============================================================================

.subckt vmon_bm vctrl vlow vhigh vdd vss params: low=0.15 high=0.47

Blow  vlow  vss V = v(vdd,vss)*0.5*(1 + tanh((low - v(vctrl,vss))/2m))
Bhigh vhigh vss V = v(vdd,vss)*0.5*(1 + tanh((v(vctrl,vss) - high)/2m))

.ends vmon_bm
