* ==============================================================================
* lpf.sp  loop filter with switched series resistor bypass
* ==============================================================================

.subckt lpf vctrl gain vdd vss

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
R1    vctrl zero  {4.7k*res_scale}
C1    zero  vss   {50p*cap_scale}
C2    vctrl vss   {2p*cap_scale}

* ------------------------------------------------------------------------------
* R1 bypass
* ------------------------------------------------------------------------------
* Low-threshold devices keep the gate closed under 200 ohm at 0.50 V and
* 0.665 V, where the NMOS has little overdrive left.
Nbypass_n  vctrl gain  zero vss  nmos_slvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: under 200 ohm, ss_hot
Nbypass_p  vctrl gainb zero vdd  pmos_slvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: under 200 ohm, ss_hot
Ngainb_p   gainb gain  vdd  vdd  pmos_lvt  nfin=2  delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ static control
Ngainb_n   gainb gain  vss  vss  nmos_lvt  nfin=2  delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ static control

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_zero    zero  vss {cwire}
Cw_gainb   gainb vss {cwire}

.ends lpf
