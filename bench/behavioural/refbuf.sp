* refbuf, behavioural stand-in for the first closed loop (bench only)
.subckt refbuf refin ref refp refn clk_ref vdd vss
bp refp 0 v={vdd/2*(1 + tanh(40*(v(refin) - vdd/2)))}
bn refn 0 v={vdd/2*(1 - tanh(40*(v(refin) - vdd/2)))}
bc clk_ref 0 v={vdd/2*(1 + tanh(40*(v(refin) - vdd/2)))}
* ref lags refp by one output buffer, as fb does behind its tap buffer
rd refp refd 10k
cd refd 0 1.5f
br ref 0 v={vdd/2*(1 + tanh(40*(v(refd) - vdd/2)))}
.ends refbuf
