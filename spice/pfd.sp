* ==============================================================================
* pfd.sp  tri-state phase-frequency detector with delayed reset
* ==============================================================================

.subckt pfd ref div vrep up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Reference replica
* ------------------------------------------------------------------------------
* The reference edge passes copies of the pulser's gates and of the divider's
* retiming path, so that ref_r and div reach the flip-flops together when p0
* falls at the pulse start. The copy follows the pulser's pulse-start path
* gate for gate, from the gating NAND through the start-path inverters on vrep
* to the pulse NAND, whose second input sits at vrep as r3_sharp does between
* edges. Its output is a half-duty signal whose fall stands in for p0's; the
* tap and receiver copies then run at p0's duty and bias.
Nrg_p1   gate_r   ref      vdd    vdd   pmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ pulser gating NAND copy
Nrg_p2   gate_r   vdd      vdd    vdd   pmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ pulser gating NAND copy
Nrg_n1   gate_r   ref      rg_s   vss   nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ pulser gating NAND copy
Nrg_n2   rg_s     vdd      vss    vss   nmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ pulser gating NAND copy
Nrs_p    start_r  gate_r   vrep   vrep  pmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ pulser start inverter copy, gate load
Nrs_n    start_r  gate_r   vss    vss   nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ pulser start inverter copy, gate load
Nra_p    lead0_r  gate_r   vrep   vrep  pmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ start-path inverter copy
Nra_n    lead0_r  gate_r   vss    vss   nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ start-path inverter copy
* input of the pulser's first replica stage, as the start-path inverter's load
Nrl_pa   rl_p     lead0_r  vrep  vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nrl_pb   rl_o     lead0_r  rl_p   vrep  pmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nrl_nb   rl_o     lead0_r  rl_n   vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Nrl_na   rl_n     lead0_r  vss    vss   nmos_lvt nfin=24 delvtrand={mism*agauss(0,sigvt/sqrt(24),1)}  $ replica stage input load
Crl      rl_o     vss      {2f*cap_scale}  $ as the pulser's load node
Nrb_p    lead_b_r lead0_r  vrep   vrep  pmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ start-path trim copy
Nrb_n    lead_b_r lead0_r  vss    vss   nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ start-path trim copy
Nrh_p    lead_r   lead_b_r vrep   vrep  pmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ start-path read-out copy
Nrh_n    lead_r   lead_b_r vss    vss   nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ start-path read-out copy
Nrz_p    lead_z_r lead_b_r vrep   vrep  pmos_lvt nfin=25 delvtrand={mism*agauss(0,sigvt/sqrt(25),1)}  $ start-path trim load copy
Nrz_n    lead_z_r lead_b_r vss    vss   nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ start-path trim load copy

Nrn_p1   pulse_r  lead_r   vdd    vdd   pmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ pulse NAND copy
Nrn_p2   pulse_r  vrep     vdd    vdd   pmos_lvt nfin=8  delvtrand={mism*agauss(0,sigvt/sqrt(8),1)}   $ pulse NAND copy
Nrn_n1   pulse_r  lead_r   rn_s   vss   nmos_lvt nfin=15 delvtrand={mism*agauss(0,sigvt/sqrt(15),1)}  $ pulse NAND copy, 15 fins: trims the copy to the lock point
Nrn_n2   rn_s     vrep     vss    vss   nmos_lvt nfin=15 delvtrand={mism*agauss(0,sigvt/sqrt(15),1)}  $ pulse NAND copy, 15 fins: trims the copy to the lock point
Nrd_p    inj_r    pulse_r  vdd    vdd   pmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ switch driver copy
Nrd_n    inj_r    pulse_r  vss    vss   nmos_lvt nfin=32 delvtrand={mism*agauss(0,sigvt/sqrt(32),1)}  $ switch driver copy
Nrs      vss      inj_r    vss    vss   nmos_lvt nfin=60 delvtrand={mism*agauss(0,sigvt/sqrt(60),1)}  $ injection switch gate copy

* divider front end and output gate
Nrt_p    tap_r    pulse_r  vrep  vrep  pmos_lvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ tap buffer copy
Nrt_n    tap_r    pulse_r  vss    vss   nmos_lvt nfin=64 delvtrand={mism*agauss(0,sigvt/sqrt(64),1)}  $ tap buffer copy
Crc      tap_r    rxin_r   {10f*cap_scale}
Rrb      rx_r     rxin_r   {1000k*res_scale}
Nrx_p    rx_r     rxin_r   vdd    vdd   pmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ receiver copy
Nrx_n    rx_r     rxin_r   vss    vss   nmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ receiver copy
Nrc_p    clk_r    rx_r     vdd    vdd   pmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ clock driver copy
Nrc_n    clk_r    rx_r     vss    vss   nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ clock driver copy
Nrk_p    cnt_r    rx_r     vdd    vdd   pmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ counter clock driver load
Nrk_n    cnt_r    rx_r     vss    vss   nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ counter clock driver load
Nrl_x    vss      rx_r     vss    vss   nmos_lvt nfin=2  delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}   $ latch gate load
Nro_p1   divb_r   clk_r    vdd    vdd   pmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ output gate copy, enable high
Nro_p2   divb_r   vdd      vdd    vdd   pmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ output gate copy, enable high
Nro_n1   divb_r   clk_r    ro_s   vss   nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ output gate copy, enable high
Nro_n2   ro_s     vdd      vss    vss   nmos_lvt nfin=4  delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}   $ output gate copy, enable high
Nrr_p    ref_r    divb_r   vdd    vdd   pmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ divider output inverter copy
Nrr_n    ref_r    divb_r   vss    vss   nmos_lvt nfin=6  delvtrand={mism*agauss(0,sigvt/sqrt(6),1)}   $ divider output inverter copy

