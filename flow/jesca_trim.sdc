# ------------------------------------------------------------------------------
# jesca_trim.sdc   trim logic constraints, 20 MHz clock
# ------------------------------------------------------------------------------

current_design jesca_trim

# ---------------------------------------------------------------- clock
# The stock flow reads ABC's target period from the line below
set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set inputs  [get_ports {rst_n fast cmp}]
set outputs [get_ports {code[*] half[*] trim done fail}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.010 $outputs

# fast, cmp and rst_n come from the analog side with no clock of their own. A
# fifth of the period on each port keeps the first register's setup, hold,
# recovery and removal checks in the run.
set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.0                        $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                        $outputs
