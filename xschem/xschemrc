source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# xschem comments out the top cell's .subckt line unless this is set, and the benches and LVS need it
set top_is_subckt 1
