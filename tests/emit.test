# Emit tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::spice
package require pointbias::emit

set folder [file join $root build test emit]
set sizing [file join $root design driver sizing.tcl]
set netlist [file join $root build netlist driver.spice]

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "emit: $message"
    flush stdout
}

# read a file whole
proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# emit a fresh copy into a scratch folder
file delete -force [file join $folder fresh]
progress "emitting $sizing into [file join $folder fresh]"
set derived [::pointbias::emit::write $sizing [file join $folder fresh]]

# a fresh emit against the committed files
test reemit {a fresh emit equals every committed file byte for byte} -body {
    set differ {}
    foreach file [::pointbias::emit::files] {
        set committed [file join $root $file]
        set fresh [file join $folder fresh $file]
        if {![file isfile $committed] || [slurp $committed] ne [slurp $fresh]} {
            lappend differ $file
        }
    }
    progress "[llength [::pointbias::emit::files]] files compared, [llength $differ] differ"
    set differ
} -result {}

test headers {every emitted file names the sizing file in its first lines} -body {
    set missing {}
    foreach file [::pointbias::emit::files] {
        set head [lrange [split [slurp [file join $root $file]] \n] 0 2]
        if {![string match "*written by pointbias emit from design/driver/sizing.tcl*" $head]} {
            lappend missing $file
        }
    }
    set missing
} -result {}

# derived sizes by hand
# The core half has 2 devices of 8 emitters at 7 mA and 2.357 ohm, so the
# replica of one emitter carries 7 mA / 16 through 16 x 2.357 ohm, of which
# its wiring takes 4.813 ohm.
test replica {the replica's current and resistance are the core half's scaled by its emitters} -body {
    list [format %.4f [expr {[dict get $derived replica_current] * 1e6}]] \
        [format %.3f [dict get $derived replica_ohm]] [dict get $derived replica_scale] \
        [format %.3f [dict get $derived replica_drawn_ohm]]
} -result {437.5000 37.712 32.0 32.899}

# the replica's length by hand
# The rppd is close to linear in its length, so two lengths of the kit's
# card give the length of 32.899 ohm, which derive rounds to the 5 nm grid.
test replica-length {the replica's length draws 16 x 2.357 less 4.813 ohm within the grid} -body {
    set width [dict get [::pointbias::emit::read_sizing $sizing] replica resistor_w]
    set short [::pointbias::card::resistor rppd $width 0.5e-6]
    set long [::pointbias::card::resistor rppd $width 1e-6]
    set hand [expr {0.5e-6 + (32.899 - $short) * 0.5e-6 / ($long - $short)}]
    progress [format "replica at %.3f um: %.4f um by hand, %.4f um derived" [expr {$width * 1e6}] \
        [expr {$hand * 1e6}] [expr {[dict get $derived replica_l] * 1e6}]]
    expr {abs([dict get $derived replica_l] - $hand) <= 2.5e-9}
} -result 1

# the committed sizing with the replica's wiring replaced
proc wired {ohm} {
    set copy [::pointbias::emit::read_sizing $::sizing]
    dict set copy replica wiring_extracted $ohm
    return $copy
}

# The kit's shortest rppd sets the most wiring that the committed width
# takes, and a wiring at the replica's resistance leaves nothing to draw.
test replica-wiring-most {a wiring that leaves the shortest rppd draws 0.5 um} -body {
    set width [dict get [::pointbias::emit::read_sizing $sizing] replica resistor_w]
    set most [expr {[dict get $derived replica_ohm] - [::pointbias::card::resistor rppd $width 0.5e-6]}]
    format %.4f [expr {[dict get [::pointbias::emit::derive [wired $most]] replica_l] * 1e6}]
} -result 0.5000

test replica-wiring-past-most {a wiring 0.1 ohm past the most asks for under 0.5 um} -body {
    set width [dict get [::pointbias::emit::read_sizing $sizing] replica resistor_w]
    set most [expr {[dict get $derived replica_ohm] - [::pointbias::card::resistor rppd $width 0.5e-6]}]
    ::pointbias::emit::derive [wired [expr {$most + 0.1}]]
} -returnCodes error -match glob -result {replica resistor: * ohm needs an rppd length of * um at *, under the 0.5 um the kit draws}

