* ==============================================================================
* cp.sp  current-steering charge pump with hold preset
* ==============================================================================

.subckt cp up upb dn dnb hold gain inj_en vctrl vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The unit current is (vdd - Vgs)/Rref plus a replica of the ring's header
* gate drive, which falls as vctrl rises while the ring's gain rises, so that
* Icp Kvco holds over the control window. The replica's drain sits on the
* diode, in saturation, because the port list carries no vvirt. Every source
* is a stack of two devices, for output resistance.
Rref           vdd       nref      {39k*res_scale}  $ fixed share, about 11 uA: holds the window high end
Nrep_a         rep_s     vctrl     vdd       vdd pmos_slvt nfin=3 delvtrand={mism*agauss(0,sigvt/sqrt(3),1)}  $ header flavour: unit 45 uA at the window low end, 14 uA at the high end (tt)
Nrep_b         nref      vctrl     rep_s     vdd pmos_slvt nfin=3 delvtrand={mism*agauss(0,sigvt/sqrt(3),1)}  $ stacked: long channel, steeper fall
Nref_a         nref      nref      nref_s    vss nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ unit stack: weak inversion
Nref_b         nref_s    nref      vss       vss nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ unit stack: weak inversion
Ncopy_a        pref      nref      ncopy_s   vss nmos_lvt nfin=30 delvtrand={mism*agauss(0,sigvt/sqrt(30),1)}  $ unit less 6 %: DN trim
Ncopy_b        ncopy_s   nref      vss       vss nmos_lvt nfin=30 delvtrand={mism*agauss(0,sigvt/sqrt(30),1)}  $ unit less 6 %: DN trim
Npref_a        pref      pref      pref_s    vdd pmos_lvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ PMOS unit stack
Npref_b        pref_s    pref      vdd       vdd pmos_lvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ PMOS unit stack

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
Nholdb_p       holdb     hold      vdd       vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nholdb_n       holdb     hold      vss       vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Narm_p1        armb      gain      vdd       vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Narm_p2        armb      inj_en    vdd       vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Narm_n1        armb      gain      arm_s     vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NAND stack
Narm_n2        arm_s     inj_en    vss       vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NAND stack
Nboost_p1      boost_s   hold      vdd       vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nboost_p2      boost     armb      boost_s   vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nboost_n1      boost     hold      vss       vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nboost_n2      boost     armb      vss       vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nboostb_p      boostb    boost     vdd       vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nboostb_n      boostb    boost     vss       vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

* ------------------------------------------------------------------------------
* Source gates
* ------------------------------------------------------------------------------
* A disabled source has its gate tied to its own rail, so no current flows
* and the steering switches keep working.
Nnunit_tn      nref      holdb     nunit_g   vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ gate pass
Nnunit_tp      nref      hold      nunit_g   vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ gate pass
Nnunit_off     nunit_g   hold      vss       vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ gate clamp
Npunit_tn      pref      holdb     punit_g   vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ gate pass
Npunit_tp      pref      hold      punit_g   vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ gate pass
Npunit_off     punit_g   holdb     vdd       vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ gate clamp
Nngain_tn      nref      boost     ngain_g   vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ gate pass: large gate
Nngain_tp      nref      boostb    ngain_g   vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ gate pass: large gate
Nngain_off     ngain_g   boostb    vss       vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ gate clamp
Npgain_tn      pref      boost     pgain_g   vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ gate pass: large gate
Npgain_tp      pref      boostb    pgain_g   vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ gate pass: large gate
Npgain_off     pgain_g   boost     vdd       vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ gate clamp

* ------------------------------------------------------------------------------
* Current sources
* ------------------------------------------------------------------------------
* The gain branches are 23 units, so gain and inj_en together give 24 times
* the unit current.
* Trim the ratio by their fin counts alone.
Nsink_unit_a   nsw       nunit_g   nunit_s   vss nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 1 unit
Nsink_unit_b   nunit_s   nunit_g   vss       vss nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 1 unit
Nsink_gain_a   nsw       ngain_g   ngain_s   vss nmos_lvt nfin=736 delvtrand={mism*agauss(0,sigvt/sqrt(736),1)}  $ 23 units
Nsink_gain_b   ngain_s   ngain_g   vss       vss nmos_lvt nfin=736 delvtrand={mism*agauss(0,sigvt/sqrt(736),1)}  $ 23 units
Nsource_unit_a psw       punit_g   punit_s   vdd pmos_lvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ 1 unit
Nsource_unit_b punit_s   punit_g   vdd       vdd pmos_lvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ 1 unit
Nsource_gain_a psw       pgain_g   pgain_s   vdd pmos_lvt nfin=1104 delvtrand={mism*agauss(0,sigvt/sqrt(1104),1)}  $ 23 units
Nsource_gain_b pgain_s   pgain_g   vdd       vdd pmos_lvt nfin=1104 delvtrand={mism*agauss(0,sigvt/sqrt(1104),1)}  $ 23 units

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
Nsw_up         vctrl     up        nsw       vss nmos_lvt nfin=192 delvtrand={mism*agauss(0,sigvt/sqrt(192),1)}  $ small drop at the high current
Nsw_upb        dummy     upb       nsw       vss nmos_lvt nfin=192 delvtrand={mism*agauss(0,sigvt/sqrt(192),1)}  $ matches Nsw_up
Nsw_dn         vctrl     dnb       psw       vdd pmos_lvt nfin=192 delvtrand={mism*agauss(0,sigvt/sqrt(192),1)}  $ small drop at the high current
Nsw_dnb        dummy     dn        psw       vdd pmos_lvt nfin=192 delvtrand={mism*agauss(0,sigvt/sqrt(192),1)}  $ matches Nsw_dn

