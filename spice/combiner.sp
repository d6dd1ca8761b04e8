* ==============================================================================
* combiner.sp  majority edge combiner of the three ring taps
* ==============================================================================

.subckt combiner a b c vvirt out vdd vss

* ------------------------------------------------------------------------------
* Tap buffers
* ------------------------------------------------------------------------------
Nmp_tapa   abar    a      vvirt  vvirt  pmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: Fout/3 spur mismatch
Nmn_tapa   abar    a      vss    vss    nmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: Fout/3 spur mismatch
Nmp_tapb   bbar    b      vvirt  vvirt  pmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: Fout/3 spur mismatch
Nmn_tapb   bbar    b      vss    vss    nmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: Fout/3 spur mismatch
Nmp_tapc   cbar    c      vvirt  vvirt  pmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: Fout/3 spur mismatch
Nmn_tapc   cbar    c      vss    vss    nmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ 64 fins: Fout/3 spur mismatch

* ------------------------------------------------------------------------------
* Pair NAND2 gates
* ------------------------------------------------------------------------------
* Two half stacks with the series order swapped, so that the input that
* switches last sees the same pull-down whichever of the pair it is.
Nmp_ab_a   nab     abar   vvirt  vvirt  pmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 32 fins: edge mismatch
Nmp_ab_b   nab     bbar   vvirt  vvirt  pmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 32 fins: edge mismatch
Nmn_ab_1t  nab     abar   sab1   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 2 stacked halves of 32
Nmn_ab_1b  sab1    bbar   vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 2 stacked halves of 32
Nmn_ab_2t  nab     bbar   sab2   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ swapped half
Nmn_ab_2b  sab2    abar   vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ swapped half

Nmp_bc_b   nbc     bbar   vvirt  vvirt  pmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 32 fins: edge mismatch
Nmp_bc_c   nbc     cbar   vvirt  vvirt  pmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 32 fins: edge mismatch
Nmn_bc_1t  nbc     bbar   sbc1   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 2 stacked halves of 32
Nmn_bc_1b  sbc1    cbar   vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 2 stacked halves of 32
Nmn_bc_2t  nbc     cbar   sbc2   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ swapped half
Nmn_bc_2b  sbc2    bbar   vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ swapped half

Nmp_ca_c   nca     cbar   vvirt  vvirt  pmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 32 fins: edge mismatch
Nmp_ca_a   nca     abar   vvirt  vvirt  pmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 32 fins: edge mismatch
Nmn_ca_1t  nca     cbar   sca1   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 2 stacked halves of 32
Nmn_ca_1b  sca1    abar   vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 2 stacked halves of 32
Nmn_ca_2t  nca     abar   sca2   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ swapped half
Nmn_ca_2b  sca2    cbar   vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ swapped half

* ------------------------------------------------------------------------------
* Majority NAND3
* ------------------------------------------------------------------------------
* Three legs with the inputs rotated, so that every input takes every stack
* position once. The pull-ups are 56 fins to match the rising path of the
* whole combiner to its falling path.
Nmp_m_ab   out     nab    vvirt  vvirt  pmos_lvt nfin=56  delvtrand={mism*agauss(0,sigvt/sqrt(56),1)}  $ 56 fins: rise matches fall
Nmp_m_bc   out     nbc    vvirt  vvirt  pmos_lvt nfin=56  delvtrand={mism*agauss(0,sigvt/sqrt(56),1)}  $ 56 fins: rise matches fall
Nmp_m_ca   out     nca    vvirt  vvirt  pmos_lvt nfin=56  delvtrand={mism*agauss(0,sigvt/sqrt(56),1)}  $ 56 fins: rise matches fall
Nmn_m_1t   out     nab    sm1a   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 3 stacked legs of 32
Nmn_m_1m   sm1a    nbc    sm1b   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 3 stacked legs of 32
Nmn_m_1b   sm1b    nca    vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ 3 stacked legs of 32
Nmn_m_2t   out     nbc    sm2a   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ rotated leg
Nmn_m_2m   sm2a    nca    sm2b   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ rotated leg
Nmn_m_2b   sm2b    nab    vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ rotated leg
Nmn_m_3t   out     nca    sm3a   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ rotated leg
Nmn_m_3m   sm3a    nab    sm3b   vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ rotated leg
Nmn_m_3b   sm3b    nbc    vss    vss    nmos_lvt nfin=32  delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ rotated leg

