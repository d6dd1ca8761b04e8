* ==============================================================================
* reprail.sp  replica rail, unity-gain follower of vvirt
* ==============================================================================
.subckt reprail vvirt vrep vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Rbias   vdd    nbias  {30k*res_scale}
Nbias_a nbias  nbias  nbias_s vss nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ reference stack, about 13 uA
Nbias_b nbias_s nbias vss     vss nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ reference stack, about 13 uA

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* vvirt drives only the gates of the input stack, so the follower takes no
* charge from the ring's supply. The mirror diode sits on the vrep side, which
* makes the output on the vvirt side fall when vrep sags. With vvirt near
* 0.6 V and lvt devices the top input device fell out of saturation and the
* offset rose to 12 mV, so the pair is rvt and the mirror slvt.
Ntail_a tail   nbias  tail_s  vss nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ tail equal to reference
Ntail_b tail_s nbias  vss     vss nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ tail equal to reference
Nin_a   in_s   vvirt  tail    vss nmos_rvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ rvt: in_s low enough to keep the pair saturated
Nin_b   gate   vvirt  in_s    vss nmos_rvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 32 fins a device: offset
Nfb_a   fb_s   vrep   tail    vss nmos_rvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ matches input stack
Nfb_b   diode  vrep   fb_s    vss nmos_rvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ matches input stack
Nld_a   ld_s   diode  vdd     vdd pmos_slvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ slvt diode, stacked for gain
Nld_b   diode  diode  ld_s    vdd pmos_slvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ slvt diode, stacked for gain
Nlo_a   lo_s   diode  vdd     vdd pmos_slvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ matches diode
Nlo_b   gate   diode  lo_s    vdd pmos_slvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ matches diode

* ------------------------------------------------------------------------------
* Pass device and bleed
* ------------------------------------------------------------------------------
* The bleed keeps the pass device conducting between edges, so that vrep can
* also follow vvirt down.
Npass   vrep   gate   vdd     vdd pmos_lvt nfin=80 delvtrand={mism*agauss(0,sigvt/sqrt(80),1)}  $ 80 fins: dc offset -0.2 to 1.2 mV
Nbl_a   bl_s   nbias  vss     vss nmos_lvt nfin=16 delvtrand={mism*agauss(0,sigvt/sqrt(16),1)}  $ bleed 2 x reference: vrep falls 2.5 mV/ns
Nbl_b   vrep   nbias  bl_s    vss nmos_lvt nfin=16 delvtrand={mism*agauss(0,sigvt/sqrt(16),1)}  $ bleed 2 x reference: vrep falls 2.5 mV/ns
Cdec    vrep   vss    {10p*cap_scale}  $ holds vrep through a replica edge

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_nbias   nbias   vss {cwire}
Cw_nbias_s nbias_s vss {cwire}
Cw_tail    tail    vss {cwire}
Cw_tail_s  tail_s  vss {cwire}
Cw_in_s    in_s    vss {cwire}
Cw_fb_s    fb_s    vss {cwire}
Cw_gate    gate    vss {cwire}
Cw_diode   diode   vss {cwire}
Cw_ld_s    ld_s    vss {cwire}
Cw_lo_s    lo_s    vss {cwire}
Cw_bl_s    bl_s    vss {cwire}

.ends reprail
