set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/sym
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
set top_is_subckt 1
set netlist_type spice
set spiceprefix 1
