# xschem set-up for this IP: the kit's symbols, this folder's cells, leaf cells netlisted as .subckt.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set top_is_subckt 1
