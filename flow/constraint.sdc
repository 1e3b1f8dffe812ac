# ----------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of the conversion control
# ----------------------------------------------------------------------------
# Times in ns, loads in pF, as in the sg13g2_stdcell Liberty files.

# Clock
# 2.4 MHz, twelve cycles a conversion. The sequencer runs on the falling
# edge and the power-down synchroniser on the rising edge.
set clk_period 416.7
set half_period [expr {$clk_period / 2.0}]
create_clock -name CLK -period $clk_period [get_ports CLK]

# Logic budget at the ports
# The comparator may use all but 10 ns of the high half of CLK to decide,
# and the DAC lines must settle for the whole low half, so the logic gets
# 10 ns of a half period on either side of its registers.
set logic_budget 10.0

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Kit buffers drive the inputs; the outputs drive the control buffers of
# the analog blocks and the converter's digital pins.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Comparator decision
# COMP changes only after a CMPCLK rise and is read at the next falling edge.
set_input_delay -clock CLK -max [expr {$half_period - $logic_budget}] [get_ports COMP]
set_input_delay -clock CLK -min 0.0 [get_ports COMP]

# Outputs
# Every output comes from a flop on the falling edge, except CMPCLK, whose
# enable does.
set_output_delay -clock CLK -max [expr {$half_period - $logic_budget}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Power-down
# PD is asynchronous. It resets every flop within the logic budget; its
# release reaches the sequencer through the synchroniser, so it keeps no
# hold check.
set_max_delay $logic_budget -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]
