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
Nep    edge    gate    vdd   vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ drives the NAND and a stage input load
Nen    edge    gate    vss   vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ drives the NAND and a stage input load

* The replica chain starts from its own inverter on vrep. Driven from the
* vdd-level edge, stage 1 pulled down with a full-vdd gate and its delay did
* not follow vvirt, so the pulse shrank against T_ring/2 as vvirt fell.
Nsp    start   gate    vrep  vrep  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ same as the edge inverter
Nsn    start   gate    vss   vss   nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ same as the edge inverter

* Stage 1 input load, kept on edge so that edge still matches its PFD copy
Nlpa   load_p  edge    vrep   vrep pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nlpb   load    edge    load_p vrep pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nlnb   load    edge    load_n vss  nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nlna   load_n  edge    vss    vss  nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
* With a bare load node, and with 8.5 fF on it, ring bench runs stopped with
* timestep too small near a reference edge.
Cload  load    vss     {2f*cap_scale}        $ numerical, see above

* ------------------------------------------------------------------------------
* Replica stage 1
* ------------------------------------------------------------------------------
* The bank bits are the ring's at exactly 1/32. The floor is cut below the
* ring's 13.59 fF to pay for the start inverter and the read-out pair.
Nrp1a  rp1     start   vrep  vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrp1b  r1      start   rp1   vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn1b  r1      start   rn1   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn1a  rn1     start   vss   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Crf1   r1      vss     {8.3f*cap_scale}      $ band 0 floor, cut for the fixed gates
Crb10  r1      rb10    {3.8125f*cap_scale}  $ band bit 0, ring at 1/32
Nrs10  rb10    band0   vss   vss   nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ ring bank switch at 1/32
Crb11  r1      rb11    {7.625f*cap_scale}  $ band bit 1, ring at 1/32
Nrs11  rb11    band1   vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ ring bank switch at 1/32
Crb12  r1      rb12    {15.25f*cap_scale}  $ band bit 2, ring at 1/32
Nrs12  rb12    band2   vss   vss   nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ ring bank switch at 1/32
Crb13  r1      rb13    {30.5f*cap_scale}  $ band bit 3, ring at 1/32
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
Crf2   r2      vss     {8.3f*cap_scale}      $ band 0 floor, cut for the fixed gates
Crb20  r2      rb20    {3.8125f*cap_scale}  $ band bit 0, ring at 1/32
Nrs20  rb20    band0   vss   vss   nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ ring bank switch at 1/32
Crb21  r2      rb21    {7.625f*cap_scale}  $ band bit 1, ring at 1/32
Nrs21  rb21    band1   vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ ring bank switch at 1/32
Crb22  r2      rb22    {15.25f*cap_scale}  $ band bit 2, ring at 1/32
Nrs22  rb22    band2   vss   vss   nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ ring bank switch at 1/32
Crb23  r2      rb23    {30.5f*cap_scale}  $ band bit 3, ring at 1/32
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
Crf3   r3      vss     {8.3f*cap_scale}      $ band 0 floor, cut for the fixed gates
Crb30  r3      rb30    {3.8125f*cap_scale}  $ band bit 0, ring at 1/32
Nrs30  rb30    band0   vss   vss   nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ ring bank switch at 1/32
Crb31  r3      rb31    {7.625f*cap_scale}  $ band bit 1, ring at 1/32
Nrs31  rb31    band1   vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ ring bank switch at 1/32
Crb32  r3      rb32    {15.25f*cap_scale}  $ band bit 2, ring at 1/32
Nrs32  rb32    band2   vss   vss   nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ ring bank switch at 1/32
Crb33  r3      rb33    {30.5f*cap_scale}  $ band bit 3, ring at 1/32
Nrs33  rb33    band3   vss   vss   nmos_lvt nfin=16 delvtrand={mism*agauss(0,sigvt/sqrt(16),1)}  $ ring bank switch at 1/32
Nrd3   r3      vss     vss   vss  nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ injection switch dummy at 1/32
Nrtp3  rt3     r3      vrep  vrep  pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ two tap buffers at 1/32
Nrtn3  rt3     r3      vss   vss  nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ two tap buffers at 1/32

* Read-out on vrep. The NAND read r3's slow vrep-level fall at its own
* vdd-based threshold, which moved with vrep, so the tap buffer and a second
* inverter square the edge on vrep first.
Nqp    r3_sharp rt3    vrep  vrep  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ 4 fins stopped bench runs on timestep
Nqn    r3_sharp rt3    vss   vss   nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ 4 fins stopped bench runs on timestep

* Stands in for the next ring stage, so that r3 is loaded like r1 and r2.
Nrp4a  rp4     r3      vrep  vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrp4b  r4      r3      rp4   vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn4b  r4      r3      rn4   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn4a  rn4     r3      vss   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32

* ------------------------------------------------------------------------------
* Pulse NAND and switch driver
* ------------------------------------------------------------------------------
Nnp1   pulse   edge    vdd   vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnp2   pulse   r3_sharp vdd  vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnn1   pulse   edge    nn    vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnn2   nn      r3_sharp vss  vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Ndp    inj     pulse   vdd   vdd  pmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ injection switch gate, 10 ps edge
Ndn    inj     pulse   vss   vss  nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ injection switch gate, 10 ps edge

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_gate   gate   vss {cwire}
Cw_gn     gn     vss {cwire}
Cw_edge   edge   vss {cwire}
Cw_start  start  vss {cwire}
Cw_load   load   vss {cwire}
Cw_load_p load_p vss {cwire}
Cw_load_n load_n vss {cwire}
Cw_r1     r1     vss {cwire}
Cw_r2     r2     vss {cwire}
Cw_r3     r3     vss {cwire}
Cw_r3_sharp r3_sharp vss {cwire}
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
