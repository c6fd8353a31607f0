create_clock -name clk -period 7812.5 [get_ports clk]

# clkf is clk passed by the gate. Named on the gate's own output pin, because the layout is read
# flat, and combinational, so that its latency is traced through the gate's clock arc alone.
create_generated_clock -name clkf -combinational -source [get_ports clk] [get_pins clock_gate/GCLK]

# a core's sg13g2_buf_1 into about 23 fF of route rises in 0.16 ns at the slow corner
set_input_transition 0.2 [get_ports {clk rst_n range_sel}]

# rst_n and range_sel are asynchronous to clk and synchronised here. They come from registers of a
# digital core on the same supply and clock, so they change no sooner than a fast register's
# clock-to-output (0.1 ns) after the edge, and settle within 2 ns, a slow one's plus a long route.
# These bound the reset's recovery and removal checks and the gate's enable.
set_input_delay -clock clk -min 0.1 [get_ports {rst_n range_sel}]
set_input_delay -clock clk -max 2.0 [get_ports {rst_n range_sel}]

# clkf is the phase generator's clock, so it has a load and no output delay.
# Its sg13g2_buf_2 input is 2.8 fF at the fast corner.
set_load 0.003 [get_ports clkf]
