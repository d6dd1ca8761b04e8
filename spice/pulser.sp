* ==============================================================================
* pulser.sp  injection pulse from the reference edge
* ==============================================================================
.subckt pulser ref_inj inj_en band0 band1 band2 band3 vrep inj vdd vss

* ------------------------------------------------------------------------------
* Edge gating
* ------------------------------------------------------------------------------
Ngp1   gate    ref_inj vdd   vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2
Ngp2   gate    inj_en  vdd   vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2
Ngn1   gate    ref_inj gn    vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2
Ngn2   gn      inj_en  vss   vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2
Nep    edge    gate    vdd   vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ drives the 1/32 replica input
Nen    edge    gate    vss   vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ drives the 1/32 replica input

* ------------------------------------------------------------------------------
* Replica stage 1
* ------------------------------------------------------------------------------
* The bank capacitors are 1.2 times the scaled ring values. The vdd-level
* edge and the NAND threshold on the vrep-level r3 shorten the chain, and
* the extra band capacitance puts the lock point within 2 ps of inj rising
* at 2.0, 2.5 and 2.67 GHz.
Nrp1a  rp1     edge    vrep  vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrp1b  r1      edge    rp1   vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn1b  r1      edge    rn1   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn1a  rn1     edge    vss   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Crf1   r1      vss     {13.5938f*cap_scale}  $ band 0 floor at 1/32
Crb10  r1      rb10    {4.575f*cap_scale}  $ band bit 0, 1.2 x ring at 1/32
Nrs10  rb10    band0   vss   vss   nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ ring bank switch at 1/32
Crb11  r1      rb11    {9.15f*cap_scale}  $ band bit 1, 1.2 x ring at 1/32
Nrs11  rb11    band1   vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ ring bank switch at 1/32
Crb12  r1      rb12    {18.3f*cap_scale}  $ band bit 2, 1.2 x ring at 1/32
Nrs12  rb12    band2   vss   vss   nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ ring bank switch at 1/32
Crb13  r1      rb13    {36.6f*cap_scale}  $ band bit 3, 1.2 x ring at 1/32
Nrs13  rb13    band3   vss   vss   nmos_lvt nfin=16 delvtrand={mism*agauss(0,sigvt/sqrt(16),1)}  $ ring bank switch at 1/32
Nrd1   r1      vss     vss   vss  nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ injection switch dummy at 1/32
Nrtp1  rt1     r1      vrep  vrep  pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ two tap buffers at 1/32
Nrtn1  rt1     r1      vss   vss  nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ two tap buffers at 1/32

* ------------------------------------------------------------------------------
* Replica stage 2
* ------------------------------------------------------------------------------
Nrp2a  rp2     r1      vrep  vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrp2b  r2      r1      rp2   vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn2b  r2      r1      rn2   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn2a  rn2     r1      vss   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Crf2   r2      vss     {13.5938f*cap_scale}  $ band 0 floor at 1/32
Crb20  r2      rb20    {4.575f*cap_scale}  $ band bit 0, 1.2 x ring at 1/32
Nrs20  rb20    band0   vss   vss   nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ ring bank switch at 1/32
Crb21  r2      rb21    {9.15f*cap_scale}  $ band bit 1, 1.2 x ring at 1/32
Nrs21  rb21    band1   vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ ring bank switch at 1/32
Crb22  r2      rb22    {18.3f*cap_scale}  $ band bit 2, 1.2 x ring at 1/32
Nrs22  rb22    band2   vss   vss   nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ ring bank switch at 1/32
Crb23  r2      rb23    {36.6f*cap_scale}  $ band bit 3, 1.2 x ring at 1/32
Nrs23  rb23    band3   vss   vss   nmos_lvt nfin=16 delvtrand={mism*agauss(0,sigvt/sqrt(16),1)}  $ ring bank switch at 1/32
Nrd2   r2      vss     vss   vss  nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ injection switch dummy at 1/32
Nrtp2  rt2     r2      vrep  vrep  pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ two tap buffers at 1/32
Nrtn2  rt2     r2      vss   vss  nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ two tap buffers at 1/32

