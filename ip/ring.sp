* ring: four stages, crossed at the end; only stage 1 has a live mux
.subckt ring refp refn sel seln vctrl band3 band2 band1 band0 en s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vssr ratio=2
X1 s4n s4p refp refn sel seln s1p s1n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}

* dummy muxes hold the feedback path, inputs on the rails
X2 s1p s1n vss vdd vss vdd s2p s2n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
X3 s2p s2n vss vdd vss vdd s3p s3n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
X4 s3p s3n vss vdd vss vdd s4p s4n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}

* stage 1 copy with its mux inputs swapped
* While sel is high it takes s4n and s4p off stage 1, and while sel is low refp and refn, so both pairs
* see one stage input through an on pass gate at all times. Its outputs carry only their wire load,
* because the input edges are over before the outputs move: a delay inverter pair on each output moved
* the window's s4n edge by under 0.01 ps (ring mux load bench, ff). It is placed last so that stages 1
* to 4 keep their mismatch draws.
* The copy's delay gates sit at refp's low level until the window opens and then share charge with s4n,
* which is still on its starved fall, so s4n's edge in the window comes 0.5 ps late at tt and 0.95 ps at ff.
X1c refp refn s4n s4p sel seln c1p c1n vctrl band3 band2 band1 band0 en vdd vss vssr ring_stage ratio={ratio}
.ends ring