# A wiring just under the replica's resistance passes the wiring's own check
# and leaves a length that the kit cannot draw.
test replica-wiring-under {a wiring just under the replica's resistance passes its own check} -body {
    ::pointbias::emit::derive [wired [expr {[dict get $derived replica_ohm] - 0.001}]]
} -returnCodes error -match glob -result {replica resistor: 0.001 ohm needs an rppd length of *, under the 0.5 um the kit draws}

test replica-wiring-at {a wiring at the replica's resistance fails with one line} -body {
    ::pointbias::emit::derive [wired [dict get $derived replica_ohm]]
} -returnCodes error -result {replica wiring_extracted: 37.71 ohm must lie under the 37.71 ohm of the replica's emitter}

# 8 reference fingers carry 100 uA, so 125 uA and 500 uA take 10 and 40.
# 4 pmos fingers carry 125 uA, so 437.5 uA and 125 uA take 14 and 4.
test fingers {the mirror fingers are the bias currents over the reference's} -body {
    dict filter $derived key nmos_feed nmos_pull pmos_output pmos_vcas
} -result {nmos_feed 10 nmos_pull 40 pmos_output 14 pmos_vcas 4}

# the emitted resistors against ngspice
# Each resistor line is taken from the driver's netlist as xschem wrote it
# and simulated with the kit's rppd at typical and 27 C.
proc netlist_line {name} {
    foreach statement [::pointbias::spice::statements $::netlist] {
        set line [lindex $statement 1]
        if {[string equal -nocase [lindex $line 0] X$name]} {
            return $line
        }
    }
    error "$::netlist: no instance X$name"
}

proc simulated {name} {
    set line [netlist_line $name]
    if {![regexp {\mw=(\S+)} $line -> width] || ![regexp {\ml=(\S+)} $line -> length]} {
        error "X$name has no w and l: $line"
    }
    set deck [join [list \
        "emitted resistor $name" \
        ".lib cornerRES.lib res_typ" \
        ".temp 27" \
        "xr a b 0 rppd w=$width l=$length b=0" \
        "va a 0 1m" \
        "vb b 0 0" \
        ".control" \
        "op" \
        "let r = 1m / vb#branch" \
        {echo "r_ohm = $&r"} \
        ".endc" \
        ".end"] \n]
    set figures [::pointbias::spice::run [file join $::folder resistor $name] $deck]
    if {![dict exists $figures r_ohm]} {
        error "resistor $name: ngspice printed no r_ohm"
    }
    return [dict get $figures r_ohm]
}

# Targets: 2.357 x 16 less 4.813, 50, 0.29 V / 100 uA, 0.3 V / 125 uA,
# 1.40 V / 100 uA.
foreach {name target} {Rreplica 32.899 Rmatch_p 50.0 Rnmos_cascode 2900.0 Rpmos_cascode 2400.0
        Rvcas_pull 14000.0} {
    test resistor-$name "X$name simulates within 1 % of $target ohm" -constraints {} -body {
        set ohm [simulated $name]
        progress [format "X%s: %.3f ohm in ngspice, target %.1f ohm, %+.3f %%" $name $ohm $target \
            [expr {100.0 * ($ohm / $target - 1)}]]
        expr {abs($ohm / $target - 1) <= 0.01}
    } -result 1
}

# the emitted capacitors against ngspice
# The hand value of a cap_cmim is 1.5 fF/um2 over its area and 40 aF/um
# along its edge, the kit's typical cmim_core.
proc capacitance {node} {
    set lines {}
    set hand 0.0
    foreach statement [::pointbias::spice::statements $::netlist] {
        set line [lindex $statement 1]
        if {[lindex $line end-3] ne "cap_cmim" || ![string equal -nocase [lindex $line 1] $node]} {
            continue
        }
        regexp {\mw=(\S+)} $line -> width
        regexp {\ml=(\S+)} $line -> length
        set w [expr {[::pointbias::spice::value $width] * 1e6}]
        set l [expr {[::pointbias::spice::value $length] * 1e6}]
        set hand [expr {$hand + 1.5e-15 * $w * $l + 40e-18 * 2 * ($w + $l)}]
        lappend lines "[lindex $line 0] top 0 cap_cmim w=$width l=$length m=1"
    }
    if {$lines eq {}} {
        error "$::netlist: no cap_cmim on $node"
    }
    set deck [join [list "emitted capacitors on $node" ".lib cornerCAP.lib cap_typ" ".temp 27" \
        {*}$lines "vtop top 0 dc 0 ac 1" ".control" "ac lin 1 1meg 1meg" \
        "let c = -imag(i(vtop)) / (2 * pi * 1e6)" {echo "c_f = $&c"} ".endc" ".end"] \n]
    set figures [::pointbias::spice::run [file join $::folder capacitor $node] $deck]
    if {![dict exists $figures c_f]} {
        error "capacitors on $node: ngspice printed no c_f"
    }
    return [list [llength $lines] [dict get $figures c_f] $hand]
}

foreach node {FB VB VCAS VCC} count {2 2 1 2} {
    test capacitors-$node "the $count cap_cmim on $node simulate within 0.5 % of the hand value" -body {
        lassign [capacitance $node] found farad hand
        progress [format "%s: %d cap_cmim, %.3f pF in ngspice, %.3f pF by hand" $node $found \
            [expr {$farad * 1e12}] [expr {$hand * 1e12}]]
        list $found [expr {abs($farad / $hand - 1) <= 0.005}]
    } -result [list $count 1]
}

# the netlists that xschem wrote in batch from the committed schematics
test netlists {xschem netlisted each emitted cell with its ports in order} -body {
    set result {}
    foreach {cell ports} {
        driver_core {VCC GND INP INN VCAS OUTP OUTN}
        driver_bias {VCC GND IBIAS VB VCAS FB FOLLOW}
        driver {VCC GND INP INN OUTP OUTN IBIAS}
    } {
        set found {}
        foreach statement [::pointbias::spice::statements [file join $root build netlist $cell.spice]] {
            set line [lindex $statement 1]
            if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
                set found [lrange $line 2 end]
            }
        }
        lappend result [expr {$found eq $ports}]
    }
    set result
} -result {1 1 1}

