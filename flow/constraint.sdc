# ----------------------------------------------------------------------
# constraint.sdc   Clocks and port delays of the receiver logic (ps)
# ----------------------------------------------------------------------

current_design rx_logic

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------

set clock_2g_period 500
set word_period     [expr {4 * $clock_2g_period}]

create_clock -name clk2g -period $clock_2g_period [get_ports clk2g]

# The word clock leaves the divider flop through a kept buffer; defining
# it on the flop's own output would put it on the inverter behind QN.
set word_clock_pins [get_pins -hierarchical gearbox.word_clock_buffer*/Y]
if { [llength $word_clock_pins] != 1 } {
  error "expected one word clock buffer output, found [llength $word_clock_pins]"
}
create_generated_clock -name clk_word -source [get_ports clk2g] -divide_by 4 $word_clock_pins

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Input stage
# ----------------------------------------------------------------------

# The deserialiser launches on clk2g falling, a quarter period ahead of
# the rising edge that samples it.
set_input_delay -clock clk2g -clock_fall -max 100 [get_ports {dout[*] eout[*]}]
set_input_delay -clock clk2g -clock_fall -min 20  [get_ports {dout[*] eout[*]}]

# Reset is asserted asynchronously and released through the synchronisers,
# whose first flop may go metastable by design, so its removal is not
# checked; its recovery still is
set_input_delay -clock clk2g 100 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------
# Gearbox crossing
# ----------------------------------------------------------------------

# held loads on the clk2g edge where the word clock falls, so the word
# register sees it two clk2g periods after its launch and two before the
# next one. The timer cannot see the load enable's phase.
set held_flops [get_cells gearbox.held*]
set_multicycle_path -setup -start 2 -from $held_flops
set_multicycle_path -hold  -start 3 -from $held_flops

# ----------------------------------------------------------------------
# Word clock ports
# ----------------------------------------------------------------------

# The register bus and the DAC codes belong to the word clock, which
# leaves with them on clk_word
set word_io_delay [expr {0.2 * $word_period}]
set bus_inputs    [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set word_outputs  [get_ports {rx_data[*] prbs_data[*] cal code_* prdata[*] pready pslverr}]

set_input_delay  -clock clk_word $word_io_delay $bus_inputs
set_output_delay -clock clk_word $word_io_delay $word_outputs

# The forwarded word clock must leave within one clk2g period of the
# clk2g edge it is divided from, so its port is timed against clk2g
set_output_delay -clock clk2g 0 [get_ports clk_word]

set_load 2 [all_outputs]
