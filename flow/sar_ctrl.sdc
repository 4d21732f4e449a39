#------------------------------------------------------------------------------
# sar_ctrl.sdc   Clocks, port delays and derates of sar_ctrl
#------------------------------------------------------------------------------
current_design sar_ctrl

#------------------------------------------------------------------------------
# clocks
#------------------------------------------------------------------------------
create_clock -name clk -period 125.0 [get_ports clk]

# The comparator strobe clkc is clk gated by clk_en, a falling-edge register,
# and the RTL holds no clock-gating cell. The generated clock sits on the
# output port so that the gate is timed as a clock gate and cmp can be
# referred to the strobe that launches it.
create_generated_clock -name clkc -source [get_ports clk] -combinational \
    [get_ports clkc]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

#------------------------------------------------------------------------------
# derates
#------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

#------------------------------------------------------------------------------
# drivers and loads
#------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# The switch drivers, the sampling switches and the comparator clock input sit
# beside the logic, about 20 fF with their wiring.
set_load 0.02 [all_outputs]

#------------------------------------------------------------------------------
# inputs
#------------------------------------------------------------------------------
# cmp comes from the comparator's output latch, which decides at most 40 ns
# after the strobe (ss_cold) and holds until the next strobe. It is registered
# on the falling edge, 62.5 ns after the strobe.
set_input_delay -clock clkc -max 40.0 [get_ports cmp]
set_input_delay -clock clkc -min 0.5  [get_ports cmp]

# rst_n only clears the reset synchronizer, and its release is synchronized
# there. The net keeps a bound and has no removal check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

#------------------------------------------------------------------------------
# outputs
#------------------------------------------------------------------------------
# The switches change on the falling edge and the DAC and references must
# settle for 55 ns before the next strobe, so the logic and its output wiring
# get 7.5 ns of the low half-period. The rising-edge outputs (data, valid,
# trim and the calibration flags) are read by logic on the same clock and
# keep the same budget.
set data_outputs [get_ports {smp smp_cal swp[*] swn[*] swh trim[*] data[*] valid
                              cal_done cal_flag}]
set_output_delay -clock clk -max 55.0 $data_outputs
set_output_delay -clock clk -min 0.0  $data_outputs
