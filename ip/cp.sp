* Charge pump with steered sources, a dump follower and a signed offset trim
.subckt cp up upb dn dnb en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd vss

* reference current, 3.5 uA at tt
Rbias vdd bias_ref {118k*rspread}
Nbias_ref bias_ref bias_ref vss vss nmos_lvt l=60n nfin=5 delvtrand={agauss(0,sigma_vt,1)} $ about 0.7 uA per fin

* current code, 5, 7, 10 or 14 fins
Ncode0 bias_p bias_ref vss vss nmos_lvt l=60n nfin=5 delvtrand={agauss(0,sigma_vt,1)} $ same density as the reference
Ncode1 code1 bias_ref vss vss nmos_lvt l=60n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ codes 01, 10, 11
Nselect1a bias_p icp0 code1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static switch, tiny current
Nselect1b bias_p icp1 code1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ncode2 code2 bias_ref vss vss nmos_lvt l=60n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ codes 10, 11
Nselect2 bias_p icp1 code2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ncode3 code3 bias_ref vss vss nmos_lvt l=60n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ code 11
Nselect3a code3_mid icp0 code3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nselect3b bias_p icp1 code3_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* bias lines for both sides
Nbias_p bias_p bias_p vdd vdd pmos_lvt l=60n nfin=22 delvtrand={agauss(0,sigma_vt,1)} $ same density as the up source
Nbias_copy bias_n bias_p vdd vdd pmos_lvt l=60n nfin=22 delvtrand={agauss(0,sigma_vt,1)} $ copy for the down side
Nbias_n bias_n bias_n vss vss nmos_lvt l=60n nfin=23 delvtrand={agauss(0,sigma_vt,1)} $ one fin over the copy evens out the longer chain

* up source, switch and steering
Nup_source up_node bias_p vdd vdd pmos_lvt l=60n nfin=44 delvtrand={agauss(0,sigma_vt,1)} $ 0.35 uA per fin at 15 uA, saturated near 0.1 V
Nup_switch vctrl up_switch_n up_node vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigma_vt,1)} $ about 15 mV drop at 0.55 V
Nup_steer dump up_steer_n up_node vdd pmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigma_vt,1)} $ replica of the switch

* down source, switch and steering
Ndn_source dn_node bias_n vss vss nmos_lvt l=60n nfin=44 delvtrand={agauss(0,sigma_vt,1)} $ same density as the up source
Ndn_switch vctrl dn_switch dn_node vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigma_vt,1)} $ about 15 mV drop at 0.15 V
Ndn_steer dump dn_steer dn_node vss nmos_lvt l=20n nfin=12 delvtrand={agauss(0,sigma_vt,1)} $ replica of the switch

* dump follower
* Both sources run all the time and the idle current goes to the dump, which this follower holds at
* vctrl. The source nodes then sit at the same voltage on or off, so no charge is shared at the switch.
* It has n and p input pairs so that it follows from 0.15 to 0.55 V, and its tails scale with the code.
Nbuffer_ntail buffer_ntail bias_n vss vss nmos_lvt l=60n nfin=22 delvtrand={agauss(0,sigma_vt,1)} $ half the pump current
Nbuffer_nplus buffer_nmirror vctrl buffer_ntail vss nmos_slvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)} $ low threshold for input range
Nbuffer_nminus dump dump buffer_ntail vss nmos_slvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Nbuffer_pload buffer_nmirror buffer_nmirror vdd vdd pmos_slvt l=40n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ low threshold for headroom at 0.55 V
Nbuffer_pout dump buffer_nmirror vdd vdd pmos_slvt l=40n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Nbuffer_ptail buffer_ptail bias_p vdd vdd pmos_lvt l=60n nfin=22 delvtrand={agauss(0,sigma_vt,1)} $ half the pump current
Nbuffer_pplus buffer_pmirror vctrl buffer_ptail vdd pmos_slvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)} $ low threshold for input range
Nbuffer_pminus dump dump buffer_ptail vdd pmos_slvt l=20n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Nbuffer_nload buffer_pmirror buffer_pmirror vss vss nmos_slvt l=40n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ low threshold for headroom at 0.15 V
Nbuffer_nout dump buffer_pmirror vss vss nmos_slvt l=40n nfin=4 delvtrand={agauss(0,sigma_vt,1)}

