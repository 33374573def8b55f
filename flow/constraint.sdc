# Loiva logic: timing constraints for the stock flow and the flow bench
# Times in ns, loads in pF (the kit's Liberty units).

set clk_period 16.0

# clocks
# clk: clk62 from the pulse generator, the reference over 4
create_clock -name clk -period $clk_period [get_ports clk]
# div62: the band-search divider's output, the oscillator over 96; 6.6 GHz / 96 at the top band
create_clock -name div62 -period 14.5 [get_ports div62]
# The edge counter crosses its count into clk as Gray code through two registers (loiva_edge_counter),
# and the divider's reset release is synchronised on div62: the two clocks share no timed path.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div62]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# clock sources: the pulse generator's inverter and the TSPC divider's output stage
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports {clk div62}]

# sampler decisions, registered on clk: clk62 rises 6 ns after each sampling edge and 10 ns before the
# next, so a decision changes 10 ns after a clk edge and has settled within 1 ns of it
set sampler_inputs [get_ports {samp quad}]
set_input_delay -clock clk -max 11.0 $sampler_inputs
set_input_delay -clock clk -min 10.0 $sampler_inputs

# reset, the APB port (loiva_control) or the control and length inputs (loiva_logic alone), all from
# registers on clk: the bus master or the register block
set control_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ni {samp quad}} { lappend control_inputs $port }
}
set_input_delay -clock clk -max 4.0 $control_inputs
set_input_delay -clock clk -min 1.0 $control_inputs

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# outputs: codes and enables into kit buffers of the analog blocks, status and read data to the
# register block or the bus, settled within half a period, well ahead of the next sampling edge 10 ns after clk
set_output_delay -clock clk -max 8.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
# a kit buffer's input and its wire
set_load 0.010 [all_outputs]
