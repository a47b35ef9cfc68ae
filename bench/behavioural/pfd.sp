* pfd, behavioural stand-in for the first closed loop (bench only)
.subckt pfd ref fb en up upb dn dnb bb near vdd vss
abridge [ref fb en] [dref dfb den] tologic
.model tologic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)

* enable taken on ref falling
ainv dref drefb inverter
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aen den drefb dset0 dclr0 denq denqb flop
adff1 dhigh dref dset0 drst dup dupb flop
adff2 dhigh dfb dset0 drst ddn ddnb flop
aand [dup ddn] drstraw andgate
anor [drstraw denqb] drst orgate
.model andgate d_and(rise_delay=30e-12 fall_delay=1e-12)
.model orgate d_or(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=5e-12)
asampler dfb dref dset0 dclr0 dbb dbbn flop
ahigh dhigh tiehigh
.model tiehigh d_pullup
alow dset0 tielow
.model tielow d_pulldown
aclr dclr0 tielow2
.model tielow2 d_pulldown
aout [dup dupb ddn ddnb dbb] [up upb dn dnb bb] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
rnear near vdd 1k
.ends pfd
