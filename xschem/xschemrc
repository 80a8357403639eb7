# xschemrc   Library paths for the kiebitz-rx leaf cells
set dir [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $dir
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set lvs_netlist 1
set spiceprefix 1
set undo_type memory
