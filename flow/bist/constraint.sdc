source /opt/signoff/sdc.tcl

# clock
set period 10.0
set high_phase 5.0
create_clock -name clk -period $period -waveform [list 0.0 $high_phase] [get_ports clk]

# macro interface
set macro_setup 2.5         ;# cen, wen, a, d settled before CLK rises, as the testbenches drive them
set macro_access 4.0        ;# q valid after CLK rises, at most
set macro_next_access 1.0   ;# q held until at least this long after the next rise
set to_macro [get_ports {cen wen a[*] d[*]}]
set from_macro [get_ports {q[*]}]

# tile interface
# the tile's own logic is clocked on the rising edge and is given 30 % of the period on each side of these ports
set tile_budget [expr {0.3 * $period}]
set from_tile [get_ports {start rst_n}]
set to_tile [get_ports {done fail fail_address[*] fail_bit[*]}]

# drivers and loads
# inputs are driven as the testbenches drive the macro (clkbuf_4 on the clock, buf_2 elsewhere), and each output
# carries 10 fF for a macro pin and its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $from_macro $from_tile]
set_load 0.010 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port budgets
set outside [at_mean_arrival clk]

# the macro's input latches close while CLK is high, so its inputs must hold through the whole high phase
set_output_delay {*}$outside -max $macro_setup $to_macro
set_output_delay {*}$outside -min [expr {-$high_phase}] $to_macro

set_input_delay {*}$outside -max $macro_access $from_macro
set_input_delay {*}$outside -min $macro_next_access $from_macro

set_input_delay {*}$outside -max $tile_budget $from_tile
set_input_delay {*}$outside -min 0.0 $from_tile
set_output_delay {*}$outside -max $tile_budget $to_tile
set_output_delay {*}$outside -min 0.0 $to_tile
