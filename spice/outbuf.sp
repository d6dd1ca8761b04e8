* ==============================================================================
* outbuf.sp  self-biased output clock buffer on vdd
* ==============================================================================

.subckt outbuf in clk_out vdd vss

* ------------------------------------------------------------------------------
* Coupled input stage
* ------------------------------------------------------------------------------
* The feedback resistor holds the input at the inverter's own threshold, so
* the crossing follows the mean of the coupled swing whatever vvirt is.
Ccouple    in      bin    {5f*cap_scale}
Rbias      bout    bin    {300k*res_scale}
Nmp_in     bout    bin    vdd    vdd    pmos_lvt nfin=5   delvtrand={mism*agauss(0,sigvt/sqrt(5),1)}   $ 5:4 balances rise and fall
Nmn_in     bout    bin    vss    vss    nmos_lvt nfin=4   delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ 4 fins: light coupled load

* ------------------------------------------------------------------------------
* Driver chain
* ------------------------------------------------------------------------------
Nmp_mid    bmid    bout   vdd    vdd    pmos_lvt nfin=14  delvtrand={mism*agauss(0,sigvt/sqrt(14),1)}  $ fan-out 3, 7:6 balance
Nmn_mid    bmid    bout   vss    vss    nmos_lvt nfin=12  delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ fan-out 3
Nmp_out    clk_out bmid   vdd    vdd    pmos_lvt nfin=42  delvtrand={mism*agauss(0,sigvt/sqrt(42),1)}  $ fan-out 3, 7:6 balance
Nmn_out    clk_out bmid   vss    vss    nmos_lvt nfin=36  delvtrand={mism*agauss(0,sigvt/sqrt(36),1)}  $ fan-out 3 into 10 fF

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_bin     bin     vss    {cwire}
Cw_bout    bout    vss    {cwire}
Cw_bmid    bmid    vss    {cwire}

.ends outbuf
