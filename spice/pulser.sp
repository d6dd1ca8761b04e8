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

* Two copies of one inverter on vrep take the gating NAND's edge. start drives
* the replica chain, and lead0, loaded by a copy of stage 1's input, reaches
* the pulse NAND through two more inverters on vrep, as r3 does through rt3
* and r3_sharp. Both pulse edges so pass gates that follow vvirt, and the
* PFD's reference copy repeats lead0's path gate for gate.
* The pulse width is then three stage delays and the fixed delays that the
* two edges do not share, because stage 1 is driven harder than a ring stage
* and the read-out after r3 is not the start path's pair. The 4-fin inverter
* into 49 fins of gate (the read-out inverter and a dummy of about three
* times its size) and the 4-fin pull-down behind it size the start path so
* that these nearly cancel and the lock point sits at the pulse start. That
* inverter had 1 fin into the read-out alone, whose 15 mV offset moved the
* pulse start by 1.9 ps (tt), and its twin in the PFD's copy has the same
* fan-out. The dummy's size sets the lock point.
Nsp    start   gate    vrep  vrep  pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ 4 fins: flattest W/(T/2) over the bands
Nsn    start   gate    vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ 4 fins: flattest W/(T/2) over the bands
Nap    lead0   gate    vrep  vrep  pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ copy of the start inverter
Nan    lead0   gate    vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ copy of the start inverter
Nlpa   load_p  lead0   vrep   vrep pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nlpb   load    lead0   load_p vrep pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nlnb   load    lead0   load_n vss  nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nlna   load_n  lead0   vss    vss  nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
* With a bare load node, and with 8.5 fF on it, ring bench runs stopped with
* timestep too small near a reference edge.
Cload  load    vss     {2f*cap_scale}        $ numerical, see above
Nxp    lead_b  lead0   vrep  vrep  pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ start-path trim: 4 fins halve the offset
Nxn    lead_b  lead0   vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ start-path trim: 4 fins halve the offset
Nyp    lead    lead_b  vrep  vrep  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ rising edge as the read-out inverter's
Nyn    lead    lead_b  vss   vss   nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ start-path trim: lighter load on the trim inverter
Nzp    lead_z  lead_b  vrep  vrep  pmos_lvt nfin=25 delvtrand={mism*agauss(0,sigvt/sqrt(25),1)}  $ trim load: sets the lock point
Nzn    lead_z  lead_b  vss   vss   nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ trim load: sets the lock point

* ------------------------------------------------------------------------------
* Replica stage 1
* ------------------------------------------------------------------------------
* Every capacitor on the stage node is the ring's at exactly 1/32, the floor
* included, so that the stage delay follows the ring's in every band.
Nrp1a  rp1     start   vrep  vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrp1b  r1      start   rp1   vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn1b  r1      start   rn1   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Nrn1a  rn1     start   vss   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ ring stage at 1/32
Crf1   r1      vss     {435f/32*cap_scale}  $ band 0 floor, ring at 1/32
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
Crf2   r2      vss     {435f/32*cap_scale}  $ band 0 floor, ring at 1/32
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
Crf3   r3      vss     {435f/32*cap_scale}  $ band 0 floor, ring at 1/32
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
Nnp1   pulse   lead    vdd   vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnp2   pulse   r3_sharp vdd  vdd  pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnn1   pulse   lead    nn    vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Nnn2   nn      r3_sharp vss  vss  nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ plain NAND2, copied in the PFD path
Ndp    inj     pulse   vdd   vdd  pmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ injection switch gate, 10 ps edge
Ndn    inj     pulse   vss   vss  nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ injection switch gate, 10 ps edge

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_gate   gate   vss {cwire}
Cw_start  start  vss {cwire}
Cw_lead0  lead0  vss {cwire}
Cw_load   load   vss {cwire}
Cw_load_p load_p vss {cwire}
Cw_load_n load_n vss {cwire}
Cw_lead_b lead_b vss {cwire}
Cw_lead   lead   vss {cwire}
Cw_lead_z lead_z vss {cwire}
Cw_gn     gn     vss {cwire}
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
