# ----------------------------------------------------------------------
# keep_clock_buffer.tcl   Word clock buffer kept through repair
# ----------------------------------------------------------------------

# remove_buffers and the resizer must leave the cell that the generated
# word clock is defined on
set clock_buffers [get_cells -hierarchical gearbox.word_clock_buffer*]
if { [llength $clock_buffers] != 1 } {
  error "expected one word clock buffer, found [llength $clock_buffers]"
}
set_dont_touch $clock_buffers