* ------------------------------------------------------------------------------
* Replica stage 3
* ------------------------------------------------------------------------------
Nrp3a  rp3     r2      vrep  vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrp3b  r3      r2      rp3   vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn3b  r3      r2      rn3   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn3a  rn3     r2      vss   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Crf3   r3      vss     {13.5938f*cap_scale}  $ band 0 floor at 1/32
Crb30  r3      rb30    {4.575f*cap_scale}  $ band bit 0, 1.2 x ring at 1/32
Nrs30  rb30    band0   vss   vss   nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ ring bank switch at 1/32
Crb31  r3      rb31    {9.15f*cap_scale}  $ band bit 1, 1.2 x ring at 1/32
Nrs31  rb31    band1   vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ ring bank switch at 1/32
Crb32  r3      rb32    {18.3f*cap_scale}  $ band bit 2, 1.2 x ring at 1/32
Nrs32  rb32    band2   vss   vss   nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ ring bank switch at 1/32
Crb33  r3      rb33    {36.6f*cap_scale}  $ band bit 3, 1.2 x ring at 1/32
Nrs33  rb33    band3   vss   vss   nmos_lvt nfin=16 delvtrand={mism*agauss(0,sigvt/sqrt(16),1)}  $ ring bank switch at 1/32
Nrd3   r3      vss     vss   vss  nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ injection switch dummy at 1/32
Nrtp3  rt3     r3      vrep  vrep  pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ two tap buffers at 1/32
Nrtn3  rt3     r3      vss   vss  nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ two tap buffers at 1/32

* Stands in for the next ring stage, so that r3 is loaded like r1 and r2.
Nrp4a  rp4     r3      vrep  vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrp4b  r4      r3      rp4   vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn4b  r4      r3      rn4   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn4a  rn4     r3      vss   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32

* ------------------------------------------------------------------------------
* Pulse NAND and switch driver
* ------------------------------------------------------------------------------
Nnp1   pulse   edge    vdd   vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnp2   pulse   r3      vdd   vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnn1   pulse   edge    nn    vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnn2   nn      r3      vss   vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Ndp    inj     pulse   vdd   vdd  pmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ injection switch gate, 10 ps edge
Ndn    inj     pulse   vss   vss  nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ injection switch gate, 10 ps edge

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_gate   gate   vss {cwire}
Cw_gn     gn     vss {cwire}
Cw_edge   edge   vss {cwire}
Cw_r1     r1     vss {cwire}
Cw_r2     r2     vss {cwire}
Cw_r3     r3     vss {cwire}
Cw_r4     r4     vss {cwire}
Cw_pulse  pulse  vss {cwire}
Cw_nn     nn     vss {cwire}
Cw_rp1    rp1    vss {cwire}
Cw_rn1    rn1    vss {cwire}
Cw_rp2    rp2    vss {cwire}
Cw_rn2    rn2    vss {cwire}
Cw_rp3    rp3    vss {cwire}
Cw_rn3    rn3    vss {cwire}
Cw_rp4    rp4    vss {cwire}
Cw_rn4    rn4    vss {cwire}
Cw_rt1    rt1    vss {cwire}
Cw_rb10   rb10   vss {cwire}
Cw_rb11   rb11   vss {cwire}
Cw_rb12   rb12   vss {cwire}
Cw_rb13   rb13   vss {cwire}
Cw_rt2    rt2    vss {cwire}
Cw_rb20   rb20   vss {cwire}
Cw_rb21   rb21   vss {cwire}
Cw_rb22   rb22   vss {cwire}
Cw_rb23   rb23   vss {cwire}
Cw_rt3    rt3    vss {cwire}
Cw_rb30   rb30   vss {cwire}
Cw_rb31   rb31   vss {cwire}
Cw_rb32   rb32   vss {cwire}
Cw_rb33   rb33   vss {cwire}

.ends pulser
