* MIST-QUAD divider: select window, fb edge and fb_slow from the ring phases
.subckt divider ck ring_p ring_n ck_count ref nsel1 nsel0 inj_en sel seln fb fb_slow vdd vss

* restart request, ref falling edge
* Negative-edge TSPC, request_bar = not inj_en. The restart flops are rvt
* because their outputs float for half a ref period.
Nrequest_data_n request_stack1 inj_en vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum, 250 MHz
Nrequest_clock_n request_stage1 ref request_stack1 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nrequest_data_p request_stage1 inj_en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nrequest_pre request_stage2 ref vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nrequest_eval request_stage2 request_stage1 request_stack2 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nrequest_head request_stack2 ref vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nrequest_down request_bar request_stage2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nrequest_clock request_bar ref request_stack3 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nrequest_up request_stack3 request_stage2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum

* armed, ref rising edge
Narmed_data_p armed_stack1 request_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Narmed_clock_p armed_stage1 ref armed_stack1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Narmed_data_n armed_stage1 request_bar vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Narmed_pre armed_stage2 ref vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Narmed_eval armed_stage2 armed_stage1 armed_stack2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Narmed_foot armed_stack2 ref vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Narmed_up armed armed_stage2 vdd vdd pmos_rvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ release edge, 8 fins of load
Narmed_clock armed ref armed_stack3 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Narmed_down armed_stack3 armed_stage2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum

* force = request and not armed
Nforce_p1 force_stack request_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ two-stack, drives the resets
Nforce_p2 force armed force_stack vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ two-stack
Nforce_n1 force request_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nforce_n2 force armed vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ release edge, ahead of the first ck_count

* divide by 2 at full rate
Nhalf_data_p half_stack1 half vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ 4 GHz stage 1
Nhalf_clock_p half_stage1 ck_count half_stack1 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ 4 GHz stage 1
Nhalf_data_n half_stage1 half vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhalf_pre half_stage2 ck_count vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ precharge only
Nhalf_eval half_stage2 half_stage1 half_stack2 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ fast evaluate
Nhalf_foot half_stack2 ck_count vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ fast evaluate
Nhalf_up half half_stage2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ drives 20 fins of clock
Nhalf_clock half ck_count half_stack3 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ drives 20 fins of clock
Nhalf_down half_stack3 half_stage2 vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ drives 20 fins of clock
Nhalf_reset half force vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ ck_count is low while forced

* divide by 6, 7 or 8 at half rate
* Four inverting TSPC flops, so count1 and count3 hold the inverted Johnson
* bits. The feedback is self-correcting in every mode. The forced state 0110
* is in every cycle and is the only one with count1 and count2 high.
Ncount0_data_p count0_stack1 count_next vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum, 2 GHz
Ncount0_clock_p count0_stage1 half count0_stack1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount0_data_n count0_stage1 count_next vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount0_pre count0_stage2 half vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount0_eval count0_stage2 count0_stage1 count0_stack2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount0_foot count0_stack2 half vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount0_up count0 count0_stage2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount0_clock count0 half count0_stack3 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount0_down count0_stack3 count0_stage2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount0_reset count0 force vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ half is low while forced

Ncount1_data_p count1_stack1 count0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_clock_p count1_stage1 half count1_stack1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_data_n count1_stage1 count0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_pre count1_stage2 half vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_eval count1_stage2 count1_stage1 count1_stack2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_foot count1_stack2 half vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_up count1 count1_stage2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_clock count1 half count1_stack3 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_down count1_stack3 count1_stage2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount1_set1 count1_set request_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ on only while forced
Ncount1_set2 count1 armed count1_set vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ on only while forced

Ncount2_data_p count2_stack1 count1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_clock_p count2_stage1 half count2_stack1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_data_n count2_stage1 count1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_pre count2_stage2 half vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_eval count2_stage2 count2_stage1 count2_stack2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_foot count2_stack2 half vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_up count2 count2_stage2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_clock count2 half count2_stack3 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_down count2_stack3 count2_stage2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_set1 count2_set request_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ on only while forced
Ncount2_set2 count2 armed count2_set vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ on only while forced

Ncount3_data_p count3_stack1 count2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_clock_p count3_stage1 half count3_stack1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_data_n count3_stage1 count2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_pre count3_stage2 half vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_eval count3_stage2 count3_stage1 count3_stack2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_foot count3_stack2 half vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_up count3 count3_stage2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_clock count3 half count3_stack3 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_down count3_stack3 count3_stage2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount3_reset count3 force vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum

