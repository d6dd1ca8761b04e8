* ==============================================================================
* ring.sp  three-stage current-starved ring with band bank
* ==============================================================================
.subckt ring vctrl band0 band1 band2 band3 inj p0 p1 p2 vvirt vdd vss

* ------------------------------------------------------------------------------
* Starved supply
* ------------------------------------------------------------------------------
Nhead  vvirt vctrl vdd   vdd  pmos_slvt nfin=264 delvtrand={mism*agauss(0,sigvt/sqrt(264),1)}  $ 264 fins: vvirt 0.55 V mid-window
* Always-on leg carries part of the ring current, so that the header never runs
* subthreshold at the high end of the window and Kvco stays within a few times.
Nbase  vvirt vss    vdd   vdd  pmos_lvt  nfin=168 delvtrand={mism*agauss(0,sigvt/sqrt(168),1)}  $ 168 fins: Kvco 0.7/V of f mid-window
Cvv    vvirt vss {4000f*cap_scale}  $ holds vvirt through each edge

* ------------------------------------------------------------------------------
* Stage 0: p2 to p0
* ------------------------------------------------------------------------------
Nmp0a  mp0   p2    vvirt vvirt pmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair for flicker; band 0 fast enough at ss_hot
Nmp0b  p0    p2    mp0   vvirt pmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair for flicker; band 0 fast enough at ss_hot
Nmn0b  p0    p2    mn0   vss   nmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair, equal to PMOS: tap duty 49.4 to 50.2 %
Nmn0a  mn0   p2    vss   vss   nmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair, equal to PMOS: tap duty 49.4 to 50.2 %
Cfix0  p0    vss    {435f*cap_scale}  $ band 0 floor: ff_cold band 15 below 1.9 GHz
Cb00   p0    b00   {122f*cap_scale}  $ band bit 0
Nsw00  b00   band0  vss   vss   nmos_lvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: switch RC under 3 ps
Cb01   p0    b01   {244f*cap_scale}  $ band bit 1
Nsw01  b01   band1  vss   vss   nmos_lvt nfin=128 delvtrand={mism*agauss(0,sigvt/sqrt(128),1)}  $ 128 fins: switch RC under 3 ps
Cb02   p0    b02   {488f*cap_scale}  $ band bit 2
Nsw02  b02   band2  vss   vss   nmos_lvt nfin=256 delvtrand={mism*agauss(0,sigvt/sqrt(256),1)}  $ 256 fins: switch RC under 3 ps
Cb03   p0    b03   {976f*cap_scale}  $ band bit 3
Nsw03  b03   band3  vss   vss   nmos_lvt nfin=512 delvtrand={mism*agauss(0,sigvt/sqrt(512),1)}  $ 512 fins: switch RC under 3 ps
Ninj0  p0    inj     vss   vss   nmos_lvt nfin=60 delvtrand={mism*agauss(0,sigvt/sqrt(60),1)}  $ beta 0.27 to 0.29 at 2.5 GHz, under 0.3 at ff_cold

