# Substrate ring check tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout check_ring.py]
set generator [file join $here cases ring_cases.py]
set folder [file join $root build test ring]
set built [file join $root build gds driver_core.gds]

proc progress {message} {
    puts "ring.test: $message"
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

# run the check and keep its exit status, findings and verdict
proc check {gds {cell array}} {
    progress "checking $cell in [file tail $gds]"
    lassign [run [list [program klayout] -zz -r $::script -rd gds=$gds -rd cell=$cell]] status lines
    set kept [list "exit $status"]
    foreach line $lines {
        if {[string match {ring: finding: *} $line] || [regexp {^ring: (pass|FAIL)} $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc case {name} {
    return [file join $::folder $name]
}

# write the test layouts from the committed generator
proc generate {} {
    file delete -force $::folder
    file mkdir $::folder
    progress "writing test layouts into $::folder"
    lassign [run [list [program klayout] -zz -r $::generator -rd output=$::folder]] status lines
    if {$status != 0} {
        error "ring_cases.py exited with status $status"
    }
    set written [lsort [glob -nocomplain -tails -directory $::folder *.gds]]
    progress "[llength $written] test layouts written"
    return $written
}

# test layouts
test generate {the generator writes every test layout} -body {
    generate
} -result [lsort {
    ring_bare_contacts.gds ring_corner_over.gds ring_corner_under.gds
    ring_device_outside.gds ring_gap.gds ring_more_left.gds ring_more_right.gds
    ring_no_cont.gds ring_no_trans.gds ring_none.gds ring_not_gds.gds ring_nwell.gds
    ring_pass.gds ring_side_over.gds ring_side_under.gds ring_truncated.gds
    ring_two_holes.gds
}]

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
} -result "exit 0\nring: pass"

test pass {a closed ring with Cont and Metal1 all round passes} -body {
    check [case ring_pass.gds]
} -result "exit 0\nring: pass"

# ring shape
test gap {a ring with a gap is open} -body {
    check [case ring_gap.gds]
} -result "exit 1
ring: finding: no substrate ring around the npn13G2 of array: the substrate tie at (-1.20, -1.20)-(41.20, 17.20) is open, no piece of it is a closed loop
ring: FAIL (1 finding)"

test none {devices with no ring fail} -body {
    check [case ring_none.gds]
} -result "exit 1
ring: finding: no substrate ring around the npn13G2 of array: no Activ in pSD outside the device cells
ring: FAIL (1 finding)"

test nwell {a ring in NWell ties no substrate} -body {
    check [case ring_nwell.gds]
} -result "exit 1
ring: finding: no substrate ring around the npn13G2 of array: the p+ ring at (-1.20, -1.20)-(41.20, 17.20) lies in NWell, so it ties no substrate
ring: FAIL (1 finding)"

test two-holes {a bar across the ring leaves two holes} -body {
    check [case ring_two_holes.gds]
} -result "exit 1
ring: finding: ring 1 at (-1.20, -1.20)-(41.20, 17.20) has 2 holes; a ring is one closed loop with exactly one hole
ring: FAIL (1 finding)"

# devices
test device-outside {a device outside the ring fails} -body {
    check [case ring_device_outside.gds]
} -result "exit 1
ring: finding: npn13G2 (TRANS) at (44.00, 5.00)-(46.00, 11.00) outside the hole of ring 1
ring: FAIL (1 finding)"

test more-left {of two rings the one with more devices is checked, bigger ring on the left} -body {
    check [case ring_more_left.gds]
} -result "exit 1
ring: finding: npn13G2 (TRANS) at (54.00, 5.00)-(56.00, 11.00) outside the hole of ring 1
ring: FAIL (1 finding)"

test more-right {of two rings the one with more devices is checked, bigger ring on the right} -body {
    check [case ring_more_right.gds]
} -result "exit 1
ring: finding: npn13G2 (TRANS) at (-16.00, 5.00)-(-14.00, 11.00) outside the hole of ring 1
ring: FAIL (1 finding)"

test no-trans {a cell with no TRANS shape cannot be checked} -body {
    check [case ring_no_trans.gds]
} -result "exit 1
ring: finding: cell array has no TRANS shape (npn13G2); the ring has nothing to enclose
ring: FAIL (1 finding)"

# contacts, with the limit at 6 um (LU.d1)
test side-over {contacts that stop for 6.1 um on one side fail} -body {
    check [case ring_side_over.gds]
} -result "exit 1
ring: finding: ring 1: Activ more than 3.00 um from any Cont around (13.00, -1.20)-(13.10, 0.00), a stretch without Cont longer than 6.00 um (LU.d1)
ring: FAIL (1 finding)"

test side-under {contacts that stop for 5.9 um on one side pass} -body {
    check [case ring_side_under.gds]
} -result "exit 0\nring: pass"

test corner-over {a corner whose outer point is 3.1 um from Cont fails} -body {
    check [case ring_corner_over.gds]
} -result "exit 1
ring: finding: ring 1: Activ more than 3.00 um from any Cont around (-1.20, -1.20)-(-1.10, -1.10), a stretch without Cont longer than 6.00 um (LU.d1)
ring: FAIL (1 finding)"

test corner-under {a corner whose outer point is 2.9 um from Cont passes} -body {
    check [case ring_corner_under.gds]
} -result "exit 0\nring: pass"

test no-cont {a ring with no Cont fails} -body {
    check [case ring_no_cont.gds]
} -result "exit 1
ring: finding: ring 1 at (-1.20, -1.20)-(41.20, 17.20) has no Cont
ring: FAIL (1 finding)"

test bare-contacts {Cont without Metal1 on one side fails} -body {
    check [case ring_bare_contacts.gds]
} -result "exit 1
ring: finding: ring 1: Cont without Metal1 in 47 places within (40.52, 0.01)-(40.68, 16.00)
ring: FAIL (1 finding)"

# missing and garbled inputs
test missing-file {a missing GDS fails} -body {
    check [case ring_absent.gds]
} -match glob -result "exit 1
ring: finding: */build/test/ring/ring_absent.gds: GDS file not found
ring: FAIL (1 finding)"

test not-gds {a text file fails before KLayout reads it} -body {
    check [case ring_not_gds.gds]
} -match glob -result "exit 1
ring: finding: */ring_not_gds.gds: not a GDS file (no GDS header record)
ring: FAIL (1 finding)"

test truncated {a GDS cut short cannot be read} -body {
    check [case ring_truncated.gds]
} -match glob -result "exit 1
ring: finding: */ring_truncated.gds: cannot read GDS: Unexpected end-of-file *
ring: FAIL (1 finding)"

test missing-cell {a cell that the file does not hold fails} -body {
    check [case ring_pass.gds] nocell
} -match glob -result "exit 1
ring: finding: */ring_pass.gds: no cell nocell (cells: array, npn)
ring: FAIL (1 finding)"

test missing-klayout {a PATH without klayout is an error} -setup {
    set path $env(PATH)
    set env(PATH) [file join $here cases]
} -body {
    program klayout
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {klayout not found on PATH}

cleanupTests
