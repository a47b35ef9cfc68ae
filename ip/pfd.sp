* Tri-state PFD with enable sync, bang-bang sampler and near flag
.subckt pfd ref fb ring_node ref_node en up upb dn dnb bb near vdd vss

* input inverters
* The pull-down is made strong so that the time the flops fire depends little on
* the input edge rate. With equal edges both paths match within 0.3 ps.
Nref_p refb ref vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ only restores refb, not compared
Nref_n refb ref vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigma_vt,1)} $ compared edge, drives nine fins
Nfb_p fbb fb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as ref
Nfb_n fbb fb vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,sigma_vt,1)}

* up flop, armed while ref is low
* refb sits above rstn in the arming stack, so that releasing the reset while
* ref is still high cannot pull charge out of up_armn.
Nup_arm_p up_armn rstn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ fast reset
Nup_arm_n1 up_armn refb up_arm_x vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ arming has 2 ns
Nup_arm_n2 up_arm_x rstn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_fire_p1 up_fire_x up_armn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ series pair beats the keeper
Nup_fire_p2 up_set refb up_fire_x vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nup_clear up_set up_armn vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ fast reset
Nup_keep up_set up_setn vss vss nmos_lvt l=60n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ weak, holds up_set low between edges

* dn flop, armed while fb is low
Ndn_arm_p dn_armn rstn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ as up
Ndn_arm_n1 dn_armn fbb dn_arm_x vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_arm_n2 dn_arm_x rstn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_fire_p1 dn_fire_x dn_armn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_fire_p2 dn_set fbb dn_fire_x vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_clear dn_set dn_armn vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_keep dn_set dn_setn vss vss nmos_lvt l=60n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* up and upb drivers
Nup_inv_p up_setn up_set vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ with the pass gate, sets the up/upb skew
Nup_inv_n up_setn up_set vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nup_drv_p up up_setn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ pump switch gates, about 3 fins
Nup_drv_n up up_setn vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nup_pass_n up_set vdd up_pass vss nmos_lvt l=30n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ always on, stands in for the inverter
Nup_pass_p up_set vss up_pass vdd pmos_lvt l=30n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nupb_drv_p upb up_pass vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ pump switch gates
Nupb_drv_n upb up_pass vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* dn and dnb drivers
Ndn_inv_p dn_setn dn_set vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ as up
Ndn_inv_n dn_setn dn_set vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_drv_p dn dn_setn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_drv_n dn dn_setn vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_pass_n dn_set vdd dn_pass vss nmos_lvt l=30n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_pass_p dn_set vss dn_pass vdd pmos_lvt l=30n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndnb_drv_p dnb dn_pass vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndnb_drv_n dnb dn_pass vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* reset when both are set or while disabled
* The loop is self-timed. rstn is released as soon as the flops clear and dips to
* about 0.2 V only, which is enough because the armed nodes reach the rail first.
Nrst_up rstn up_set rst_x vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ long channel sets the overlap, 38 ps at tt
Nrst_dn rst_x dn_set vss vss nmos_lvt l=40n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nrst_en rstn en_syncn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static hold
Nrst_pu rst_y up_set vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ release, drives four gates
Nrst_pd rst_y dn_set vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nrst_pen rstn en_syncn rst_y vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* enable taken on ref falling
Nen_arm_p en_armn en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ not timing critical, minimum
Nen_arm_n1 en_armn en en_arm_x vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nen_arm_n2 en_arm_x ref vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nen_fire_p1 en_fire_x en_armn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nen_fire_p2 en_sync ref en_fire_x vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nen_clear en_sync en_armn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nen_keep en_sync en_syncn vdd vdd pmos_lvt l=60n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ weak, holds en_sync while ref is high
Nen_inv_p en_syncn en_sync vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nen_inv_n en_syncn en_sync vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* first and second input edge
Nfirst_p1 first refb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum, equal loads on refb and fbb
Nfirst_p2 first fbb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nfirst_n1 first refb first_x vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nfirst_n2 first_x fbb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsecond_p1 second_x refb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nsecond_p2 second fbb second_x vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsecond_n1 second refb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsecond_n2 second fbb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* sample clock, first edge plus the near window
* The long device is always on and sits between the output and the switch, so
* its large drain capacitance never shares charge with sample_late.
Nsample_late_p sample_late first vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nsample_late_n sample_late vdd sample_slow vss nmos_lvt l=260n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ its length sets the near window
Nsample_slow sample_slow first vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nsample_p sample sample_late vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ sharpens the slow edge
Nsample_n sample sample_late vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nsample_n_p sample_n sample vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ drives the near latch foot
Nsample_n_n sample_n sample vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* bb inputs, the ring node and refp at the live mux
* Both inverters trip near half supply, so the decision moves little with the
* slew of either input. Their gates are all the load that bb adds to each node.
Nring_in_p ring_inb ring_node vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum, every ring node carries a copy
Nring_in_n ring_inb ring_node vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nref_in_p ref_inb ref_node vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ same as the ring side
Nref_in_n ref_inb ref_node vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nref_on_p ref_on ref_inb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ window opens with refp
Nref_on_n ref_on ref_inb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nring_twin_p ring_twin ring_inb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ twin of ref_on, equal arbiter input loads
Nring_twin_n ring_twin ring_inb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* arbiter, ring node or refp first
* The input pmos sit next to the outputs, so both stack nodes are charged from
* vdd before every decision. With the inputs at the rail the ring side, which
* toggles every half ring period, started from another charge than refp and
* biased bb by 0.35 ps.
Nring_first_p1 ring_first_x ref_first vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ symmetric pair, minimum
Nring_first_p2 ring_first ring_inb ring_first_x vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nring_first_n1 ring_first ring_inb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nring_first_n2 ring_first ref_first vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nref_first_p1 ref_first_x ring_first vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nref_first_p2 ref_first ref_inb ref_first_x vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nref_first_n1 ref_first ref_inb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nref_first_n2 ref_first ring_first vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* write window, from refp rising until win_open falls
* The arbiter holds the ring node's state at the refp edge only until the ring
* node falls again, half a ring period later (125 ps at 4 GHz). The window
* closes about 50 ps after refp, so an early ring edge is still read right
* 60 ps out.
Nwin_slow_p win_slow ref_on vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ fast reset while refp is low
Nwin_slow_n win_slow vdd win_slow_x vss nmos_lvt l=200n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ always on, its length sets the window
Nwin_slow_s win_slow_x ref_on vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nwin_late_p win_late win_slow vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ sharpens the slow edge
Nwin_late_n win_late win_slow vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nwin_open_p win_open win_late vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ drives a latch foot
Nwin_open_n win_open win_late vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* bb latch, holds until the next refp edge
Nbb_set bbn ring_first bb_foot vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ overpowers the latch, equal arbiter loads
Nbb_clear bb ref_first bb_foot vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nbb_foot_on bb_foot ref_on bb_foot_x vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ series pair, wide to keep the write fast
Nbb_foot_open bb_foot_x win_open vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Nbb_p bb bbn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum latch
Nbb_n bb bbn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nbbn_p bbn bb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nbbn_n bbn bb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* near master, cleared while ref and fb are low
Nnear_set1 near_mn second near_set_x vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ overpowers the latch
Nnear_set2 near_set_x sample_n vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nnear_clear near_mn first vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ idle time, beats the latch nmos
Nnear_m_p near_m near_mn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum latch
Nnear_m_n near_m near_mn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnear_mn_p near_mn near_m vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnear_mn_n near_mn near_m vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* near slave
Nnearq_set nearn near_m nearq_foot vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ as the master
Nnearq_clear near near_mn nearq_foot vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nnearq_foot nearq_foot sample vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nnear_p near nearn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum latch
Nnear_n near nearn vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnearn_p nearn near vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nnearn_n nearn near vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* wire loads
Cw_refb refb vss {wire_ff*cspread*1e-15}
Cw_fbb fbb vss {wire_ff*cspread*1e-15}
Cw_up_armn up_armn vss {wire_ff*cspread*1e-15}
Cw_up_arm_x up_arm_x vss {wire_ff*cspread*1e-15}
Cw_up_fire_x up_fire_x vss {wire_ff*cspread*1e-15}
Cw_up_set up_set vss {wire_ff*cspread*1e-15}
Cw_dn_armn dn_armn vss {wire_ff*cspread*1e-15}
Cw_dn_arm_x dn_arm_x vss {wire_ff*cspread*1e-15}
Cw_dn_fire_x dn_fire_x vss {wire_ff*cspread*1e-15}
Cw_dn_set dn_set vss {wire_ff*cspread*1e-15}
Cw_up_setn up_setn vss {wire_ff*cspread*1e-15}
Cw_up up vss {wire_ff*cspread*1e-15}
Cw_up_pass up_pass vss {wire_ff*cspread*1e-15}
Cw_upb upb vss {wire_ff*cspread*1e-15}
Cw_dn_setn dn_setn vss {wire_ff*cspread*1e-15}
Cw_dn dn vss {wire_ff*cspread*1e-15}
Cw_dn_pass dn_pass vss {wire_ff*cspread*1e-15}
Cw_dnb dnb vss {wire_ff*cspread*1e-15}
Cw_rstn rstn vss {wire_ff*cspread*1e-15}
Cw_rst_x rst_x vss {wire_ff*cspread*1e-15}
Cw_rst_y rst_y vss {wire_ff*cspread*1e-15}
Cw_en_armn en_armn vss {wire_ff*cspread*1e-15}
Cw_en_arm_x en_arm_x vss {wire_ff*cspread*1e-15}
Cw_en_fire_x en_fire_x vss {wire_ff*cspread*1e-15}
Cw_en_sync en_sync vss {wire_ff*cspread*1e-15}
Cw_en_syncn en_syncn vss {wire_ff*cspread*1e-15}
Cw_first first vss {wire_ff*cspread*1e-15}
Cw_first_x first_x vss {wire_ff*cspread*1e-15}
Cw_second_x second_x vss {wire_ff*cspread*1e-15}
Cw_second second vss {wire_ff*cspread*1e-15}
Cw_sample_late sample_late vss {wire_ff*cspread*1e-15}
Cw_sample_slow sample_slow vss {wire_ff*cspread*1e-15}
Cw_sample sample vss {wire_ff*cspread*1e-15}
Cw_sample_n sample_n vss {wire_ff*cspread*1e-15}
Cw_ring_inb ring_inb vss {wire_ff*cspread*1e-15}
Cw_ref_inb ref_inb vss {wire_ff*cspread*1e-15}
Cw_ref_on ref_on vss {wire_ff*cspread*1e-15}
Cw_ring_twin ring_twin vss {wire_ff*cspread*1e-15}
Cw_ring_first_x ring_first_x vss {wire_ff*cspread*1e-15}
Cw_ring_first ring_first vss {wire_ff*cspread*1e-15}
Cw_ref_first_x ref_first_x vss {wire_ff*cspread*1e-15}
Cw_ref_first ref_first vss {wire_ff*cspread*1e-15}
Cw_win_slow win_slow vss {wire_ff*cspread*1e-15}
Cw_win_slow_x win_slow_x vss {wire_ff*cspread*1e-15}
Cw_win_late win_late vss {wire_ff*cspread*1e-15}
Cw_win_open win_open vss {wire_ff*cspread*1e-15}
Cw_bbn bbn vss {wire_ff*cspread*1e-15}
Cw_bb_foot bb_foot vss {wire_ff*cspread*1e-15}
Cw_bb_foot_x bb_foot_x vss {wire_ff*cspread*1e-15}
Cw_bb bb vss {wire_ff*cspread*1e-15}
Cw_near_mn near_mn vss {wire_ff*cspread*1e-15}
Cw_near_set_x near_set_x vss {wire_ff*cspread*1e-15}
Cw_near_m near_m vss {wire_ff*cspread*1e-15}
Cw_nearn nearn vss {wire_ff*cspread*1e-15}
Cw_nearq_foot nearq_foot vss {wire_ff*cspread*1e-15}
Cw_near near vss {wire_ff*cspread*1e-15}
.ends pfd
