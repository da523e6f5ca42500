# gyrosar xschemrc: the kit's settings, then this folder for the project's own symbols.
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_dir [pwd]
# leaf cells netlist as .subckt with their pins in the schematic's order
set top_is_subckt 1
set spiceprefix 1