* ------------------------------------------------------------------------------
* Reference flip-flop
* ------------------------------------------------------------------------------
* Master latch ref_m is armed while ref_r is low, the slave ref_q follows it on
* the rising edge, and rst clears both.
Nref_ck_p   ref_ckb  ref_r      vdd      vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nref_ck_n   ref_ckb  ref_r      vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Nref_m_p1   ref_m_s  rst      vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nref_m_p2   ref_m    ref_mb   ref_m_s  vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nref_m_n1   ref_m    rst      vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nref_m_n2   ref_m    ref_mb   vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Nref_mb_p1  ref_mb_s ref_ckb  vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nref_mb_p2  ref_mb   ref_m    ref_mb_s vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nref_mb_n1  ref_mb   ref_ckb  vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nref_mb_n2  ref_mb   ref_m    vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Nref_qb_p1  ref_qb_s ref_r      vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ AOI stack
Nref_qb_p2  ref_qb_s ref_m    vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ AOI stack
Nref_qb_p3  ref_qb   ref_q    ref_qb_s vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ AOI stack
Nref_qb_n1  ref_qb   ref_r      ref_qb_n vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ clock edge path
Nref_qb_n2  ref_qb_n ref_m    vss      vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ clock edge path
Nref_qb_n3  ref_qb   ref_q    vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Nref_q_p1   ref_q_s  rst      vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nref_q_p2   ref_q    ref_qb   ref_q_s  vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nref_q_n1   ref_q    rst      vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nref_q_n2   ref_q    ref_qb   vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

* ------------------------------------------------------------------------------
* Divider flip-flop
* ------------------------------------------------------------------------------
Ndiv_ck_p   div_ckb  div      vdd      vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Ndiv_ck_n   div_ckb  div      vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Ndiv_m_p1   div_m_s  rst      vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Ndiv_m_p2   div_m    div_mb   div_m_s  vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Ndiv_m_n1   div_m    rst      vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Ndiv_m_n2   div_m    div_mb   vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Ndiv_mb_p1  div_mb_s div_ckb  vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Ndiv_mb_p2  div_mb   div_m    div_mb_s vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Ndiv_mb_n1  div_mb   div_ckb  vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Ndiv_mb_n2  div_mb   div_m    vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Ndiv_qb_p1  div_qb_s div      vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ AOI stack
Ndiv_qb_p2  div_qb_s div_m    vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ AOI stack
Ndiv_qb_p3  div_qb   div_q    div_qb_s vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ AOI stack
Ndiv_qb_n1  div_qb   div      div_qb_n vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ clock edge path
Ndiv_qb_n2  div_qb_n div_m    vss      vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ clock edge path
Ndiv_qb_n3  div_qb   div_q    vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Ndiv_q_p1   div_q_s  rst      vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Ndiv_q_p2   div_q    div_qb   div_q_s  vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Ndiv_q_n1   div_q    rst      vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Ndiv_q_n2   div_q    div_qb   vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* The NOR of the two complements is the AND of the flip-flops. Six inverters
* stretch the reset, so that the later pump switch turns fully on before
* both are cut and small phase errors are not lost. With two weak stages
* fewer the later pulse peaked under half supply at ss_hot and ff_cold.
Nboth_p1    both_s   ref_qb   vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nboth_p2    both     div_qb   both_s   vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ NOR stack
Nboth_n1    both     ref_qb   vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nboth_n2    both     div_qb   vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic

