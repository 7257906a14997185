# ============================================================================
# constraint.sdc        encoder clock, ports and derate
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 20.0 [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads of the ramp testbenches
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {rst_n pd}]
set_load 0.0023 [all_outputs]

# The slices' output inverters are not kit cells. Their delay is inside the
# measured input delays below, so only their edge rate is given here.
set_input_transition 0.2 [get_ports {therm[*]}]

# ----------------------------------------------------------------------------
# Thermometer inputs
# ----------------------------------------------------------------------------

# Slice output edges at the encoder's pins, worst of the five corners in the
# ramp testbench with this flow's routed netlist (signoff sim
# signoff/atrex.toml ramp --corner tt,ss_cold,sf_cold,ff_hot,fs_hot,
# extracted array): the latest decision after CLK rising, 2.939 ns at
# ss_cold, and the earliest reset after CLK falling, 0.855 ns at ff_hot.
set t_decide 2.94
set t_reset  0.85

# The input register captures on CLK falling. Setup counts from the rising
# edge that fires the latches, and hold from the falling edge that resets
# them, so the hold check is not half a cycle too easy.
set therm [get_ports {therm[*]}]
set_input_delay -clock clk -max $t_decide $therm
set_input_delay -clock clk -clock_fall -min $t_reset $therm -add_delay

# ----------------------------------------------------------------------------
# Reset, power-down and outputs
# ----------------------------------------------------------------------------

# The testbenches release RST_N a quarter period after CLK rises
set_input_delay -clock clk 5.0 [get_ports rst_n]

# PD is taken to come from the sensor chip's logic on CLK rising, a quarter
# period late like RST_N. The synchroniser also takes it in any other phase,
# since every register that PD releases directly has its reset value at D,
# except the synchroniser's first flop.
set_input_delay -clock clk 5.0 [get_ports pd]

# The ramp testbenches read D three quarters of a period after the edge
# that registers it
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
