# pointbias xschem setup

# check the kit location
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "design/xschemrc: set PDK_ROOT to the folder that holds ihp-sg13g2"
    exit 1
}

# The kit's rc reads PDK from the environment, and a shell set up for another
# kit would send it to that kit's files, so pin it here.
set env(PDK) ihp-sg13g2

# take the kit setup
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlist the top cell as a subcircuit with the kit's names
set top_is_subckt 1
set lvs_netlist 0
set spiceprefix 1
