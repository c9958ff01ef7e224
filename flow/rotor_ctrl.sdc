# ==============================================================================
# rotor_ctrl.sdc                 Clocks, crossings and I/O of rotor_ctrl
# ==============================================================================

current_design rotor_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set clk_period     8.0
set io_fraction    0.2

# The band search can run the drawn ring at its top band at the fast corner,
# 7.9 GHz, over the smallest modulus N = 20 and the TSPC divide by 4:
# 4 * 20 / 7.9 GHz = 10.13 ns, taken down to 10.12 ns.
set fb_period      10.12

create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name fb_div4 -period $fb_period  [get_ports fb_div4]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

set io_delay [expr {$clk_period * $io_fraction}]

set ref_inputs [get_ports {rst_n reg_address* reg_write reg_write_data*}]
set_input_delay  $io_delay -clock ref_clk $ref_inputs
set_input_delay  $io_delay -clock ref_clk [get_ports in_window]
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_load         0.01                     [all_outputs]

# ------------------------------------------------------------------------------
# Gray counts across the domains
# ------------------------------------------------------------------------------

# A Gray count may cross only if its bits arrive within one period of the
# faster clock, so these paths keep a max delay and drop only their hold check.
# They are named by the first-stage pins, because synthesis merges the top
# Gray bit with the binary count's top bit and renames its source flop.
set fb_gray_stage  [get_pins u_fb_sync.meta*/D]
set ref_gray_stage [get_pins u_ref_sync.meta*/D]

set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fb_div4] -to $fb_gray_stage
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks ref_clk] -to $ref_gray_stage
set_false_path -hold -from [get_clocks fb_div4] -to $fb_gray_stage
set_false_path -hold -from [get_clocks ref_clk] -to $ref_gray_stage

# ------------------------------------------------------------------------------
# Single-bit synchronisers
# ------------------------------------------------------------------------------

set_false_path -from [get_clocks fb_div4] -to [get_pins u_trip_sync.meta*/D]
set_false_path -from [get_ports in_window] -to [get_pins u_window_sync.meta*/D]

# ------------------------------------------------------------------------------
# Asynchronous paths out of the fb_div4 domain
# ------------------------------------------------------------------------------

# A watchdog trip forces preset, hold and the status outputs with no clock,
# because the reference may be gone. Nothing samples it on ref_clk.
set_false_path -from [get_clocks fb_div4] -to [get_ports {preset hold lock loss_of_lock}]

# ------------------------------------------------------------------------------
# Reset of the fb_div4 domain
# ------------------------------------------------------------------------------

# rst_n reaches the fb_div4 domain only at its reset synchroniser, whose first
# flop may resolve late after a release near an fb_div4 edge. That release is
# asynchronous by design, and the synchroniser's output is timed to the rest
# of the domain as a recovery and removal path on fb_div4.
set_false_path -from [get_ports rst_n] -to [get_cells u_fb_reset_sync.*]
