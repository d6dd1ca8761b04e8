* ==============================================================================
* reprail.sp  replica rail, push-pull unity-gain follower of vvirt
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
* offset rose to 12 mV, so the pair is rvt and the mirror slvt. The tail
* runs at six times the reference, because the output's gate must swing
* within a nanosecond for vrep to follow a step. One fin more on the mirror's
* lower output device takes 0.5 mV of systematic offset out at every corner.
* The ring's ripple still reaches the pair. A low-pass on its input removed
* the +0.7 mV that the pass device rectifies at ff_cold, but its node took a
* kick at the block decks' start and left vrep 2 to 7 mV off at the first
* reference edge.
Ntail_a tail   nbias  tail_s  vss nmos_lvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ 6 x reference: gate slew
Ntail_b tail_s nbias  vss     vss nmos_lvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ 6 x reference: gate slew
Nin_a   in_s   vvirt  tail    vss nmos_rvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ rvt: in_s low enough to keep the pair saturated
Nin_b   gate   vvirt  in_s    vss nmos_rvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 32 fins a device: offset
Nfb_a   fb_s   vrep   tail    vss nmos_rvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ matches input stack
Nfb_b   diode  vrep   fb_s    vss nmos_rvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ matches input stack
Nld_a   ld_s   diode  vdd     vdd pmos_slvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ slvt diode, stacked for gain; scaled with the tail
Nld_b   diode  diode  ld_s    vdd pmos_slvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ slvt diode, stacked for gain; scaled with the tail
Nlo_a   lo_s   diode  vdd     vdd pmos_slvt nfin=49 delvtrand={mism*agauss(0,sigvt/sqrt(49),1)}  $ one fin over the diode: offset trim
Nlo_b   gate   diode  lo_s    vdd pmos_slvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ matches diode

* ------------------------------------------------------------------------------
* Push-pull output
* ------------------------------------------------------------------------------
* The pass device sources and the pull-down sinks, both from the amplifier's
* output. A follower shifts that output down by a gate-source drop, so that
* the rvt pull-down idles at a few uA and conducts hard only while vrep sits
* above vvirt. Its idle current is largest at ss_hot (about 25 uA), which is
* why the bleed is cut to one reference current.
Npass   vrep   gate   vdd     vdd pmos_lvt nfin=96 delvtrand={mism*agauss(0,sigvt/sqrt(96),1)}  $ 96 fins: gate near the diode with the pull-down idling
Nsf     vdd    gate   ng      vss nmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ 6 fins lift the gate at ss_hot: offset +0.5 mV there, +0.1 mV at tt
Nsb_a   sb_s   nbias  vss     vss nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ follower bias equal to reference
Nsb_b   ng     nbias  sb_s    vss nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ follower bias equal to reference
Npd     vrep   ng     vss     vss nmos_rvt nfin=192 delvtrand={mism*agauss(0,sigvt/sqrt(192),1)} $ 192 fins rvt: 240 uA peak after a 30 mV fall, ss_hot
Nbl_a   bl_s   nbias  vss     vss nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ bleed equal to reference: pass device stays on
Nbl_b   vrep   nbias  bl_s    vss nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ bleed equal to reference: pass device stays on
Cdec    vrep   vss    {6p*cap_scale}  $ holds vrep through a replica edge; 10 pF slowed the step response to 2 ns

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
Cw_sb_s    sb_s    vss {cwire}
Cw_ng      ng      vss {cwire}

.ends reprail