Ndelay1_p   delay1   both     vdd      vdd pmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ delay: weak
Ndelay1_n   delay1   both     vss      vss nmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ delay: weak
Ndelay2_p   delay2   delay1   vdd      vdd pmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ delay: weak
Ndelay2_n   delay2   delay1   vss      vss nmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ delay: weak
Ndelay3_p   delay3   delay2   vdd      vdd pmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ delay: weak
Ndelay3_n   delay3   delay2   vss      vss nmos_lvt nfin=1 delvtrand={mism*agauss(0,sigvt/sqrt(1),1)}  $ delay: weak
Ndelay4_p   delay4   delay3   vdd      vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ delay trim: 5 ps less at ss_hot
Ndelay4_n   delay4   delay3   vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ delay trim: 5 ps less at ss_hot
Ndelay5_p   delay5   delay4   vdd      vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Ndelay5_n   delay5   delay4   vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nrst_p      rst      delay5   vdd      vdd pmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ drives four gates
Nrst_n      rst      delay5   vss      vss nmos_lvt nfin=4 delvtrand={mism*agauss(0,sigvt/sqrt(4),1)}  $ drives four gates

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* The true outputs pass two inverters and the complements a closed
* transmission gate and one inverter, so the pairs cross together.
Nup_a_p     up_a     ref_q    vdd      vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nup_a_n     up_a     ref_q    vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Nup_p       up       up_a     vdd      vdd pmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives pump switches
Nup_n       up       up_a     vss      vss nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives pump switches
Nupb_t_n    ref_q    vdd      upb_a    vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ matches inverter delay
Nupb_t_p    ref_q    vss      upb_a    vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ matches inverter delay
Nupb_p      upb      upb_a    vdd      vdd pmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives pump switches
Nupb_n      upb      upb_a    vss      vss nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives pump switches

Ndn_a_p     dn_a     div_q    vdd      vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Ndn_a_n     dn_a     div_q    vss      vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ logic
Ndn_p       dn       dn_a     vdd      vdd pmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives pump switches
Ndn_n       dn       dn_a     vss      vss nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives pump switches
Ndnb_t_n    div_q    vdd      dnb_a    vss nmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ matches inverter delay
Ndnb_t_p    div_q    vss      dnb_a    vdd pmos_lvt nfin=2 delvtrand={mism*agauss(0,sigvt/sqrt(2),1)}  $ matches inverter delay
Ndnb_p      dnb      dnb_a    vdd      vdd pmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives pump switches
Ndnb_n      dnb      dnb_a    vss      vss nmos_lvt nfin=12 delvtrand={mism*agauss(0,sigvt/sqrt(12),1)}  $ drives pump switches

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_ref_ckb   ref_ckb   vss {cwire}
Cw_ref_m     ref_m     vss {cwire}
Cw_ref_m_s   ref_m_s   vss {cwire}
Cw_ref_mb    ref_mb    vss {cwire}
Cw_ref_mb_s  ref_mb_s  vss {cwire}
Cw_ref_qb    ref_qb    vss {cwire}
Cw_ref_qb_s  ref_qb_s  vss {cwire}
Cw_ref_qb_n  ref_qb_n  vss {cwire}
Cw_ref_q     ref_q     vss {cwire}
Cw_ref_q_s   ref_q_s   vss {cwire}
Cw_div_ckb   div_ckb   vss {cwire}
Cw_div_m     div_m     vss {cwire}
Cw_div_m_s   div_m_s   vss {cwire}
Cw_div_mb    div_mb    vss {cwire}
Cw_div_mb_s  div_mb_s  vss {cwire}
Cw_div_qb    div_qb    vss {cwire}
Cw_div_qb_s  div_qb_s  vss {cwire}
Cw_div_qb_n  div_qb_n  vss {cwire}
Cw_div_q     div_q     vss {cwire}
Cw_div_q_s   div_q_s   vss {cwire}
Cw_both      both      vss {cwire}
Cw_both_s    both_s    vss {cwire}
Cw_delay1    delay1    vss {cwire}
Cw_delay2    delay2    vss {cwire}
Cw_delay3    delay3    vss {cwire}
Cw_delay4    delay4    vss {cwire}
Cw_delay5    delay5    vss {cwire}
Cw_rst       rst       vss {cwire}
Cw_up_a      up_a      vss {cwire}
Cw_upb_a     upb_a     vss {cwire}
Cw_dn_a      dn_a      vss {cwire}
Cw_dnb_a     dnb_a     vss {cwire}
Cw_gate_r   gate_r   vss {cwire}
Cw_rg_s     rg_s     vss {cwire}
Cw_lead0_r  lead0_r  vss {cwire}
Cw_lead_b_r lead_b_r vss {cwire}
Cw_lead_r   lead_r   vss {cwire}
Cw_lead_z_r lead_z_r vss {cwire}
Cw_rl_p     rl_p     vss {cwire}
Cw_rl_o     rl_o     vss {cwire}
Cw_rl_n     rl_n     vss {cwire}
Cw_start_r  start_r  vss {cwire}
Cw_pulse_r  pulse_r  vss {cwire}
Cw_rn_s     rn_s     vss {cwire}
Cw_inj_r    inj_r    vss {cwire}
Cw_tap_r    tap_r    vss {cwire}
Cw_rxin_r   rxin_r   vss {cwire}
Cw_rx_r     rx_r     vss {cwire}
Cw_clk_r    clk_r    vss {cwire}
Cw_cnt_r    cnt_r    vss {cwire}
Cw_divb_r   divb_r   vss {cwire}
Cw_ro_s     ro_s     vss {cwire}
Cw_ref_r    ref_r    vss {cwire}

.ends pfd
