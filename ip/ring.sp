* ring: four stages, crossed at the end; only stage 1 has a live mux
.subckt ring refp refn sel seln vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ratio=2
X1 s4n s4p refp refn sel seln s1p s1n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}

* dummy muxes hold the feedback path, inputs on the rails
X2 s1p s1n vss vdd vss vdd s2p s2n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
X3 s2p s2n vss vdd vss vdd s3p s3n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
X4 s3p s3n vss vdd vss vdd s4p s4n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
.ends ring
