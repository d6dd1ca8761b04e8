* ==============================================================================
* vmon.sp  control voltage window comparators
* ==============================================================================

.subckt vmon vctrl vlow vhigh vdd vss

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------
* Trip points are 0.214 and 0.671 of vdd. The hysteresis resistors feed the
* comparator state back into each tap, so the ratio holds over res_scale.
* The tap capacitors slow that feedback to a few ns, because the solver fails
* on the bare regenerative edge.
Rtop      vdd      ref_high {69k*res_scale}
Rmid      ref_high ref_low  {96k*res_scale}
Rbot      ref_low  vss      {45k*res_scale}
Rhys_low  hys_low  ref_low  {4.7meg*res_scale}
Rhys_high hys_high ref_high {4.7meg*res_scale}
Cref_high ref_high vss      {100f*cap_scale}
Cref_low  ref_low  vss      {100f*cap_scale}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Rbias     vdd   nbias {250k*res_scale}
Nmbias    nbias nbias vss vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}    $ 2 uA reference diode
Nmpbias   pbias nbias vss vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}    $ copy of reference
Nmpdiode  pbias pbias vdd vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}    $ PMOS bias diode

* ------------------------------------------------------------------------------
* Low comparator
* ------------------------------------------------------------------------------
* PMOS input pair, because the tap sits below an NMOS threshold.
Nmltail   ltail   pbias    vdd   vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ 2 uA tail
Nmlin     lmirror vctrl    ltail vdd pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ 8 fins: offset
Nmlref    lout    ref_low  ltail vdd pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ 8 fins: offset
Nmlload   lmirror lmirror  vss   vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ mirror diode
Nmlloadr  lout    lmirror  vss   vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ matches diode
Nmlgain   lgain   lout     vss   vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ matches load
Nmlsrc    lgain   pbias    vdd   vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ tail copy: no offset

* ------------------------------------------------------------------------------
* High comparator
* ------------------------------------------------------------------------------
* NMOS input pair, because the tap sits too close to vdd for a PMOS pair.
Nmhtail   htail   nbias    vss   vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ 2 uA tail
Nmhin     hmirror vctrl    htail vss nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ 8 fins: offset
Nmhref    hout    ref_high htail vss nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ 8 fins: offset
Nmhload   hmirror hmirror  vdd   vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ mirror diode
Nmhloadr  hout    hmirror  vdd   vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ matches diode
Nmhgain   hgain   hout     vdd   vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ matches load
Nmhsrc    hgain   nbias    vss   vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ tail copy: no offset

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
Nmla_p    lgainb   lgain    vdd vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nmla_n    lgainb   lgain    vss vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nmlo_p    vlow     lgainb   vdd vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ drives logic input
Nmlo_n    vlow     lgainb   vss vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ drives logic input
Nmlh_p    hys_low  lgainb   vdd vdd pmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ drives 4.7 Mohm only
Nmlh_n    hys_low  lgainb   vss vss nmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ drives 4.7 Mohm only

Nmha_p    hgainb   hgain    vdd vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nmha_n    hgainb   hgain    vss vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nmhb_p    hhigh    hgainb   vdd vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nmhb_n    hhigh    hgainb   vss vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nmho_p    vhigh    hhigh    vdd vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ drives logic input
Nmho_n    vhigh    hhigh    vss vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ drives logic input
Nmhh_p    hys_high hgainb   vdd vdd pmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ drives 4.7 Mohm only
Nmhh_n    hys_high hgainb   vss vss nmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ drives 4.7 Mohm only

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_ref_high ref_high vss {cwire}
Cw_ref_low  ref_low  vss {cwire}
Cw_hys_low  hys_low  vss {cwire}
Cw_hys_high hys_high vss {cwire}
Cw_nbias    nbias    vss {cwire}
Cw_pbias    pbias    vss {cwire}
Cw_ltail    ltail    vss {cwire}
Cw_lmirror  lmirror  vss {cwire}
Cw_lout     lout     vss {cwire}
Cw_lgain    lgain    vss {cwire}
Cw_lgainb   lgainb   vss {cwire}
Cw_htail    htail    vss {cwire}
Cw_hmirror  hmirror  vss {cwire}
Cw_hout     hout     vss {cwire}
Cw_hgain    hgain    vss {cwire}
Cw_hgainb   hgainb   vss {cwire}
Cw_hhigh    hhigh    vss {cwire}

.ends vmon
