# Antenna check tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout check_antenna.py]
set generator [file join $here cases antenna antenna_cases.py]
set folder [file join $root build test antenna]
set built [file join $root build gds driver_core.gds]
set cases [file join $folder antenna_cases.gds]

# The generator draws the kit's PCells, so KLayout must find the kit.
set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set klayout_path [file join $pdk_root ihp-sg13g2 libs.tech klayout]

proc progress {message} {
    puts "antenna.test: $message"
    flush stdout
}

# find a program on PATH
proc program {name} {
    foreach directory [split [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}] :] {
        if {$directory eq ""} {
            continue
        }
        set path [file join $directory $name]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    error "$name not found on PATH"
}

# run a command, echo its output and return its exit status and lines
proc run {command} {
    set channel [open |[list {*}$command 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
        lappend lines $line
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return [list $status $lines]
}

# the interpreter itself, since a pyenv shim needs PATH to find it
proc python {} {
    if {![info exists ::python]} {
        set ::python [exec [program python3] -c {import sys; print(sys.executable)}]
    }
    return $::python
}

# run the check and keep its exit status, violations and verdict
# A violation is kept without the deck's wording of its rule.
proc check {gds cell args} {
    progress "checking $cell in [file tail $gds]"
    set command [list [python] $::script $gds $cell --run-dir [run_folder $cell] {*}$args]
    lassign [run $command] status lines
    set kept [list "exit $status"]
    foreach line $lines {
        if {[regexp {^antenna: (violation|error): } $line]} {
            regsub {; rule: .*$} $line {} line
            lappend kept $line
        } elseif {[regexp {^antenna: (pass|FAIL)} $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc run_folder {name} {
    return [file join $::folder run $name]
}

proc case {name} {
    return [file join $::folder $name]
}

# write a file of the test folder
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# write a stand-in for the kit's deck, in KLayout's DRC language
proc deck {name text} {
    return [write [file join $::folder decks $name.drc] $text\n]
}

# write the test layouts from the committed generator
proc generate {} {
    file delete -force $::folder
    file mkdir $::folder
    progress "writing test layouts into $::folder"
    set command [list env KLAYOUT_PATH=$::klayout_path [program klayout] -zz \
        -r $::generator -rd output=$::folder]
    lassign [run $command] status lines
    if {$status != 0} {
        error "antenna_cases.py exited with status $status"
    }
    set written [lsort [glob -nocomplain -tails -directory $::folder *.gds]]
    progress "[llength $written] test layouts written"
    return $written
}

# test layout
test generate {the generator writes the test layout} -body {
    generate
} -result antenna_cases.gds

# built layout
test built {the built driver_core passes} -body {
    if {![file isfile $built]} {
        progress "$built missing, running make layout"
        lassign [run [list make -C $root layout]] status lines
        if {$status != 0} {
            error "make layout exited with status $status"
        }
    }
    check $built driver_core
} -match glob -result "exit 0\nantenna: pass (* rules, no marker)"

# a minimum sg13_lv_nmos whose gate poly only Metal1 reaches, no diffusion on
# the net
# The kit's deck flags such a net under Ant.b_Metal1 from a ratio of Metal1
# area to gate area of 200 on: 200.00 fails and 199.99 passes. It repeats the
# marker under each of Ant.b_Metal2 to Ant.b_TopMetal2, whose cumulative sums
# include Metal1, so that one net gives seven violations.
test long {a Metal1 run of 400 times the gate area fails} -body {
    check $cases long
} -result "exit 1
antenna: violation: Ant.b_Metal1: 1 marker at (0.370, 0.075)-(0.500, 0.225), ratio 400.00
antenna: violation: Ant.b_Metal2: 1 marker at (0.370, 0.075)-(0.500, 0.225), ratio 400.00
antenna: violation: Ant.b_Metal3: 1 marker at (0.370, 0.075)-(0.500, 0.225), ratio 400.00
antenna: violation: Ant.b_Metal4: 1 marker at (0.370, 0.075)-(0.500, 0.225), ratio 400.00
antenna: violation: Ant.b_Metal5: 1 marker at (0.370, 0.075)-(0.500, 0.225), ratio 400.00
antenna: violation: Ant.b_TopMetal1: 1 marker at (0.370, 0.075)-(0.500, 0.225), ratio 400.00
antenna: violation: Ant.b_TopMetal2: 1 marker at (0.370, 0.075)-(0.500, 0.225), ratio 400.00
antenna: FAIL (7 violations, 7 markers)"

test nested {a long run in a cell below is placed in the checked cell} -body {
    check $cases nested
} -result "exit 1
antenna: violation: Ant.b_Metal1: 1 marker in cell long at (0.370, 0.075)-(0.500, 0.225), by one of its placements at (9.775, 20.370)-(9.925, 20.500) in nested, ratio 400.00
antenna: violation: Ant.b_Metal2: 1 marker in cell long at (0.370, 0.075)-(0.500, 0.225), by one of its placements at (9.775, 20.370)-(9.925, 20.500) in nested, ratio 400.00
antenna: violation: Ant.b_Metal3: 1 marker in cell long at (0.370, 0.075)-(0.500, 0.225), by one of its placements at (9.775, 20.370)-(9.925, 20.500) in nested, ratio 400.00
antenna: violation: Ant.b_Metal4: 1 marker in cell long at (0.370, 0.075)-(0.500, 0.225), by one of its placements at (9.775, 20.370)-(9.925, 20.500) in nested, ratio 400.00
antenna: violation: Ant.b_Metal5: 1 marker in cell long at (0.370, 0.075)-(0.500, 0.225), by one of its placements at (9.775, 20.370)-(9.925, 20.500) in nested, ratio 400.00
antenna: violation: Ant.b_TopMetal1: 1 marker in cell long at (0.370, 0.075)-(0.500, 0.225), by one of its placements at (9.775, 20.370)-(9.925, 20.500) in nested, ratio 400.00
antenna: violation: Ant.b_TopMetal2: 1 marker in cell long at (0.370, 0.075)-(0.500, 0.225), by one of its placements at (9.775, 20.370)-(9.925, 20.500) in nested, ratio 400.00
antenna: FAIL (7 violations, 7 markers)"

test short {a Metal1 run of 10 times the gate area passes} -body {
    check $cases short
} -match glob -result "exit 0\nantenna: pass (* rules, no marker)"

test at-limit {a Metal1 run of 200.00 times the gate area fails} -body {
    check $cases at_limit
} -match glob -result "exit 1
antenna: violation: Ant.b_Metal1: 1 marker at (0.370, 0.075)-(0.500, 0.225), ratio 200.00
*
antenna: FAIL (7 violations, 7 markers)"

test under-limit {a Metal1 run of 199.99 times the gate area passes} -body {
    check $cases under_limit
} -match glob -result "exit 0\nantenna: pass (* rules, no marker)"

# missing and garbled inputs
test missing-file {a missing GDS fails} -body {
    check [case antenna_absent.gds] long
} -match glob -result "exit 2
antenna: error: */build/test/antenna/antenna_absent.gds: GDS file not found
antenna: FAIL (cannot check)"

test not-gds {a text file fails before KLayout reads it} -body {
    check [write [case antenna_not_gds.gds] "not a layout\n"] long
} -match glob -result "exit 2
antenna: error: */antenna_not_gds.gds: not a GDS file (no GDS header record)
antenna: FAIL (cannot check)"

test truncated {a GDS cut short fails} -body {
    set channel [open $cases rb]
    set head [read $channel 120]
    close $channel
    set path [case antenna_truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel $head
    close $channel
    check $path long
} -match glob -result "exit 2
antenna: error: */antenna_truncated.gds: cannot read GDS: the file ends at byte 120 inside the record at byte 116
antenna: FAIL (cannot check)"

test missing-cell {a cell that the file does not hold fails} -body {
    check $cases nocell
} -match glob -result "exit 2
antenna: error: */antenna_cases.gds: no cell nocell (cells: at_limit, long, nested, sg13_lv_nmos, short, under_limit)
antenna: FAIL (cannot check)"

test missing-klayout {a PATH without klayout fails} -setup {
    python
    set path $env(PATH)
    set env(PATH) [file join $folder empty]
    file mkdir $env(PATH)
} -body {
    check $cases short
} -cleanup {
    set env(PATH) $path
} -result "exit 2
antenna: error: klayout not found on PATH
antenna: FAIL (cannot check)"

test missing-deck {a deck that is not there fails} -body {
    check $cases short --deck [case absent.drc]
} -match glob -result "exit 2
antenna: error: antenna deck not found: */build/test/antenna/absent.drc
antenna: FAIL (cannot check)"

# stand-ins for the deck
test crash {a deck that raises an error fails} -body {
    check $cases short --deck [deck crash {raise "stand-in crash"}]
} -match glob -result "exit 2
antenna: error: the antenna deck failed, klayout exit status 1: ERROR: In */crash.drc: stand-in crash (see */klayout.out)
antenna: FAIL (cannot check)"

test unsaved {a report that KLayout cannot save fails, though klayout exits 0} -body {
    check $cases short --deck [deck unsaved "source(\$input, \$topcell)
report('stand-in', '[case absent/antenna.lyrdb]')"]
} -match glob -result "exit 2
antenna: error: the antenna deck failed, klayout exit status 0: ERROR: RuntimeError: Unable to open file: */absent/antenna.lyrdb * (see */klayout.out)
antenna: FAIL (cannot check)"

test garbled {a report cut short fails} -body {
    check $cases short --deck [deck garbled {File.write($report, "<report-database><categories>")}]
} -match glob -result "exit 2
antenna: error: cannot parse the report */antenna.lyrdb: no element found: line 1, column 29
antenna: FAIL (cannot check)"

test no-rules {a report that lists no rules fails} -body {
    check $cases short --deck [deck no_rules {File.write($report, "<report-database><top-cell>short</top-cell><categories/><items/></report-database>")}]
} -match glob -result "exit 2
antenna: error: the report */antenna.lyrdb lists no rules
antenna: FAIL (cannot check)"

# a report with one rule and no marker
set empty_report {<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>short</top-cell>
 <categories>
  <category>
   <name>Ant.a</name>
   <description>stand-in</description>
  </category>
 </categories>
 <items>
 </items>
</report-database>
}

test empty-report {a report of this run with rules and no marker passes} -body {
    check $cases short --deck [deck empty "File.write(\$report, '$empty_report')"]
} -result "exit 0\nantenna: pass (1 rule, no marker)"

# The same report left by an earlier run would pass, so the check removes it
# before the run.
test stale {a deck that writes no report fails, though an old empty report is there} -setup {
    write [file join [run_folder short] antenna.lyrdb] $empty_report
} -body {
    check $cases short --deck [deck silent {puts "stand-in: no report"}]
} -match glob -result "exit 2
antenna: error: the deck wrote no report */build/test/antenna/run/short/antenna.lyrdb
antenna: FAIL (cannot check)"

cleanupTests
