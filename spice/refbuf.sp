* ==============================================================================
* refbuf.sp  reference squarer with matched PFD and pulser branches
* ==============================================================================
.subckt refbuf ref_in ref_pfd ref_inj vdd vss

* ------------------------------------------------------------------------------
* Squarer
* ------------------------------------------------------------------------------
Nsp1  sq1     ref_in  vdd  vdd  pmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ light input, threshold near vdd/2
Nsn1  sq1     ref_in  vss  vss  nmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ light input, threshold near vdd/2
Nsp2  sq2     sq1     vdd  vdd  pmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives both branches
Nsn2  sq2     sq1     vss  vss  nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives both branches

* ------------------------------------------------------------------------------
* PFD branch
* ------------------------------------------------------------------------------
Npp1  pfd1    sq2     vdd  vdd  pmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ twin of the pulser branch
Npn1  pfd1    sq2     vss  vss  nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ twin of the pulser branch
Npp2  ref_pfd pfd1    vdd  vdd  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ 16-fin gate load, 15 ps edge
Npn2  ref_pfd pfd1    vss  vss  nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ 16-fin gate load, 15 ps edge

* ------------------------------------------------------------------------------
* Pulser branch
* ------------------------------------------------------------------------------
Nip1  inj1    sq2     vdd  vdd  pmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ twin of the PFD branch
Nin1  inj1    sq2     vss  vss  nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ twin of the PFD branch
Nip2  ref_inj inj1    vdd  vdd  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ 16-fin gate load, 15 ps edge
Nin2  ref_inj inj1    vss  vss  nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ 16-fin gate load, 15 ps edge

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_sq1  sq1  vss {cwire}
Cw_sq2  sq2  vss {cwire}
Cw_pfd1 pfd1 vss {cwire}
Cw_inj1 inj1 vss {cwire}

.ends refbuf
