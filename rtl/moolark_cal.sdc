# moolark_cal timing constraints
current_design moolark_cal

# 1 MHz calibration clock
create_clock -name clk -period 1000 [get_ports {in_bus[0]}]

# comparator latch, set after the rising edge and read on the falling edge
set_input_delay -clock clk -max 200 [get_ports {in_bus[2]}]
set_input_delay -clock clk -min 0 [get_ports {in_bus[2]}]

# EN has no timing to CLK. It only clears the two synchroniser flip-flops and lets them go, and the
# second flip-flop absorbs a release close to a clock edge, so every path from the pin is false.
set_false_path -from [get_ports {in_bus[1]}]

# DAC, switches and the comparator clock gate
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
