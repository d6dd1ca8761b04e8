* ==============================================================================
* lpf.sp  loop filter with switched series resistor bypass
* ==============================================================================

.subckt lpf vctrl gain inj_en hold vdd vss

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
R1    vctrl zero  {4.7k*res_scale}
C1    zero  vss   {50p*cap_scale}
C2    vctrl vss   {2p*cap_scale}

* ------------------------------------------------------------------------------
* Bypass control
* ------------------------------------------------------------------------------
* bypassb = NOT((gain AND inj_en) OR hold), an AOI21
Nctl_pa    ctl_p   gain    vdd     vdd  pmos_lvt  nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ AOI stack
Nctl_pb    ctl_p   inj_en  vdd     vdd  pmos_lvt  nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ AOI stack
Nctl_pc    bypassb hold    ctl_p   vdd  pmos_lvt  nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ AOI stack
Nctl_na    bypassb gain    ctl_n   vss  nmos_lvt  nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ AOI stack
Nctl_nb    ctl_n   inj_en  vss     vss  nmos_lvt  nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ AOI stack
Nctl_nc    bypassb hold    vss     vss  nmos_lvt  nfin=2  delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ logic
Nbypass_ip bypass  bypassb vdd     vdd  pmos_lvt  nfin=2  delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ logic
Nbypass_in bypass  bypassb vss     vss  nmos_lvt  nfin=2  delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ logic

* ------------------------------------------------------------------------------
* R1 bypass
* ------------------------------------------------------------------------------
* Low-threshold devices keep the gate closed under 200 ohm at 0.50 V and
* 0.665 V, where the NMOS has little overdrive left.
Nbypass_n  vctrl bypass  zero vss  nmos_slvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: under 200 ohm, ss_hot
Nbypass_p  vctrl bypassb zero vdd  pmos_slvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: under 200 ohm, ss_hot

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_zero    zero    vss {cwire}
Cw_ctl_p   ctl_p   vss {cwire}
Cw_ctl_n   ctl_n   vss {cwire}
Cw_bypassb bypassb vss {cwire}
Cw_bypass  bypass  vss {cwire}

.ends lpf
