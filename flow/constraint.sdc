current_design sar_seq

set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay, late and early, at both corners
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# edge of the macro, each output loaded with an lvlup's input and its wire (20 fF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# comp is the comparator's result through lvldn, 2 to 60 ns after the falling edge of clk raises ck
set_input_delay -clock clk -clock_fall -max 60.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports comp]

# rst_n comes from the chip's reset logic on DVDD
set_input_delay -clock clk -max 50.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# rst_n reaches each output through one gate so that reset asserts the outputs at once. While the registers
# behind those gates are held in reset they carry the same values, so the release changes no output and these
# paths are not timed. The release itself is timed into the synchroniser.
set_false_path -from [get_ports rst_n] -to [all_outputs]

# Every control passes an lvlup into AVDD, and the two together get 25 ns after the clock edge.
# The sequencer is given 15 ns of it. trk moves at the falling edge, and so does ck's rising edge.
set controls [get_ports {cal smp trim[*] bits[*]}]
set_output_delay -clock clk -max [expr {$period - 15.0}] $controls
set_output_delay -clock clk -min 0.0 $controls
set_output_delay -clock clk -clock_fall -max [expr {$period - 15.0}] [get_ports {trk ck}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {trk ck}]

# After a rising edge of clk, ck can only fall, and ck_enable changes only while clk holds ck low.
set_false_path -rise_from [get_clocks clk] -to [get_ports ck]

# the chip's logic takes the results half a cycle after the edge
set results [get_ports {code[*] valid cal_done}]
set_output_delay -clock clk -max [expr {$period / 2}] $results
set_output_delay -clock clk -min 0.0 $results
