current_design sequencer

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_input_delay 20 -clock clk [get_ports {cycles[*]}]
set_output_delay 20 -clock clk [get_ports {kick fastchg ready}]

# ASYNCHRONOUS CLEAR
# Recovery and removal from pd and rst_n are false paths. When pd | ~rst_n releases, every flop but
# the synchroniser's first stage already holds its clear value at D, so release near a clock edge is
# safe. An input delay on pd would time the clear tree against the clock at the fast corner, where
# it can fail hold for no real reason.
set_false_path -from [get_ports {pd rst_n}]