* count feedback
* count_next = not (count3 (count1 + nsel1 + nsel0) + count2_bar (count0 + nsel1_bar))
Ncount2_bar_p count2_bar count2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ncount2_bar_n count2_bar count2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnsel1_bar_p nsel1_bar nsel1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Nnsel1_bar_n nsel1_bar nsel1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Nnext_n1 count_next count3 next_node1 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnext_n2 next_node1 count1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnext_n3 next_node1 nsel1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Nnext_n4 next_node1 nsel0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Nnext_n5 count_next count2_bar next_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnext_n6 next_node2 count0 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnext_n7 next_node2 nsel1_bar vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Nnext_p1 next_node3 count3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnext_p2 next_node4 count1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnext_p3 next_node5 nsel1 next_node4 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Nnext_p4 next_node3 nsel0 next_node5 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Nnext_p5 count_next count2_bar next_node3 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnext_p6 next_node6 count0 next_node3 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nnext_p7 count_next nsel1_bar next_node6 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static

* last ring cycle of N
Ngate_next_p1 gate_next half vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_next_p2 gate_next count1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_next_p3 gate_next count2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_next_n1 gate_next count2 gate_node1 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ latest input on top
Ngate_next_n2 gate_node1 count1 gate_node2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_next_n3 gate_node2 half vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum

* gate register, full rate
Ngate_data_p gate_stack1 gate_next vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_clock_p gate_stage1 ck_count gate_stack1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_data_n gate_stage1 gate_next vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_pre gate_stage2 ck_count vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_eval gate_stage2 gate_stage1 gate_stack2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_foot gate_stack2 ck_count vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_up gate gate_stage2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_clock gate ck_count gate_stack3 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_down gate_stack3 gate_stage2 vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ngate_reset gate force vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ clears a stale window before release

* window enable = gate and armed, settled 3/8 of a cycle before the window
Ngate_bar_p gate_bar gate vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ also clocks fb_slow
Ngate_bar_n gate_bar gate vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ also clocks fb_slow
Narmed_bar_p armed_bar armed vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Narmed_bar_n armed_bar armed vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ static
Nenable_p1 enable_stack gate_bar vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ not timed
Nenable_p2 window_enable armed_bar enable_stack vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ not timed
Nenable_n1 window_enable gate_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nenable_n2 window_enable armed_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum

* ring pair input, switching where s1p and s1n cross
* The pair's rising edges are fast and its starved falling edges slow. The
* latch lets the leading rising edge flip both sides, so pair_b is high from
* 3T/8 before to T/8 after the replaced edge with no duty error. The input
* devices load s1p and s1n exactly as a tap buffer does.
Npair_a_n1 pair_a ring_p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ split like the tap buffer's input, 2 fins in all
Npair_a_n2 pair_a ring_p vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_a_p1 pair_a ring_p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_a_p2 pair_a ring_p vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_b_n1 pair_b ring_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_b_n2 pair_b ring_n vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_b_p1 pair_b ring_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_b_p2 pair_b ring_n vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_keep_a_n pair_a pair_b vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ half the input pair, so a slow fall can't hold it
Npair_keep_a_p pair_a pair_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_keep_b_n pair_b pair_a vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}
Npair_keep_b_p pair_b pair_a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)}

* select window
* open_bar = not (pair_b window_enable + force)
* The window runs while pair_b is high. Its length must not pass half a period:
* an early reference clamped at a longer window's opening would see the mux hand
* back to a fallen s4n at the close, and the phase reset would land there.
Nopen_n1 open_bar pair_b open_node1 vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ opening edge, on top
Nopen_n2 open_node1 window_enable vss vss nmos_lvt l=20n nfin=3 delvtrand={agauss(0,sigma_vt,1)} $ two-stack
Nopen_n3 open_bar force vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ forced window, not timed
Nopen_p1 open_node2 pair_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ closing edge, 2 fins so the window ends near T/4 now that the stage 1 copy loads s4p
Nopen_p2 open_node2 window_enable vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ not timed
Nopen_p3 open_bar force open_node2 vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ series with closing edge, as wide

