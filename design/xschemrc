# pointbias xschem setup

# check the kit location
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "design/xschemrc: set PDK_ROOT to the folder that holds ihp-sg13g2"
    exit 1
}

# The kit's rc reads PDK from the environment, and a shell set up for another
# kit would send it to that kit's files, so pin it here.
set env(PDK) ihp-sg13g2

# The kit's rc reads PWD, which a process started without a shell does not
# have. xschem swallows that error and skips the rest of this file, so set it.
if {![info exists env(PWD)]} {
    set env(PWD) [pwd]
}

# take the kit setup
# Stop here if the kit's rc fails, since xschem would go on without the
# settings below and write a netlist with its top subcircuit commented out.
if {[catch {source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc} message]} {
    puts stderr "design/xschemrc: the kit's xschemrc failed: $message"
    exit 1
}

# add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlist the top cell as a subcircuit with the kit's names
set top_is_subckt 1
set lvs_netlist 0
set spiceprefix 1