# the dc bench against the netlist
# Walk the driver's netlist as xschem wrote it to every kit device, and
# compare the npn13G2 and sg13_lv devices with the bench's table lines.
proc devices {subckts cell path} {
    set result {}
    foreach line [dict get $subckts $cell] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set model {}
        foreach field [lrange $fields 1 end] {
            if {[string match *=* $field]} {
                break
            }
            set model $field
        }
        if {[dict exists $subckts $model]} {
            lappend result {*}[devices $subckts $model [concat $path [list [string tolower $name]]]]
        } elseif {$model eq "npn13G2"} {
            lappend result [list npn [join [concat $path [list $name]] .]]
        } elseif {[string match sg13_lv_* $model]} {
            lappend result [list lv [join [concat $path [list $name]] .]]
        }
    }
    return $result
}

test bench-devices {the dc bench lists every npn13G2 and sg13_lv device of the netlist} -body {
    # collect each subcircuit's lines
    set subckts [dict create]
    set cell {}
    foreach statement [::pointbias::spice::statements $netlist] {
        set line [lindex $statement 1]
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $line 1]
            dict set subckts $cell {}
        } elseif {$first eq ".ends"} {
            set cell {}
        } elseif {$cell ne "" && [string match x* $first]} {
            dict lappend subckts $cell $line
        }
    }
    set expected [lsort [devices $subckts driver {}]]

    # read the bench's table lines
    set listed {}
    foreach line [split [slurp [file join $root bench dc.cir]] \n] {
        if {[regexp {^echo "(npn|lv) (\S+) } $line -> kind name]} {
            lappend listed [list $kind $name]
        }
    }
    progress "[llength $expected] devices in the netlist, [llength $listed] in the bench"
    list [llength $expected] [expr {$expected eq [lsort $listed]}]
} -result {26 1}

# the statements of one subcircuit of a file, with the .PININFO line dropped
proc subcircuit {path name} {
    set lines {}
    set inside 0
    foreach statement [::pointbias::spice::statements $path] {
        set line [lindex $statement 1]
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt" && [lindex $line 1] eq $name} {
            set inside 1
        }
        if {$inside && ![string match *.PININFO* $line]} {
            lappend lines [join [regexp -all -inline {\S+} $line] " "]
        }
        if {$inside && $first eq ".ends"} {
            return $lines
        }
    }
    error "$path: no subcircuit $name"
}

