* mist_quad: top level of the quadrature MDLL
.subckt mist_quad vdd vss refin ck0 ck90 ck180 ck270 ring_en preset psel cp_en inj_en band3 band2 band1 band0 icp1 icp0 nsel1 nsel0 trim5 trim4 trim3 trim2 trim1 trim0 clk_ref fb_slow bb near
xrefbuf refin ref refp refn clk_ref vdd vss refbuf

* oscillator
xring refp refn sel seln vctrl band3 band2 band1 band0 ring_en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ring
rgnd vssr vss {1*rspread} $ ground-routing estimate of the ring's own ground
Cw_vssr vssr vss {wire_ff*cspread*1e-15}

* every ring node sees one buffer
xb1p s1p ck0 vdd vss outbuf
xb3p s3p ck90 vdd vss outbuf
xb1n s1n ck180 vdd vss outbuf
xb3n s3n ck270 vdd vss outbuf
xb2p s2p t2p vdd vss outbuf
xb2n s2n t2n vdd vss outbuf
xb4p s4p t4p vdd vss outbuf
xb4n s4n t4n vdd vss outbuf

* divider, detector, pump and filter
xdiv t4n t2n t2p ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd vss divider
xpfd ref fb cp_en up upb dn dnb bb near vdd vss pfd
xcp up upb dn dnb cp_en icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 vctrl vdd vss cp
xlf vctrl preset psel vdd vssr lf
.ends mist_quad
