* refbuf, behavioural stand-in for the first closed loop (bench only)
.subckt refbuf refin ref refp refn clk_ref vdd vss
abridge [refin] [dref] tologic
.model tologic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
ainv dref drefn inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aout [dref dref drefn dref] [refp ref refn clk_ref] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends refbuf