* ------------------------------------------------------------------------------
* Stage 1: p0 to p1
* ------------------------------------------------------------------------------
Nmp1a  mp1   p0    vvirt vvirt pmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair for flicker; band 0 fast enough at ss_hot
Nmp1b  p1    p0    mp1   vvirt pmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair for flicker; band 0 fast enough at ss_hot
Nmn1b  p1    p0    mn1   vss   nmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair, equal to PMOS: tap duty 49.4 to 50.2 %
Nmn1a  mn1   p0    vss   vss   nmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair, equal to PMOS: tap duty 49.4 to 50.2 %
Cfix1  p1    vss    {435f*cap_scale}  $ band 0 floor: ff_cold band 15 below 1.9 GHz
Cb10   p1    b10   {122f*cap_scale}  $ band bit 0
Nsw10  b10   band0  vss   vss   nmos_lvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: switch RC under 3 ps
Cb11   p1    b11   {244f*cap_scale}  $ band bit 1
Nsw11  b11   band1  vss   vss   nmos_lvt nfin=128 delvtrand={mism*agauss(0,sigvt/sqrt(128),1)}  $ 128 fins: switch RC under 3 ps
Cb12   p1    b12   {488f*cap_scale}  $ band bit 2
Nsw12  b12   band2  vss   vss   nmos_lvt nfin=256 delvtrand={mism*agauss(0,sigvt/sqrt(256),1)}  $ 256 fins: switch RC under 3 ps
Cb13   p1    b13   {976f*cap_scale}  $ band bit 3
Nsw13  b13   band3  vss   vss   nmos_lvt nfin=512 delvtrand={mism*agauss(0,sigvt/sqrt(512),1)}  $ 512 fins: switch RC under 3 ps
Ninj1  p1    vss     vss   vss   nmos_lvt nfin=60 delvtrand={mism*agauss(0,sigvt/sqrt(60),1)}  $ dummy of the injection switch

* ------------------------------------------------------------------------------
* Stage 2: p1 to p2
* ------------------------------------------------------------------------------
Nmp2a  mp2   p1    vvirt vvirt pmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair for flicker; band 0 fast enough at ss_hot
Nmp2b  p2    p1    mp2   vvirt pmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair for flicker; band 0 fast enough at ss_hot
Nmn2b  p2    p1    mn2   vss   nmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair, equal to PMOS: tap duty 49.4 to 50.2 %
Nmn2a  mn2   p1    vss   vss   nmos_lvt nfin=768 delvtrand={mism*agauss(0,sigvt/sqrt(768),1)}  $ stacked pair, equal to PMOS: tap duty 49.4 to 50.2 %
Cfix2  p2    vss    {435f*cap_scale}  $ band 0 floor: ff_cold band 15 below 1.9 GHz
Cb20   p2    b20   {122f*cap_scale}  $ band bit 0
Nsw20  b20   band0  vss   vss   nmos_lvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: switch RC under 3 ps
Cb21   p2    b21   {244f*cap_scale}  $ band bit 1
Nsw21  b21   band1  vss   vss   nmos_lvt nfin=128 delvtrand={mism*agauss(0,sigvt/sqrt(128),1)}  $ 128 fins: switch RC under 3 ps
Cb22   p2    b22   {488f*cap_scale}  $ band bit 2
Nsw22  b22   band2  vss   vss   nmos_lvt nfin=256 delvtrand={mism*agauss(0,sigvt/sqrt(256),1)}  $ 256 fins: switch RC under 3 ps
Cb23   p2    b23   {976f*cap_scale}  $ band bit 3
Nsw23  b23   band3  vss   vss   nmos_lvt nfin=512 delvtrand={mism*agauss(0,sigvt/sqrt(512),1)}  $ 512 fins: switch RC under 3 ps
Ninj2  p2    vss     vss   vss   nmos_lvt nfin=60 delvtrand={mism*agauss(0,sigvt/sqrt(60),1)}  $ dummy of the injection switch

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_mp0   mp0   vss {cwire}
Cw_mn0   mn0   vss {cwire}
Cw_b00   b00   vss {cwire}
Cw_b01   b01   vss {cwire}
Cw_b02   b02   vss {cwire}
Cw_b03   b03   vss {cwire}
Cw_mp1   mp1   vss {cwire}
Cw_mn1   mn1   vss {cwire}
Cw_b10   b10   vss {cwire}
Cw_b11   b11   vss {cwire}
Cw_b12   b12   vss {cwire}
Cw_b13   b13   vss {cwire}
Cw_mp2   mp2   vss {cwire}
Cw_mn2   mn2   vss {cwire}
Cw_b20   b20   vss {cwire}
Cw_b21   b21   vss {cwire}
Cw_b22   b22   vss {cwire}
Cw_b23   b23   vss {cwire}

.ends ring
