# ==============================================================================
# rebec_ctrl.sdc  sequencer constraints, ps and fF
# ==============================================================================

current_design rebec_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# clk_div is the ring divided by 8. Band 0 reaches 7.9 GHz at ff_cold with
# vctrl at the window's low end, so the counter must run at 1 GHz during the
# band search, far above the 250 to 333 MHz of lock.
set ref_period 3000
set div_period 1000

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]
set_clock_uncertainty -setup 50 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set register_inputs [get_ports {reg_we reg_addr* reg_wdata*}]
set io_delay        [expr {0.2 * $ref_period}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $register_inputs
set_input_delay  $io_delay -clock clk_ref $register_inputs
set_output_delay $io_delay -clock clk_ref [all_outputs]
set_load 2 [all_outputs]

# The reset is released through a two-flop synchroniser in each domain, and
# the monitor flags are sampled by their own synchronisers.
set_false_path -from [get_ports {rst_n vlow vhigh}]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Every crossing ends in the first flop of a two-flop synchroniser, or on the
# outputs' gates from the reference watch. The Gray counts need their bits to
# arrive in order: clk_div's count within half a clk_ref period (the sampler
# works on the falling edge), clk_ref's two-bit count within a clk_div period.
# The parked flag, the lost flag and the gated outputs are held for many
# cycles, so these bounds cover them too. Hold across the crossings is cut.
set_max_delay [expr {$ref_period / 2}] -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_max_delay $div_period               -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
