# Tool fault tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set folder [file join $root build test faults]
lappend auto_path [file join $root lib]
package require pointbias::spice

proc progress {message} {
    puts "faults: $message"
    flush stdout
}

# copy the tool and its tests, and plant a patch
proc planted {name patch} {
    set copy [file join $::folder $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {lib bench tests} {
        file copy [file join $::root $part] $copy
    }
    if {$patch ne ""} {
        set path [file join $::root tests faults $patch]
        if {![file isfile $path]} {
            error "$path not found"
        }
        progress "planting $patch in $copy"
        exec [::pointbias::spice::program patch] -p1 -d $copy -i $path
    }
    return $copy
}

# run the IMD3 tests in a copy and return the runner's closing line
proc run_checks {copy} {
    set command [list [info nameofexecutable] [file join $copy tests all.tcl] -file imd3.test]
    set channel [open |[list {*}$command < /dev/null 2>@1] r]
    set last ""
    while {[gets $channel line] >= 0} {
        puts "  copy> $line"
        flush stdout
        if {[regexp {^\d+ passed, \d+ failed$} $line]} {
            set last $line
        }
    }
    catch {close $channel}
    if {$last eq ""} {
        error "the runner in $copy printed no closing line"
    }
    return $last
}

# the patches announce themselves
test patches-marked {each tool fault patch starts by saying it is a deliberate test bug} -body {
    lmap patch {square_dropped.patch coefficient_swap.patch} {
        set channel [open [file join $here faults $patch]]
        set first [gets $channel]
        close $channel
        string match "Deliberate test bug*" $first
    }
} -result {1 1}

test clean-copy {a clean copy passes both IMD3 tests} -body {
    run_checks [planted clean ""]
} -result {2 passed, 0 failed}

test square-dropped {with the square dropped from IMD3 both tests fail} -body {
    run_checks [planted square_dropped square_dropped.patch]
} -result {0 passed, 2 failed}

test coefficient-swap {with 3/4 swapped for 9/4 both tests fail} -body {
    run_checks [planted coefficient_swap coefficient_swap.patch]
} -result {0 passed, 2 failed}

test missing-patch {a missing patch is an error} -body {
    planted missing no_such.patch
} -returnCodes error -match glob -result {*no_such.patch not found}

cleanupTests
