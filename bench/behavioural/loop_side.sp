* mist_quad for the loop bench's pre-run: the top level's pump and filter alone, with the detector's outputs
* held at rest, so that they settle from power-up at a coarse step while nothing switches (bench only)
.subckt mist_quad vdd vss refin ck0 ck90 ck180 ck270 ring_en preset psel cp_en inj_en band3 band2 band1 band0 icp1 icp0 nsel1 nsel0 trim5 trim4 trim3 trim2 trim1 trim0 clk_ref fb_slow bb near
* the top level's first lines, in its order, so that their mismatch draws are the same
xcp up upb dn dnb cp_en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd vss cp
xlf vctrl preset psel vdd vssr lf
rgnd vssr vss {1*rspread}
Cw_vssr vssr vss {wire_ff*cspread*1e-15}

* detector at rest
vup_rest up vss 0
vupb_rest upb vdd 0
vdn_rest dn vss 0
vdnb_rest dnb vdd 0

* the ports the pre-run leaves open
rck0 ck0 vss 1k
rck90 ck90 vss 1k
rck180 ck180 vss 1k
rck270 ck270 vss 1k
rclk_ref clk_ref vss 1k
rfb_slow fb_slow vss 1k
rbb bb vss 1k
rnear near vss 1k
.ends mist_quad
