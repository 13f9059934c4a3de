set clk_period 2.8
create_clock -name clk -period $clk_period [get_ports clk]
# clkd driver of the clock generator
set_input_transition 0.06 [get_ports clk]

# thermometer code from the latches
# Each bit of t is stable from 1.0 ns before to 0.5 ns after the falling edge that captures it. The
# latch strobe and clkd both come from the clock generator, so the window is taken at the clk pin
# and the tree's insertion delay counts against hold.
set thermometer [get_ports {t[*]}]
set_input_delay -clock clk -clock_fall -max [expr {$clk_period - 1.0}] $thermometer
set_input_delay -clock clk -clock_fall -min 0.5 $thermometer
# a small nand of the latch's hold drives each pin through the row's wiring
set_input_transition -max 0.3 $thermometer
set_input_transition -min 0.1 $thermometer

# reset
# rst_n has no known phase to clk, so a register may leave reset one cycle after another. That
# delays only the first code, because every register is loaded afresh in each cycle. The path is
# bounded to one period and its removal check is dropped. The input delay of zero only gives the
# bound a start.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $clk_period
set_false_path -hold -from [get_ports rst_n]
set_input_transition 0.3 [get_ports rst_n]

# code to the system
# The system's registers take d one period after the falling edge that launches it. Half the
# period is left to them for wiring, setup and clock skew, and d must hold 0.2 ns past the edge
# for their hold time.
set code [get_ports {d[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period / 2}] $code
set_output_delay -clock clk -clock_fall -min -0.2 $code
# receiving register inputs (5 fF in the converter testbench) and about as much wire
set_load 0.010 $code
