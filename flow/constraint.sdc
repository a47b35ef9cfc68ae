# MIST-QUAD control logic, in ps and fF as the asap7 Liberty
current_design mist_quad_ctrl

set period 4000
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 50 [get_clocks clk_ref]
set_clock_uncertainty -hold 20 [get_clocks clk_ref]

# drive and load
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports clk_ref]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the clk_ref port and not from the registers' mean clock arrival. The analog
# blocks take the reference edge straight from the reference buffer, so the logic's tree latency is
# part of every output's delay to them.

# Asynchronous inputs. Each one enters a two-flop synchroniser (rst_n through its asynchronous clear),
# so it only needs a bound on the wire into the first stage, and no hold check. The zero input delay only
# gives the ports a clock for check_setup, since the max delay replaces the setup check.
set asynchronous [get_ports {rst_n fb_slow near bb}]
set_input_delay -clock clk_ref 0 $asynchronous
set_max_delay 1000 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# register port, written by a host on clk_ref
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -max 1600 $host_inputs
set_input_delay -clock clk_ref -min 50 $host_inputs

set host_outputs [get_ports {reg_rdata[*] locked lost cal_done cal_fail nsel_err}]
set_output_delay -clock clk_ref -max 1600 $host_outputs
set_output_delay -clock clk_ref -min 0 $host_outputs

# The PFD takes cp_en, and the divider takes inj_en, on the reference's falling edge, so both have half a
# cycle. The 500 ps covers the wire to the block and its flip-flop's setup.
set falling_edge [get_ports {cp_en inj_en}]
set_output_delay -clock clk_ref -clock_fall -max 500 $falling_edge
set_output_delay -clock clk_ref -clock_fall -min 0 $falling_edge

# static codes into the ring, pump, filter and divider
set codes [get_ports {ring_en preset psel band[*] icp[*] nsel[*] trim[*]}]
set_output_delay -clock clk_ref -max 1000 $codes
set_output_delay -clock clk_ref -min 0 $codes