# the nets on the bias cell's FB and FOLLOW in one cell of a netlist
# The pins' order comes from the bias cell's netlist as xschem wrote it.
proc loop_nets {path cell} {
    set ports [::pointbias::spice::subckt_ports [file join $::root build netlist driver_bias.spice] \
        driver_bias {}]
    foreach line [subcircuit $path $cell] {
        set fields [split $line]
        if {![string equal -nocase [lindex $fields 0] xbias]} {
            continue
        }
        if {[lindex $fields end] ne "driver_bias"} {
            error "$path: xbias of $cell places [lindex $fields end], expected driver_bias"
        }
        set nets [lrange $fields 1 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "$path: xbias of $cell has [llength $nets] nets, expected [llength $ports] for driver_bias"
        }
        return [list [lindex $nets [lsearch -exact $ports FB]] [lindex $nets [lsearch -exact $ports FOLLOW]]]
    }
    error "$path: $cell places no xbias"
}

# the one net that joins the bias cell's FB and FOLLOW in a cell
proc loop_joined {path cell} {
    lassign [loop_nets $path $cell] feedback follow
    if {$feedback ne $follow} {
        error "$path: xbias of $cell has FB on $feedback and FOLLOW on $follow, expected one net"
    }
    return $feedback
}

# the replica loop at the bias cell's boundary
# The driver closes the loop on follower_base, and the loop bench places
# the cell itself with FB and FOLLOW on the two ends of its break.
test loop-joined {the driver's netlist joins FB and FOLLOW of xbias on follower_base} -body {
    loop_joined $netlist driver
} -result follower_base

test loop-apart {the loop bench places driver_bias with FB and FOLLOW on the ends of its break} -body {
    loop_nets [file join $root bench loop.cir] driver_loop
} -result {follower_base follower_input}

test loop-apart-fails {a driver with FB and FOLLOW on two nets fails with one line} -body {
    loop_joined [case driver_bias_apart.spice] driver
} -returnCodes error -match glob -result {*driver_bias_apart.spice: xbias of driver has FB on follower_base and FOLLOW on follower_input, expected one net}

test loop-short-fails {a driver that places the bias cell on five nets fails with one line} -body {
    loop_joined [case driver_bias_short.spice] driver
} -returnCodes error -match glob -result {*driver_bias_short.spice: xbias of driver has 5 nets, expected 7 for driver_bias}

test loop-no-copy {the loop bench defines driver_loop alone and copies no cell} -body {
    set names {}
    foreach statement [::pointbias::spice::statements [file join $root bench loop.cir]] {
        set line [lindex $statement 1]
        if {[string equal -nocase [lindex $line 0] .subckt]} {
            lappend names [lindex $line 1]
        }
    }
    set names
} -result driver_loop

# the loop bench's driver against the netlist
# driver_loop must equal the driver as xschem netlisted it once FOLLOW is
# joined to FB again, and differ from it in the xbias line alone.
test loop-copy-driver {the loop bench's driver_loop is the driver with FB and FOLLOW apart} -body {
    set broken [subcircuit [file join $root bench loop.cir] driver_loop]
    set netlisted [subcircuit $netlist driver]
    set joined [string map {
        ".subckt driver_loop VCC GND INP INN OUTP OUTN IBIAS follower_base follower_input"
        ".subckt driver VCC GND INP INN OUTP OUTN IBIAS"
        "xbias VCC GND IBIAS VB VCAS follower_base follower_input driver_bias"
        "xbias VCC GND IBIAS VB VCAS follower_base follower_base driver_bias"
    } $broken]
    set changed 0
    foreach line $broken {
        if {$line ni $netlisted} {
            incr changed
        }
    }
    progress "driver_loop: [llength $broken] statements, [expr {$changed - 1}] instance line off the netlist"
    list [expr {$joined eq $netlisted}] $changed
} -result {1 2}