* sel and seln
* sel has one stage and seln two, so the sel inverter is kept at one fin
* against a fast seln pair. This holds the skew near 2 ps at every corner.
Nsel_p sel open_bar vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slowed to match seln
Nsel_n sel open_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slowed to match seln
Nseln_mid_p seln_mid open_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ fast first stage
Nseln_mid_n seln_mid open_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ fast first stage
Nseln_p seln seln_mid vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ 4 fins of mux gates
Nseln_n seln seln_mid vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ 4 fins of mux gates

* fb request, open while ck is low
* fb ends on ck falling. Ending it on ck_count cut the first fb after a restart to
* a runt, because a reference injected early in the window brings s2p, and with it
* ck_count, forward. hold is set by the window enable and stays set until a ck high
* phase has passed with it (done), so gate can fall inside the pulse. A reference
* far ahead of the window can swallow the ring's own edge there, and the request
* then waits for the next ck edge. A missing fb would make the detector pair every
* later reference edge with the wrong fb.
* hold_bar = not ((window_enable + hold) done_bar) while ck is low
Nck_bar_p ck_bar ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nck_bar_n ck_bar ck vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhold_in_p1 hold_in_node1 window_enable hold_in_node3 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhold_in_p2 hold_in_node3 hold vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhold_in_p3 hold_in_node1 done_bar vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ clears hold after fb
Nhold_in_p4 hold_bar ck hold_in_node1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ open, ck low
Nhold_in_n4 hold_bar ck_bar hold_in_node2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ open, ck low
Nhold_in_n3 hold_in_node2 done_bar hold_in_node4 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhold_in_n1 hold_in_node4 window_enable vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhold_in_n2 hold_in_node4 hold vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhold_p hold hold_bar vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhold_n hold hold_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nhold_keep_p1 hold_keep_node1 hold vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper
Nhold_keep_p2 hold_bar ck_bar hold_keep_node1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, ck high
Nhold_keep_n2 hold_bar ck hold_keep_node2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, ck high
Nhold_keep_n1 hold_keep_node2 hold vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper

* done = hold, open while ck is high
Ndone_in_p1 done_in_node1 hold vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ndone_in_p2 done_bar ck_bar done_in_node1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ open, ck high
Ndone_in_n2 done_bar ck done_in_node2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ open, ck high
Ndone_in_n1 done_in_node2 hold vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ndone_p done done_bar vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ndone_n done done_bar vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Ndone_keep_p1 done_keep_node1 done vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper
Ndone_keep_p2 done_bar ck done_keep_node1 vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, ck low
Ndone_keep_n2 done_bar ck_bar done_keep_node2 vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, ck low
Ndone_keep_n1 done_keep_node2 done vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper

* fb = ck and hold
Nfb_bar_n1 fb_bar ck fb_node1 vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ timed edge, on top
Nfb_bar_n2 fb_node1 hold vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ two-stack
Nfb_bar_p1 fb_bar ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nfb_bar_p2 fb_bar hold vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nfb_p fb fb_bar vdd vdd pmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ PFD and sampler, 4 fins
Nfb_n fb fb_bar vss vss nmos_lvt l=20n nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ PFD and sampler, 4 fins

* fb's copy of ref's other gates
* ref also clocks the restart flops here and the detector's enable flop, so fb carries the same gates
* to keep the two drivers' delays equal at every corner.
Nfb_load_rvt_n fb_load_rvt fb vss vss nmos_rvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ four rvt n gates on ref
Nfb_load_rvt_p fb_load_rvt fb vdd vdd pmos_rvt l=20n nfin=4 delvtrand={agauss(0,sigma_vt,1)} $ four rvt p gates on ref
Nfb_load_lvt_n fb_load_lvt fb vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ the detector's en_arm gate
Nfb_load_lvt_p fb_load_lvt fb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ the detector's en_fire gate

