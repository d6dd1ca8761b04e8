* ==============================================================================
* refbuf.sp  reference squarer with PFD, pulser and logic branches
* ==============================================================================
.subckt refbuf ref_in ref_pfd ref_inj clk_ref vdd vss

* ------------------------------------------------------------------------------
* Squarer
* ------------------------------------------------------------------------------
Nsp1  sq1     ref_in  vdd  vdd  pmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ light input, threshold near vdd/2
Nsn1  sq1     ref_in  vss  vss  nmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ light input, threshold near vdd/2
Nsp2  sq2     sq1     vdd  vdd  pmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives three branches
Nsn2  sq2     sq1     vss  vss  nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives three branches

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
* Logic branch
* ------------------------------------------------------------------------------
* clk_ref's load reaches sq2 only through the Miller capacitance of two
* inverters, so it does not move ref_pfd or ref_inj.
Nlp1  log1    sq2     vdd  vdd  pmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ light load on sq2
Nln1  log1    sq2     vss  vss  nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ light load on sq2
Nlp2  clk_ref log1    vdd  vdd  pmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ clock-buffer input and wire
Nln2  clk_ref log1    vss  vss  nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ clock-buffer input and wire

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_sq1  sq1  vss {cwire}
Cw_sq2  sq2  vss {cwire}
Cw_pfd1 pfd1 vss {cwire}
Cw_inj1 inj1 vss {cwire}
Cw_log1 log1 vss {cwire}

.ends refbuf