* offset trim
* Each bit has a p finger and an n finger of equal weight. The sign routes one to its source node,
* where it is switched with the main current, and the other to the dump, so the dump stays balanced.
Nsign_p sign_n trim5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static, minimum size
Nsign_n sign_n trim5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* bit 0, 1 fin a side
Nup_trim0 up_trim0 bias_p vdd vdd pmos_lvt l=60n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ one fin, 1/44 of the pump current, about 0.8 ps
Nup_route0 up_node up_route0_n up_trim0 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static route, wider on bit 4
Nup_balance0 dump dn_route0_n up_trim0 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_trim0 dn_trim0 bias_n vss vss nmos_lvt l=60n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_route0 dn_node dn_route0 dn_trim0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_balance0 dump up_route0 dn_trim0 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode0_pa up_route0_n trim0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static, minimum size
Nup_decode0_pb up_route0_n sign_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode0_na up_route0_n trim0 up_decode0_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode0_nb up_decode0_mid sign_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode0_ip up_route0 up_route0_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode0_in up_route0 up_route0_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode0_pa dn_route0_n trim0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode0_pb dn_route0_n trim5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode0_na dn_route0_n trim0 dn_decode0_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode0_nb dn_decode0_mid trim5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode0_ip dn_route0 dn_route0_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode0_in dn_route0 dn_route0_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* bit 1, 2 fins a side
Nup_trim1 up_trim1 bias_p vdd vdd pmos_lvt l=60n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nup_route1 up_node up_route1_n up_trim1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_balance1 dump dn_route1_n up_trim1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_trim1 dn_trim1 bias_n vss vss nmos_lvt l=60n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_route1 dn_node dn_route1 dn_trim1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_balance1 dump up_route1 dn_trim1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode1_pa up_route1_n trim1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode1_pb up_route1_n sign_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode1_na up_route1_n trim1 up_decode1_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode1_nb up_decode1_mid sign_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode1_ip up_route1 up_route1_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode1_in up_route1 up_route1_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode1_pa dn_route1_n trim1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode1_pb dn_route1_n trim5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode1_na dn_route1_n trim1 dn_decode1_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode1_nb dn_decode1_mid trim5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode1_ip dn_route1 dn_route1_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode1_in dn_route1 dn_route1_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* bit 2, 4 fins a side
Nup_trim2 up_trim2 bias_p vdd vdd pmos_lvt l=60n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Nup_route2 up_node up_route2_n up_trim2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_balance2 dump dn_route2_n up_trim2 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_trim2 dn_trim2 bias_n vss vss nmos_lvt l=60n nfin=4 delvtrand={agauss(0,sigma_vt,1)}
Ndn_route2 dn_node dn_route2 dn_trim2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_balance2 dump up_route2 dn_trim2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode2_pa up_route2_n trim2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode2_pb up_route2_n sign_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode2_na up_route2_n trim2 up_decode2_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode2_nb up_decode2_mid sign_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode2_ip up_route2 up_route2_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode2_in up_route2 up_route2_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode2_pa dn_route2_n trim2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode2_pb dn_route2_n trim5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode2_na dn_route2_n trim2 dn_decode2_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode2_nb dn_decode2_mid trim5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode2_ip dn_route2 dn_route2_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode2_in dn_route2 dn_route2_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* bit 3, 8 fins a side
Nup_trim3 up_trim3 bias_p vdd vdd pmos_lvt l=60n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Nup_route3 up_node up_route3_n up_trim3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_balance3 dump dn_route3_n up_trim3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_trim3 dn_trim3 bias_n vss vss nmos_lvt l=60n nfin=8 delvtrand={agauss(0,sigma_vt,1)}
Ndn_route3 dn_node dn_route3 dn_trim3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_balance3 dump up_route3 dn_trim3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode3_pa up_route3_n trim3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode3_pb up_route3_n sign_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode3_na up_route3_n trim3 up_decode3_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode3_nb up_decode3_mid sign_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode3_ip up_route3 up_route3_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode3_in up_route3 up_route3_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode3_pa dn_route3_n trim3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode3_pb dn_route3_n trim5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode3_na dn_route3_n trim3 dn_decode3_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode3_nb dn_decode3_mid trim5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode3_ip dn_route3 dn_route3_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode3_in dn_route3 dn_route3_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* bit 4, 16 fins a side
Nup_trim4 up_trim4 bias_p vdd vdd pmos_lvt l=60n nfin=16 delvtrand={agauss(0,sigma_vt,1)}
Nup_route4 up_node up_route4_n up_trim4 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nup_balance4 dump dn_route4_n up_trim4 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_trim4 dn_trim4 bias_n vss vss nmos_lvt l=60n nfin=16 delvtrand={agauss(0,sigma_vt,1)}
Ndn_route4 dn_node dn_route4 dn_trim4 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_balance4 dump up_route4 dn_trim4 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode4_pa up_route4_n trim4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode4_pb up_route4_n sign_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode4_na up_route4_n trim4 up_decode4_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode4_nb up_decode4_mid sign_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode4_ip up_route4 up_route4_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_decode4_in up_route4 up_route4_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode4_pa dn_route4_n trim4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode4_pb dn_route4_n trim5 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode4_na dn_route4_n trim4 dn_decode4_mid vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode4_nb dn_decode4_mid trim5 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode4_ip dn_route4 dn_route4_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Ndn_decode4_in dn_route4 dn_route4_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* switch drivers, gated by en
Nenable_p en_n en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static, minimum size
Nenable_n en_n en vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nup_on_pa up_switch_n up vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ edges near 10 ps into the switch gate
Nup_on_pb up_switch_n en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nup_on_na up_switch_n up up_on_mid vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nup_on_nb up_on_mid en vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nup_off_pa up_off_mid en_n vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ series p pair as strong as the nand pull-down
Nup_off_pb up_steer_n upb up_off_mid vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Nup_off_na up_steer_n upb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nup_off_nb up_steer_n en_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_on_pa dn_on_mid en_n vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Ndn_on_pb dn_switch dnb dn_on_mid vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Ndn_on_na dn_switch dnb vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_on_nb dn_switch en_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_off_pa dn_steer dn vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_off_pb dn_steer en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Ndn_off_na dn_steer dn dn_off_mid vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}
Ndn_off_nb dn_off_mid en vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)}