* fb_slow, ripple divide by 8 of gate
* Static C2MOS toggles, because the later stages hold a state for tens of ns
* with a slow ring, and C2MOS does not race when a clock and its complement
* overlap. The first master holds only while gate is high, one ring cycle.
Nslow1_in_p1 slow1_in_node1 slow1_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow1_in_p2 slow1_master gate slow1_in_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master open, clock low
Nslow1_in_n2 slow1_master gate_bar slow1_in_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master open, clock low
Nslow1_in_n1 slow1_in_node2 slow1_bar vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow1_out_p1 slow1_out_node1 slow1_master vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow1_out_p2 slow1 gate_bar slow1_out_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave open, clock high
Nslow1_out_n2 slow1 gate slow1_out_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave open, clock high
Nslow1_out_n1 slow1_out_node2 slow1_master vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow1_slave_p slow1_bar slow1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ next stage clock
Nslow1_slave_n slow1_bar slow1 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ next stage clock
Nslow1_keep_p1 slow1_keep_node1 slow1_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave keeper
Nslow1_keep_p2 slow1 gate slow1_keep_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock low
Nslow1_keep_n2 slow1 gate_bar slow1_keep_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock low
Nslow1_keep_n1 slow1_keep_node2 slow1_bar vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave keeper

Nslow2_in_p1 slow2_in_node1 slow2_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow2_in_p2 slow2_master slow1 slow2_in_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master open, clock low
Nslow2_in_n2 slow2_master slow1_bar slow2_in_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master open, clock low
Nslow2_in_n1 slow2_in_node2 slow2_bar vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow2_master_p slow2_master_bar slow2_master vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow2_master_n slow2_master_bar slow2_master vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow2_hold_p1 slow2_hold_node1 slow2_master_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master keeper
Nslow2_hold_p2 slow2_master slow1_bar slow2_hold_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock high
Nslow2_hold_n2 slow2_master slow1 slow2_hold_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock high
Nslow2_hold_n1 slow2_hold_node2 slow2_master_bar vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master keeper
Nslow2_out_p1 slow2_out_node1 slow2_master vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow2_out_p2 slow2 slow1_bar slow2_out_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave open, clock high
Nslow2_out_n2 slow2 slow1 slow2_out_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave open, clock high
Nslow2_out_n1 slow2_out_node2 slow2_master vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow2_slave_p slow2_bar slow2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ next stage clock
Nslow2_slave_n slow2_bar slow2 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ next stage clock
Nslow2_keep_p1 slow2_keep_node1 slow2_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave keeper
Nslow2_keep_p2 slow2 slow1 slow2_keep_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock low
Nslow2_keep_n2 slow2 slow1_bar slow2_keep_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock low
Nslow2_keep_n1 slow2_keep_node2 slow2_bar vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave keeper

Nslow3_in_p1 slow3_in_node1 fb_slow vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow3_in_p2 slow3_master slow2 slow3_in_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master open, clock low
Nslow3_in_n2 slow3_master slow2_bar slow3_in_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master open, clock low
Nslow3_in_n1 slow3_in_node2 fb_slow vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow3_master_p slow3_master_bar slow3_master vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow3_master_n slow3_master_bar slow3_master vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow3_hold_p1 slow3_hold_node1 slow3_master_bar vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master keeper
Nslow3_hold_p2 slow3_master slow2_bar slow3_hold_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock high
Nslow3_hold_n2 slow3_master slow2 slow3_hold_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock high
Nslow3_hold_n1 slow3_hold_node2 slow3_master_bar vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ master keeper
Nslow3_out_p1 slow3_out_node1 slow3_master vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow3_out_p2 slow3 slow2_bar slow3_out_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave open, clock high
Nslow3_out_n2 slow3 slow2 slow3_out_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave open, clock high
Nslow3_out_n1 slow3_out_node2 slow3_master vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ minimum
Nslow3_slave_p fb_slow slow3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ 2-fin logic input
Nslow3_slave_n fb_slow slow3 vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ 2-fin logic input
Nslow3_keep_p1 slow3_keep_node1 fb_slow vdd vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave keeper
Nslow3_keep_p2 slow3 slow2 slow3_keep_node1 vdd pmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock low
Nslow3_keep_n2 slow3 slow2_bar slow3_keep_node2 vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ keeper on, clock low
Nslow3_keep_n1 slow3_keep_node2 fb_slow vss vss nmos_rvt l=20n nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ slave keeper

