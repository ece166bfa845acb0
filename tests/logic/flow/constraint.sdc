# Wake-up sequencer at the 16 MHz modulator clock

set clk_period 62.5
set derate_pct 5

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# pd and por are asynchronous, and the release synchroniser takes them in
set_false_path -from [get_ports {pd por}]

set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst ready}]
set_load 0.01 [get_ports {rst ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]

set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
