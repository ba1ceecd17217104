# Netlist build tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set folder [file join $root build test netlist]
lappend auto_path [file join $root lib]
package require pointbias::spice
package require pointbias::xschem

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "netlist: $message"
    flush stdout
}

# copy what the netlist rule reads, and plant a patch if asked
proc copy {name {patch ""}} {
    set copy [file join $::folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {Makefile design lib} {
        file copy [file join $::root $part] $copy
    }
    if {$patch ne ""} {
        progress "planting $patch in $copy"
        exec [::pointbias::spice::program patch] -p1 -d $copy \
            -i [file join $::here faults $patch]
    }
    return $copy
}

# run make in a copy, with the test's environment or with none
# Returns the exit status. Without an environment, make gets only PATH and a
# HOME of its own, as a process started by env -i does.
proc make_in {copy target {bare 0}} {
    set command [list make -C $copy $target]
    if {$bare} {
        set home [file join $copy home]
        file mkdir $home
        set command [list env -i PATH=$::env(PATH) HOME=$home {*}$command]
    }
    progress "running [lrange $command end-2 end] in [expr {$bare ? {no environment} : {the test's environment}}]"
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [lindex $code 2]
    }
    return 0
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# run the check script and return its exit status and closing line
proc check {netlist symbol cell} {
    set script [file join $::root lib pointbias xschem.tcl]
    set status [catch {exec [info nameofexecutable] $script $netlist $symbol $cell 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# symbol pin order
test ports-numbered {pins are read in the order of their sim_pinnumber} -body {
    ::pointbias::xschem::ports [case symbol_numbered.sym]
} -result {VCC IN OUT}

test ports-unnumbered {pins with no numbers keep the drawing order} -body {
    ::pointbias::xschem::ports [case symbol_unnumbered.sym]
} -result {OUT IN VCC}

test ports-shared-number {two pins with one number fail} -body {
    ::pointbias::xschem::ports [case symbol_shared_number.sym]
} -returnCodes error -match glob -result {*symbol_shared_number.sym: two pins share a sim_pinnumber}

test ports-garbled-number {a pin number that is no number fails} -body {
    ::pointbias::xschem::ports [case symbol_garbled_number.sym]
} -returnCodes error -match glob -result {*sim_pinnumber 'three' is not a whole number}

test ports-missing-symbol {a missing symbol fails} -body {
    ::pointbias::xschem::ports [case absent.sym]
} -returnCodes error -match glob -result {cannot read symbol *absent.sym}

# netlist against symbol
set symbol [file join $root design driver_core driver_core.sym]

test check-built {each built netlist defines its cell with the symbol's pins} -body {
    lmap cell {driver_core driver_bias driver} {
        lindex [check [file join $root build netlist $cell.spice] \
            [file join $root design $cell $cell.sym] $cell] 0
    }
} -result {0 0 0}

test check-commented {a netlist whose .subckt line is a comment fails} -body {
    check [case netlist_commented.spice] $symbol driver_core
} -match glob -result {1 {error: *netlist_commented.spice: no .subckt driver_core}}

test check-other-cell {a netlist that defines another cell fails} -body {
    check [case core_no_subckt.spice] $symbol driver_core
} -match glob -result {1 {error: *core_no_subckt.spice: no .subckt driver_core}}

test check-port-order {a netlist with two ports swapped fails} -body {
    check [case core_port_order.spice] $symbol driver_core
} -match glob -result {1 {error: *: .subckt driver_core has ports 'VCC GND INP INN VCAS OUTN OUTP', expected 'VCC GND INP INN VCAS OUTP OUTN' from *driver_core.sym}}

test check-twice {a netlist that defines the cell twice fails} -body {
    check [case core_twice.spice] $symbol driver_core
} -match glob -result {1 {error: *: .subckt driver_core is defined 2 times, expected once}}

test check-missing-netlist {a missing netlist fails} -body {
    check [case absent.spice] $symbol driver_core
} -match glob -result {1 {error: *absent.spice: netlist not found}}

test check-usage {the check refuses two arguments} -body {
    set script [file join $root lib pointbias xschem.tcl]
    catch {exec [info nameofexecutable] $script [case netlist_commented.spice] $symbol 2>@1} output options
    regsub {\nchild process exited abnormally$} $output {} output
    list [lindex [dict get $options -errorcode] 2] $output
} -result {2 {usage: tclsh xschem.tcl NETLIST SYMBOL CELL}}

# the rule in a copy
test build-without-environment {a build with no environment gives the bash build's netlist} -body {
    set copy [copy environment]
    set netlist [file join $copy build netlist driver_core.spice]
    set first [make_in $copy build/netlist/driver_core.spice]
    set shell [read_file $netlist]
    file delete $netlist
    set second [make_in $copy build/netlist/driver_core.spice 1]
    list $first $second [expr {[read_file $netlist] eq $shell}] \
        [regexp -line {^\.subckt driver_core } $shell]
} -result {0 0 1 1}

test build-commented-fails {the rule fails on a netlist with its .subckt line commented out} -body {
    set copy [copy commented netlist_top_commented.patch]
    list [make_in $copy build/netlist/driver_core.spice] \
        [file exists [file join $copy build netlist driver_core.spice]]
} -result {2 0}

test build-pin-order {a change of the symbol's pin order netlists again} -body {
    set copy [copy pin_order]
    set target build/netlist/driver_core.spice
    set first [make_in $copy $target]

    # swap the numbers of OUTP and OUTN, one second later
    set path [file join $copy design driver_core driver_core.sym]
    set text [string map {{name=OUTP dir=out sim_pinnumber=6} {name=OUTP dir=out sim_pinnumber=7}
        {name=OUTN dir=out sim_pinnumber=7} {name=OUTN dir=out sim_pinnumber=6}} [read_file $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    file mtime $path [expr {[file mtime [file join $copy $target]] + 1}]

    set second [make_in $copy $target]
    regexp -line {^\.subckt driver_core .*$} [read_file [file join $copy $target]] header
    list $first $second $header
} -result {0 0 {.subckt driver_core VCC GND INP INN VCAS OUTN OUTP}}

cleanupTests