* wire loads
Cw_request_stage1 request_stage1 vss {wire_ff*cspread*1e-15}
Cw_request_stage2 request_stage2 vss {wire_ff*cspread*1e-15}
Cw_request_bar request_bar vss {wire_ff*cspread*1e-15}
Cw_armed_stage1 armed_stage1 vss {wire_ff*cspread*1e-15}
Cw_armed_stage2 armed_stage2 vss {wire_ff*cspread*1e-15}
Cw_armed armed vss {wire_ff*cspread*1e-15}
Cw_force force vss {wire_ff*cspread*1e-15}
Cw_half_stage1 half_stage1 vss {wire_ff*cspread*1e-15}
Cw_half_stage2 half_stage2 vss {wire_ff*cspread*1e-15}
Cw_half half vss {wire_ff*cspread*1e-15}
Cw_count0_stage1 count0_stage1 vss {wire_ff*cspread*1e-15}
Cw_count0_stage2 count0_stage2 vss {wire_ff*cspread*1e-15}
Cw_count0 count0 vss {wire_ff*cspread*1e-15}
Cw_count1_stage1 count1_stage1 vss {wire_ff*cspread*1e-15}
Cw_count1_stage2 count1_stage2 vss {wire_ff*cspread*1e-15}
Cw_count1 count1 vss {wire_ff*cspread*1e-15}
Cw_count2_stage1 count2_stage1 vss {wire_ff*cspread*1e-15}
Cw_count2_stage2 count2_stage2 vss {wire_ff*cspread*1e-15}
Cw_count2 count2 vss {wire_ff*cspread*1e-15}
Cw_count3_stage1 count3_stage1 vss {wire_ff*cspread*1e-15}
Cw_count3_stage2 count3_stage2 vss {wire_ff*cspread*1e-15}
Cw_count3 count3 vss {wire_ff*cspread*1e-15}
Cw_count2_bar count2_bar vss {wire_ff*cspread*1e-15}
Cw_nsel1_bar nsel1_bar vss {wire_ff*cspread*1e-15}
Cw_count_next count_next vss {wire_ff*cspread*1e-15}
Cw_gate_next gate_next vss {wire_ff*cspread*1e-15}
Cw_gate_stage1 gate_stage1 vss {wire_ff*cspread*1e-15}
Cw_gate_stage2 gate_stage2 vss {wire_ff*cspread*1e-15}
Cw_gate gate vss {wire_ff*cspread*1e-15}
Cw_armed_bar armed_bar vss {wire_ff*cspread*1e-15}
Cw_window_enable window_enable vss {wire_ff*cspread*1e-15}
Cw_pair_a pair_a vss {wire_ff*cspread*1e-15}
Cw_pair_b pair_b vss {wire_ff*cspread*1e-15}
Cw_open_bar open_bar vss {wire_ff*cspread*1e-15}
Cw_seln_mid seln_mid vss {wire_ff*cspread*1e-15}
Cw_sel sel vss {wire_ff*cspread*1e-15}
Cw_seln seln vss {wire_ff*cspread*1e-15}
Cw_ck_bar ck_bar vss {wire_ff*cspread*1e-15}
Cw_hold_bar hold_bar vss {wire_ff*cspread*1e-15}
Cw_hold hold vss {wire_ff*cspread*1e-15}
Cw_done_bar done_bar vss {wire_ff*cspread*1e-15}
Cw_done done vss {wire_ff*cspread*1e-15}
Cw_fb_bar fb_bar vss {wire_ff*cspread*1e-15}
Cw_fb fb vss {wire_ff*cspread*1e-15}
Cw_fb_load_rvt fb_load_rvt vss {wire_ff*cspread*1e-15}
Cw_fb_load_lvt fb_load_lvt vss {wire_ff*cspread*1e-15}
Cw_gate_bar gate_bar vss {wire_ff*cspread*1e-15}
Cw_slow1_master slow1_master vss {wire_ff*cspread*1e-15}
Cw_slow1 slow1 vss {wire_ff*cspread*1e-15}
Cw_slow1_bar slow1_bar vss {wire_ff*cspread*1e-15}
Cw_slow2_master slow2_master vss {wire_ff*cspread*1e-15}
Cw_slow2_master_bar slow2_master_bar vss {wire_ff*cspread*1e-15}
Cw_slow2 slow2 vss {wire_ff*cspread*1e-15}
Cw_slow2_bar slow2_bar vss {wire_ff*cspread*1e-15}
Cw_slow3_master slow3_master vss {wire_ff*cspread*1e-15}
Cw_slow3_master_bar slow3_master_bar vss {wire_ff*cspread*1e-15}
Cw_slow3 slow3 vss {wire_ff*cspread*1e-15}
Cw_fb_slow fb_slow vss {wire_ff*cspread*1e-15}

.ends divider
