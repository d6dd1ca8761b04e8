* ==============================================================================
* div8.sp  divide-by-8 of ring tap p0, retimed on p0
* ==============================================================================

.subckt div8 p0 vvirt div clk_div vdd vss

* ------------------------------------------------------------------------------
* Tap buffer and receiver
* ------------------------------------------------------------------------------
* The 1 Mohm by 10 fF coupling keeps the input sag small at the reference
* rate too, so that a copy of this front end clocked by the reference has
* the same delay within a picosecond.
Nmp_tap    tap     p0     vvirt  vvirt  pmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ shared tap-buffer size
Nmn_tap    tap     p0     vss    vss    nmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ shared tap-buffer size
Ccouple    tap     rxin   {10f*cap_scale}
Rbias      rx      rxin   {1000k*res_scale}
Nmp_rx     rx      rxin   vdd    vdd    pmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ drives two clock drivers
Nmn_rx     rx      rxin   vss    vss    nmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ drives two clock drivers

* ------------------------------------------------------------------------------
* Clock drivers
* ------------------------------------------------------------------------------
* clk drives the output gate alone, so that its timing path can be copied
* with a fixed load. cnt clocks the counter, the latch and the logic's gate.
Nmp_clk    clk     rx     vdd    vdd    pmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ output gate only
Nmn_clk    clk     rx     vss    vss    nmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ output gate only
Nmp_cnt    cnt     rx     vdd    vdd    pmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ counter clock
Nmn_cnt    cnt     rx     vss    vss    nmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ counter clock
Nmp_lcb    lcb     cnt    vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ latch opening delay
Nmn_lcb    lcb     cnt    vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ latch opening delay
Nmp_lcd    lcd     lcb    vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ latch opening delay
Nmn_lcd    lcd     lcb    vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ latch opening delay

* ------------------------------------------------------------------------------
* Ripple counter
* ------------------------------------------------------------------------------
* Three TSPC toggle stages on rising edges. Each stage output is the
* dynamic node q, fed back as its own data input, so any start state counts.
Nmp_s1d    s1a     q1     vdd    vdd    pmos_lvt nfin=3   delvtrand={mism*agauss(0,sigvt/sqrt(3),1)}   $ 3 fins: full ring rate
Nmp_s1c    s1x     cnt    s1a    vdd    pmos_lvt nfin=3   delvtrand={mism*agauss(0,sigvt/sqrt(3),1)}   $ clocked pull-up
Nmn_s1d    s1x     q1     vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ data pull-down
Nmp_s1p    s1y     cnt    vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ precharge
Nmn_s1e    s1y     s1x    s1b    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ evaluate
Nmn_s1f    s1b     cnt    vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ evaluate
Nmp_s1o    q1      s1y    vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-up
Nmn_s1o    q1      cnt    s1c    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-down
Nmn_s1q    s1c     s1y    vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-down

Nmp_s2d    s2a     q2     vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ data pull-up
Nmp_s2c    s2x     q1     s2a    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ clocked pull-up
Nmn_s2d    s2x     q2     vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ data pull-down
Nmp_s2p    s2y     q1     vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ precharge
Nmn_s2e    s2y     s2x    s2b    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ evaluate
Nmn_s2f    s2b     q1     vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ evaluate
Nmp_s2o    q2      s2y    vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-up
Nmn_s2o    q2      q1     s2c    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-down
Nmn_s2q    s2c     s2y    vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-down

Nmp_s3d    s3a     q3     vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ data pull-up
Nmp_s3c    s3x     q2     s3a    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ clocked pull-up
Nmn_s3d    s3x     q3     vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ data pull-down
Nmp_s3p    s3y     q2     vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ precharge
Nmn_s3e    s3y     s3x    s3b    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ evaluate
Nmn_s3f    s3b     q2     vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ evaluate
Nmp_s3o    q3      s3y    vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-up
Nmn_s3o    q3      q2     s3c    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-down
Nmn_s3q    s3c     s3y    vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ output pull-down