* wire loads
Cw_vctrl vctrl vss {wire_ff*cspread*1e-15}
Cw_bias_ref bias_ref vss {wire_ff*cspread*1e-15}
Cw_code1 code1 vss {wire_ff*cspread*1e-15}
Cw_code2 code2 vss {wire_ff*cspread*1e-15}
Cw_code3 code3 vss {wire_ff*cspread*1e-15}
Cw_code3_mid code3_mid vss {wire_ff*cspread*1e-15}
Cw_bias_p bias_p vss {wire_ff*cspread*1e-15}
Cw_bias_n bias_n vss {wire_ff*cspread*1e-15}
Cw_up_node up_node vss {wire_ff*cspread*1e-15}
Cw_dn_node dn_node vss {wire_ff*cspread*1e-15}
Cw_dump dump vss {wire_ff*cspread*1e-15}
Cw_buffer_ntail buffer_ntail vss {wire_ff*cspread*1e-15}
Cw_buffer_nmirror buffer_nmirror vss {wire_ff*cspread*1e-15}
Cw_buffer_ptail buffer_ptail vss {wire_ff*cspread*1e-15}
Cw_buffer_pmirror buffer_pmirror vss {wire_ff*cspread*1e-15}
Cw_sign_n sign_n vss {wire_ff*cspread*1e-15}
Cw_up_route0_n up_route0_n vss {wire_ff*cspread*1e-15}
Cw_up_route0 up_route0 vss {wire_ff*cspread*1e-15}
Cw_up_decode0_mid up_decode0_mid vss {wire_ff*cspread*1e-15}
Cw_dn_route0_n dn_route0_n vss {wire_ff*cspread*1e-15}
Cw_dn_route0 dn_route0 vss {wire_ff*cspread*1e-15}
Cw_dn_decode0_mid dn_decode0_mid vss {wire_ff*cspread*1e-15}
Cw_up_trim0 up_trim0 vss {wire_ff*cspread*1e-15}
Cw_dn_trim0 dn_trim0 vss {wire_ff*cspread*1e-15}
Cw_up_route1_n up_route1_n vss {wire_ff*cspread*1e-15}
Cw_up_route1 up_route1 vss {wire_ff*cspread*1e-15}
Cw_up_decode1_mid up_decode1_mid vss {wire_ff*cspread*1e-15}
Cw_dn_route1_n dn_route1_n vss {wire_ff*cspread*1e-15}
Cw_dn_route1 dn_route1 vss {wire_ff*cspread*1e-15}
Cw_dn_decode1_mid dn_decode1_mid vss {wire_ff*cspread*1e-15}
Cw_up_trim1 up_trim1 vss {wire_ff*cspread*1e-15}
Cw_dn_trim1 dn_trim1 vss {wire_ff*cspread*1e-15}
Cw_up_route2_n up_route2_n vss {wire_ff*cspread*1e-15}
Cw_up_route2 up_route2 vss {wire_ff*cspread*1e-15}
Cw_up_decode2_mid up_decode2_mid vss {wire_ff*cspread*1e-15}
Cw_dn_route2_n dn_route2_n vss {wire_ff*cspread*1e-15}
Cw_dn_route2 dn_route2 vss {wire_ff*cspread*1e-15}
Cw_dn_decode2_mid dn_decode2_mid vss {wire_ff*cspread*1e-15}
Cw_up_trim2 up_trim2 vss {wire_ff*cspread*1e-15}
Cw_dn_trim2 dn_trim2 vss {wire_ff*cspread*1e-15}
Cw_up_route3_n up_route3_n vss {wire_ff*cspread*1e-15}
Cw_up_route3 up_route3 vss {wire_ff*cspread*1e-15}
Cw_up_decode3_mid up_decode3_mid vss {wire_ff*cspread*1e-15}
Cw_dn_route3_n dn_route3_n vss {wire_ff*cspread*1e-15}
Cw_dn_route3 dn_route3 vss {wire_ff*cspread*1e-15}
Cw_dn_decode3_mid dn_decode3_mid vss {wire_ff*cspread*1e-15}
Cw_up_trim3 up_trim3 vss {wire_ff*cspread*1e-15}
Cw_dn_trim3 dn_trim3 vss {wire_ff*cspread*1e-15}
Cw_up_route4_n up_route4_n vss {wire_ff*cspread*1e-15}
Cw_up_route4 up_route4 vss {wire_ff*cspread*1e-15}
Cw_up_decode4_mid up_decode4_mid vss {wire_ff*cspread*1e-15}
Cw_dn_route4_n dn_route4_n vss {wire_ff*cspread*1e-15}
Cw_dn_route4 dn_route4 vss {wire_ff*cspread*1e-15}
Cw_dn_decode4_mid dn_decode4_mid vss {wire_ff*cspread*1e-15}
Cw_up_trim4 up_trim4 vss {wire_ff*cspread*1e-15}
Cw_dn_trim4 dn_trim4 vss {wire_ff*cspread*1e-15}
Cw_en_n en_n vss {wire_ff*cspread*1e-15}
Cw_up_switch_n up_switch_n vss {wire_ff*cspread*1e-15}
Cw_up_on_mid up_on_mid vss {wire_ff*cspread*1e-15}
Cw_up_steer_n up_steer_n vss {wire_ff*cspread*1e-15}
Cw_up_off_mid up_off_mid vss {wire_ff*cspread*1e-15}
Cw_dn_switch dn_switch vss {wire_ff*cspread*1e-15}
Cw_dn_on_mid dn_on_mid vss {wire_ff*cspread*1e-15}
Cw_dn_steer dn_steer vss {wire_ff*cspread*1e-15}
Cw_dn_off_mid dn_off_mid vss {wire_ff*cspread*1e-15}
.ends cp