* ------------------------------------------------------------------------------
* Dummy divider front ends on b and c
* ------------------------------------------------------------------------------
* Copies of the div8 tap buffer, coupling capacitor and receiver, with the
* gate load of the div8 clock drivers, so that b and c load the ring like a.
Nmp_dumb   dbtap   b      vvirt  vvirt  pmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ copy of div8 tap buffer
Nmn_dumb   dbtap   b      vss    vss    nmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ copy of div8 tap buffer
Cdumb      dbtap   dbin   {10f*cap_scale}
Rdumb      dbrx    dbin   {1000k*res_scale}
Nmp_dumbr  dbrx    dbin   vdd    vdd    pmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ copy of div8 receiver
Nmn_dumbr  dbrx    dbin   vss    vss    nmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ copy of div8 receiver
Nmp_dumbl  dblod   dbrx   vdd    vdd    pmos_lvt nfin=8   delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ div8 clk and cnt pull-ups
Nmn_dumbl  dblod   dbrx   vss    vss    nmos_lvt nfin=10  delvtrand={mism*agauss(0,sigvt/sqrt(10),1)}  $ div8 clk, cnt and latch gates

Nmp_dumc   dctap   c      vvirt  vvirt  pmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ copy of div8 tap buffer
Nmn_dumc   dctap   c      vss    vss    nmos_lvt nfin=64  delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ copy of div8 tap buffer
Cdumc      dctap   dcin   {10f*cap_scale}
Rdumc      dcrx    dcin   {1000k*res_scale}
Nmp_dumcr  dcrx    dcin   vdd    vdd    pmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ copy of div8 receiver
Nmn_dumcr  dcrx    dcin   vss    vss    nmos_lvt nfin=6   delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ copy of div8 receiver
Nmp_dumcl  dclod   dcrx   vdd    vdd    pmos_lvt nfin=8   delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ div8 clk and cnt pull-ups
Nmn_dumcl  dclod   dcrx   vss    vss    nmos_lvt nfin=10  delvtrand={mism*agauss(0,sigvt/sqrt(10),1)}  $ div8 clk, cnt and latch gates

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_abar    abar    vss    {cwire}
Cw_bbar    bbar    vss    {cwire}
Cw_cbar    cbar    vss    {cwire}
Cw_nab     nab     vss    {cwire}
Cw_nbc     nbc     vss    {cwire}
Cw_nca     nca     vss    {cwire}
Cw_sab1    sab1    vss    {cwire}
Cw_sab2    sab2    vss    {cwire}
Cw_sbc1    sbc1    vss    {cwire}
Cw_sbc2    sbc2    vss    {cwire}
Cw_sca1    sca1    vss    {cwire}
Cw_sca2    sca2    vss    {cwire}
Cw_sm1a    sm1a    vss    {cwire}
Cw_sm1b    sm1b    vss    {cwire}
Cw_sm2a    sm2a    vss    {cwire}
Cw_sm2b    sm2b    vss    {cwire}
Cw_sm3a    sm3a    vss    {cwire}
Cw_sm3b    sm3b    vss    {cwire}
Cw_dbtap   dbtap   vss    {cwire}
Cw_dbin    dbin    vss    {cwire}
Cw_dbrx    dbrx    vss    {cwire}
Cw_dblod   dblod   vss    {cwire}
Cw_dctap   dctap   vss    {cwire}
Cw_dcin    dcin    vss    {cwire}
Cw_dcrx    dcrx    vss    {cwire}
Cw_dclod   dclod   vss    {cwire}

.ends combiner
