* Reference buffer
.subckt refbuf refin ref refp refn clk_ref vdd vss

* input stage
Ninput_p refin_n refin vdd vdd pmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ sharpens the 50 ps input edge
Ninput_n refin_n refin vss vss nmos_lvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ drives the larger refp and refn stages

* refn through two inverters
Nrefn_first_p refn_mid refin_n vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ sets the refn crossing about 11 ps after refp
Nrefn_first_n refn_mid refin_n vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nrefn_drive_p refn refn_mid vdd vdd pmos_lvt l=40n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ rising refn is outside the select window
Nrefn_drive_n refn refn_mid vss vss nmos_lvt l=60n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ weak on purpose, a slow fall like the starved s4p

* refp through a pass gate and one inverter
* The always-on pass gate stands in for the second inverter of the refn path, so both outputs
* leave after two stages.
Nrefp_pass_n refp_mid vdd refin_n vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ two fins drive the 5-fin refp driver
Nrefp_pass_p refp_mid vss refin_n vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}
Nrefp_drive_p refp refp_mid vdd vdd pmos_lvt l=40n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ rises in about 22 ps into the mux and 16 delay fins, like s4n
Nrefp_drive_n refp refp_mid vss vss nmos_lvt l=40n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* ref through a copy of fb's path
* fb leaves the ring node s4n through the tap buffer and the divider's fb gate, so ref leaves refp through
* the same cells with the same loads. The detector then balances where refp and the ring's own edge
* coincide, which is the injected cycle's null, and the trim is left to mismatch.
xtap refn refp tap_p tap_n vdd vss tapbuf $ the divider's tap buffer xb4, refn and refp in place of s4p and s4n
Ntap_load_p tap_load tap_n vdd vdd pmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ the divider's other ck gates, 3 p fins
Ntap_load_n tap_load tap_n vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ and 3 n fins
Nref_bar_n1 ref_bar tap_n ref_node1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ the fb gate, timed input on top
Nref_bar_n2 ref_node1 vdd vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ hold, always high here
Nref_bar_p1 ref_bar tap_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Nref_bar_p2 ref_bar vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ off, kept for the gate's output load
Nref_p ref ref_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ the fb driver
Nref_n ref ref_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)}

* clk_ref
Nclock_p clk_ref refin_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ drives about 2 fins
Nclock_n clk_ref refin_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* wire loads
Cw_refin_n refin_n vss {wire_ff*cspread*1e-15}
Cw_refn_mid refn_mid vss {wire_ff*cspread*1e-15}
Cw_refn refn vss {wire_ff*cspread*1e-15}
Cw_refp_mid refp_mid vss {wire_ff*cspread*1e-15}
Cw_refp refp vss {wire_ff*cspread*1e-15}
Cw_tap_p tap_p vss {wire_ff*cspread*1e-15}
Cw_tap_n tap_n vss {wire_ff*cspread*1e-15}
Cw_tap_load tap_load vss {wire_ff*cspread*1e-15}
Cw_ref_bar ref_bar vss {wire_ff*cspread*1e-15}
Cw_ref_node1 ref_node1 vss {wire_ff*cspread*1e-15}
Cw_ref ref vss {wire_ff*cspread*1e-15}
Cw_clk_ref clk_ref vss {wire_ff*cspread*1e-15}
.ends refbuf