# the start-up bench against the netlist
test startup-devices {the start-up bench measures the VCE of every npn13G2 of the netlist} -body {
    set listed {}
    foreach line [split [slurp [file join $root bench startup.cir]] \n] {
        if {[regexp {^echo "npn [0-9]+ (\S+)"} $line -> name]} {
            lappend listed $name
        }
    }
    set expected {}
    foreach line [split [slurp [file join $root bench dc.cir]] \n] {
        if {[regexp {^echo "npn (\S+) } $line -> name]} {
            lappend expected $name
        }
    }
    progress "[llength $expected] npn13G2 in the dc bench, [llength $listed] in the start-up bench"
    list [llength $listed] [expr {[lsort $listed] eq [lsort $expected]}]
} -result {15 1}

# bad sizing files
# Most cases are the committed sizing with one text replaced, written into
# the scratch folder. A case whose old text is gone fails to be written.
# The wiring's cases hold short_resistor at the replica's present width,
# and replace the one of sizing_changes.tcl.
source [case sizing_changes.tcl]
source [case sizing_wiring_changes.tcl]
set changes [dict merge $changes $wiring_changes]

proc bad_case {name} {
    if {![dict exists $::changes $name]} {
        return [case sizing_$name.tcl]
    }
    lassign [dict get $::changes $name] old new
    set text [slurp $::sizing]
    set at [string first $old $text]
    if {$at < 0} {
        error "case $name: the sizing holds no '$old' to replace"
    }
    set path [file join $::folder cases sizing_$name.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    close $channel
    return $path
}

# empty the bad cases' folder, which an earlier run may have filled
file delete -force [file join $folder bad]

proc failure {name} {
    set path [bad_case $name]
    if {![catch {::pointbias::emit::write $path [file join $::folder bad $name]} message options]} {
        return "no error"
    }
    progress "sizing_$name: $message"
    list [lindex [dict get $options -errorcode] 0] [llength [split $message \n]] $message
}

foreach {name words} {
    missing {sizing file not found}
    garbled {not one Tcl dict}
    odd {not one Tcl dict}
    no_section {section mirror is missing}
    unknown {core input_nx_typo is not a name of the sizing}
    missing_key {core input_nx is missing}
    nx_past {core input_nx must be a whole number from 1 to 10, got '11'}
    zero_count {core degeneration_count must be a whole number of 1 or more, got '0'}
    negative {ibias must be a positive number, got '-100e-6'}
    scaled {ibias must be a positive number, got '100u'}
    fingers {follower pull-down: 40.8 fingers is not a whole number}
    short_resistor {under the 0.5 um the kit draws}
    missing_wiring {replica wiring_extracted is missing}
    text_wiring {replica wiring_extracted must be a positive number, got '4.813ohm'}
    zero_wiring {replica wiring_extracted must be a positive number, got '0'}
    wiring_above {replica wiring_extracted: 40 ohm must lie under the 37.71 ohm of the replica's emitter}
} {
    test bad-$name "sizing_$name fails with one line naming the input" -body {
        lassign [failure $name] code lines message
        list $code $lines [string match "*$words*" $message]
    } -result {POINTBIAS 1 1}
}

# list the files under a folder
proc written {directory} {
    set result [glob -nocomplain -directory $directory -type f *]
    foreach inner [glob -nocomplain -directory $directory -type d *] {
        lappend result {*}[written $inner]
    }
    return $result
}

test bad-nothing-written {a bad sizing file writes no file} -body {
    written [file join $folder bad]
} -result {}

# the command on a bad file
test command-bad {pointbias emit on a bad file prints one line and exits 1} -body {
    set errors [file join $folder command.stderr]
    set printed [file join $folder command.stdout]
    set status [catch {exec [file join $root bin pointbias] emit [bad_case nx_past] \
        --folder [file join $folder bad command] > $printed 2> $errors} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    set message [string trim [slurp $errors]]
    progress "command: $message"
    list $code [llength [split $message \n]] [slurp $printed]
} -result {1 1 {}}

cleanupTests
