# xschem set-up for the Alacount leaf cells: the kit's symbols first, then this folder.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
# Netlists are written as one .subckt a cell, ports in the order of the cell's symbol.
set top_is_subckt 1
set netlist_type spice