* ------------------------------------------------------------------------------
* Dummy node follower
* ------------------------------------------------------------------------------
* Two followers with opposite input pairs share the output, so the dummy node
* tracks vctrl over the whole window. Idle, the dummy node takes the whole
* UP/DN difference, so each tail adds four units while the gain branch is on
* (17 % of 24 units). Cdummy carries the pulse currents.
Nbn_tail_a     bn_tail   nref      bn_tail_s vss nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ unit tail
Nbn_tail_b     bn_tail_s nref      vss       vss nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ unit tail
Nbn_gtail_a    bn_tail   ngain_g   bn_gtail_s vss nmos_lvt nfin=128 delvtrand={mism*agauss(0,sigvt/sqrt(128),1)}  $ 4 units with gain
Nbn_gtail_b    bn_gtail_s ngain_g  vss       vss nmos_lvt nfin=128 delvtrand={mism*agauss(0,sigvt/sqrt(128),1)}  $ 4 units with gain
Nbn_in         bn_mir    vctrl     bn_tail   vss nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ input pair: offset at 5 units
Nbn_fb         dummy     dummy     bn_tail   vss nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ input pair: offset at 5 units
Nbn_mir        bn_mir    bn_mir    vdd       vdd pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ mirror at 5 units
Nbn_out        dummy     bn_mir    vdd       vdd pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ mirror at 5 units
Nbp_tail_a     bp_tail   pref      bp_tail_s vdd pmos_lvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ unit tail
Nbp_tail_b     bp_tail_s pref      vdd       vdd pmos_lvt nfin=48 delvtrand={mism*agauss(0,sigvt/sqrt(48),1)}  $ unit tail
Nbp_gtail_a    bp_tail   pgain_g   bp_gtail_s vdd pmos_lvt nfin=192 delvtrand={mism*agauss(0,sigvt/sqrt(192),1)}  $ 4 units with gain
Nbp_gtail_b    bp_gtail_s pgain_g  vdd       vdd pmos_lvt nfin=192 delvtrand={mism*agauss(0,sigvt/sqrt(192),1)}  $ 4 units with gain
Nbp_in         bp_mir    vctrl     bp_tail   vdd pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ input pair: offset at 5 units
Nbp_fb         dummy     dummy     bp_tail   vdd pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ input pair: offset at 5 units
Nbp_mir        bp_mir    bp_mir    vss       vss nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ mirror at 5 units
Nbp_out        dummy     bp_mir    vss       vss nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ mirror at 5 units
Cdummy         dummy     vss       {2p*cap_scale}

* dummy preset, so that the node leaves hold at vctrl
Npreset_n      dummy     hold      vctrl     vss nmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ 2 pF in a few ns
Npreset_p      dummy     holdb     vctrl     vdd pmos_lvt nfin=8 delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}  $ 2 pF in a few ns

* ------------------------------------------------------------------------------
* Hold park
* ------------------------------------------------------------------------------
* About 270 uA flows at tt, in hold only, because the 600 ohm Thevenin
* resistance must charge C1 within 100 ns at ss_hot. Outside hold the park
* node is tied to the dummy node, so the open park switch has almost no
* voltage across it and the divider's leakage (20 nA and more at ss_hot)
* goes to the follower instead of into vctrl.
Ndiv_top       div_top   holdb     vdd       vdd pmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ small beside Rdiv_top
Rdiv_top       div_top   park      {1.35k*res_scale}
Rdiv_bot       park      div_bot   {1.08k*res_scale}
Ndiv_bot       div_bot   hold      vss       vss nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ small beside Rdiv_bot
Npark_n        vctrl     hold      park      vss nmos_lvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ park switch: small beside 600 ohm
Npark_p        vctrl     holdb     park      vdd pmos_lvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ park switch: small beside 600 ohm
Nclamp_n       park      holdb     dummy     vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ carries leakage only
Nclamp_p       park      hold      dummy     vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ carries leakage only

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_nref       nref       vss {cwire}
Cw_rep_s      rep_s      vss {cwire}
Cw_nref_s     nref_s     vss {cwire}
Cw_ncopy_s    ncopy_s    vss {cwire}
Cw_pref       pref       vss {cwire}
Cw_pref_s     pref_s     vss {cwire}
Cw_holdb      holdb      vss {cwire}
Cw_armb       armb       vss {cwire}
Cw_arm_s      arm_s      vss {cwire}
Cw_boost      boost      vss {cwire}
Cw_boost_s    boost_s    vss {cwire}
Cw_boostb     boostb     vss {cwire}
Cw_nunit_g    nunit_g    vss {cwire}
Cw_punit_g    punit_g    vss {cwire}
Cw_ngain_g    ngain_g    vss {cwire}
Cw_pgain_g    pgain_g    vss {cwire}
Cw_nunit_s    nunit_s    vss {cwire}
Cw_ngain_s    ngain_s    vss {cwire}
Cw_punit_s    punit_s    vss {cwire}
Cw_pgain_s    pgain_s    vss {cwire}
Cw_nsw        nsw        vss {cwire}
Cw_psw        psw        vss {cwire}
Cw_dummy      dummy      vss {cwire}
Cw_bn_tail    bn_tail    vss {cwire}
Cw_bn_tail_s  bn_tail_s  vss {cwire}
Cw_bn_mir     bn_mir     vss {cwire}
Cw_bp_tail    bp_tail    vss {cwire}
Cw_bp_tail_s  bp_tail_s  vss {cwire}
Cw_bp_mir     bp_mir     vss {cwire}
Cw_bn_gtail_s bn_gtail_s vss {cwire}
Cw_bp_gtail_s bp_gtail_s vss {cwire}
Cw_div_top    div_top    vss {cwire}
Cw_div_bot    div_bot    vss {cwire}
Cw_park       park       vss {cwire}

.ends cp
