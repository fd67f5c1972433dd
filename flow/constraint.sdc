# Constraints of the logic (rtl/, top obrix_ctrl) for the kit's stock ORFS flow
# (flow/config.mk). Times in ns, capacitances in pF (the sg13g2_stdcell Liberty's units).
# Clocks, reset and ports as docs/logic.md states them.

# clk_i: the logic's 125 MHz clock (the specification's frequency). ORFS's Yosys step takes
# its ABC delay target from the first "set clk_period" of this file.
set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk_i]
# clk_250_i: the deserialiser's 250 MHz word clock; clk_i is it divided by two outside the
# logic and rises with it, so both are created at time 0 and timed as one related pair
# (the gearbox's words pass from the falling edges of clk_250 to the rising edges of clk).
create_clock -name clk_250 -period [expr {$clk_period / 2}] [get_ports clk_250_i]

# 5 % on-chip variation: late paths 5 % slower, early paths 5 % faster, on the delays of
# cells and of nets, on data and clock paths alike, at both corners.
set_timing_derate -late  1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# The kit's Liberty limits every output pin to a fanout of 8; held for every net, clock
# nets included ("closing", "ihp-sg13g2", first item).
set_max_fanout 8 [current_design]

# Every input is driven by a 4x buffer of the same library (the logic's neighbours on the
# chip are standard cells and the deserialiser's converters), every output loads 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Words from the deserialiser: they change a clock-to-q after the rising edge of its word
# clock and the gearbox takes them at the falling edge, half a period (2 ns) later
# (docs/logic.md, "Words from the deserialiser"). Budget: 1.0 ns of that half period for
# the deserialiser's clock-to-q and the wire, at the earliest 0.2 ns after the edge.
set words [get_ports {data_i[*] edge_i[*]}]
set_input_delay -clock clk_250 -max 1.0 $words
set_input_delay -clock clk_250 -min 0.2 $words

# The register port comes from logic on clk_i, and the codes, controls and read data go to
# logic or decoders on clk_i: 30 % of the period on each side, which leaves 40 % for the
# combinational read of reg_addr_i to reg_rdata_o.
set port_budget [expr {0.3 * $clk_period}]
set from_logic [get_ports {reg_addr_i[*] reg_we_i reg_wdata_i[*]}]
set_input_delay -clock clk -max $port_budget $from_logic
set_input_delay -clock clk -min 0.0 $from_logic
# The reset is asserted asynchronously and released synchronously to clk_i by the caller
# (docs/logic.md, "Clocks and reset"): straight from a register on clk_i, whose
# clock-to-output is about 0.3 ns at the slow corner (sg13g2_dfrbpq_1 in this flow's
# reports). The gearbox's input registers take the release at the next falling edge of
# clk_250_i, 2 ns after that clk_i edge, so the reset's budget is 0.5 ns, not 30 %.
set_input_delay -clock clk -max 0.5 [get_ports rst_ni]
set_input_delay -clock clk -min 0.0 [get_ports rst_ni]
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