* ------------------------------------------------------------------------------
* Terminal count and enable latch
* ------------------------------------------------------------------------------
* The ripple passes through the all-ones state once more while clk is high.
* The latch is closed then, so only the settled count reaches en.
Nmp_tc1    tcb     q1     vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ static decode
Nmp_tc2    tcb     q2     vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ static decode
Nmp_tc3    tcb     q3     vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ static decode
Nmn_tc1    tcb     q1     tca    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ static decode
Nmn_tc2    tca     q2     tcc    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ static decode
Nmn_tc3    tcc     q3     vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ static decode

* Transparent while clk is low. The pull-up opens two gates after cnt falls,
* so that en never rises while clk is still high.
Nmp_la1    lpa     tcb    vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ latch data
Nmp_la2    lpb     lcd    lpa    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ late opening
Nmp_la3    en      cnt    lpb    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ early closing
Nmn_la3    en      rx     lna    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ early closing
Nmn_la1    lna     tcb    vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ latch data

* ------------------------------------------------------------------------------
* Output gate
* ------------------------------------------------------------------------------
* div rises on clk through this gate alone. A copy with en tied to vdd
* passes every clock edge with the same delay.
Nmp_gc     divb    clk    vdd    vdd    pmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ clock input
Nmp_ge     divb    en     vdd    vdd    pmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ enable input
Nmn_gc     divb    clk    gs     vss    nmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ clock on top, gs held low
Nmn_ge     gs      en     vss    vss    nmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ enable input
Nmp_out    div     divb   vdd    vdd    pmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ drives the PFD alone
Nmn_out    div     divb   vss    vss    nmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ drives the PFD alone

* ------------------------------------------------------------------------------
* Logic clock gate
* ------------------------------------------------------------------------------
* A second gate on cnt and en drives clk_div. Its load reaches div only through
* cnt, rx and clk in turn, so the logic does not move the PFD's div edge.
Nmp_kc     clkb    cnt    vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ light load on cnt
Nmp_ke     clkb    en     vdd    vdd    pmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ light load on en
Nmn_kc     clkb    cnt    ks     vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ clock on top, ks held low
Nmn_ke     ks      en     vss    vss    nmos_lvt nfin=2   delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ light load on en
Nmp_kout   clk_div clkb   vdd    vdd    pmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ seven flop clocks and wire
Nmn_kout   clk_div clkb   vss    vss    nmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ seven flop clocks and wire

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_tap     tap     vss    {cwire}
Cw_rxin    rxin    vss    {cwire}
Cw_rx      rx      vss    {cwire}
Cw_clk     clk     vss    {cwire}
Cw_cnt     cnt     vss    {cwire}
Cw_lcb     lcb     vss    {cwire}
Cw_lcd     lcd     vss    {cwire}
Cw_s1a     s1a     vss    {cwire}
Cw_s1x     s1x     vss    {cwire}
Cw_s1y     s1y     vss    {cwire}
Cw_s1b     s1b     vss    {cwire}
Cw_s1c     s1c     vss    {cwire}
Cw_q1      q1      vss    {cwire}
Cw_s2a     s2a     vss    {cwire}
Cw_s2x     s2x     vss    {cwire}
Cw_s2y     s2y     vss    {cwire}
Cw_s2b     s2b     vss    {cwire}
Cw_s2c     s2c     vss    {cwire}
Cw_q2      q2      vss    {cwire}
Cw_s3a     s3a     vss    {cwire}
Cw_s3x     s3x     vss    {cwire}
Cw_s3y     s3y     vss    {cwire}
Cw_s3b     s3b     vss    {cwire}
Cw_s3c     s3c     vss    {cwire}
Cw_q3      q3      vss    {cwire}
Cw_tcb     tcb     vss    {cwire}
Cw_tca     tca     vss    {cwire}
Cw_tcc     tcc     vss    {cwire}
Cw_lpa     lpa     vss    {cwire}
Cw_lpb     lpb     vss    {cwire}
Cw_en      en      vss    {cwire}
Cw_lna     lna     vss    {cwire}
Cw_divb    divb    vss    {cwire}
Cw_gs      gs      vss    {cwire}
Cw_clkb    clkb    vss    {cwire}
Cw_ks      ks      vss    {cwire}

.ends div8
