* divider, behavioural stand-in for the first closed loop (bench only, divides by 16 whatever nsel says)
.subckt divider ck ck_open ck_close ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd vss
abridge [ck ck_open ck_close ref inj_en] [dck dopen dclose dref dinj] tologic
.model tologic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12)
.model toggle d_tff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12)
.model and2 d_and(rise_delay=5e-12 fall_delay=5e-12)
.model and3 d_and(rise_delay=5e-12 fall_delay=5e-12)
.model or2 d_or(rise_delay=1e-12 fall_delay=1e-12)
.model nor4 d_nor(rise_delay=1e-12 fall_delay=1e-12)
alow dlow tielow
.model tielow d_pulldown
ahigh dhigh tiehigh
.model tiehigh d_pullup

* restart on a reference edge
arefb dref drefb inverter
aa1 dinj drefb dlow dlow da1 da1b flop
aa2 da1 dref dlow dlow da2 da2b flop
aforce [da1 da2b] dforce and2

* count of window closes, zero in the last ring cycle of 16
at0 dhigh dclose dlow dforce dc0 dc0b toggle
at1 dhigh dc0b dlow dforce dc1 dc1b toggle
at2 dhigh dc1b dlow dforce dc2 dc2b toggle
at3 dhigh dc2b dlow dforce dc3 dc3b toggle
agate [dc0 dc1 dc2 dc3] dgate nor4

* window, forced window and feedback edge
awin [dopen dgate da2] dwin and3
asel [dwin dforce] dsel or2
aseln dsel dseln inverter
afb [dck dwin] dfb and2

* fb_slow: the window count divided by 8
as0 dhigh dgate dlow dlow ds0 ds0b toggle
as1 dhigh ds0b dlow dlow ds1 ds1b toggle
as2 dhigh ds1b dlow dlow ds2 ds2b toggle

aout [dsel dseln dfb ds2] [sel seln fb fb_slow] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends divider
