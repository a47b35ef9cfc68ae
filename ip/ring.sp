* ring: four stages crossed at the end, a live mux in stage 1 and a copy of stage 1 beside them
.subckt ring refp refn sel seln vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ratio=2
X1 s4n s4p refp refn sel seln s1p s1n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}

* dummy muxes hold the feedback path, inputs on the rails
X2 s1p s1n vss vdd vss vdd s2p s2n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
X3 s2p s2n vss vdd vss vdd s3p s3n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
X4 s3p s3n vss vdd vss vdd s4p s4n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}

* stage 1 copy, mux inputs swapped
* It takes refp and refn while sel is low and s4n and s4p while sel is high, so each pair drives one stage
* input through an on pass gate in both states. Its outputs carry only their wire load, because the input
* edges are over before they move. It is placed last to keep the mismatch draws of stages 1 to 4.
X1c refp refn s4n s4p sel seln c1p c1n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
.ends ring
