# Test runner

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# take -file PATTERN to run only some files
# -directory and -pending point the runner at other tests and another
# pending list, which its own test uses.
set options {}
set pattern *.test
set directory $here
set pending [file join [file dirname $here] signoff pending]
foreach {name value} $argv {
    switch -- $name {
        -file {
            set pattern $value
        }
        -directory {
            set directory [file normalize $value]
        }
        -pending {
            set pending [file normalize $value]
        }
        default {
            lappend options $name $value
        }
    }
}
set files [lsort [glob -nocomplain -directory $directory $pattern]]

# print each test as it passes unless told otherwise
if {"-verbose" ni $options} {
    lappend options -verbose pe
}

# read the listed misses
# A row pointbias:miss:FILE/TEST of signoff/pending names a test that is
# known to fail. It is printed and not counted as failed. A listed test that
# passes, or that its file no longer runs, counts as failed, so that its row
# is dropped.
set misses [dict create]
if {[file isfile $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^pointbias:miss:([A-Za-z0-9_]+)/(\S+)\s+(.*)$} $line -> stem test reason]} {
            dict set misses $stem.test $test $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
if {[llength $files] == 0} {
    puts "no test files in $directory"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    puts "==== $name"
    flush stdout

    # run the file in a child tclsh and echo its output as it comes
    set command [list [info nameofexecutable] $file {*}$options < /dev/null 2>@1]
    set channel [open |$command r]
    set counts {}
    set passed_tests {}
    set failed_tests {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            lappend passed_tests $test
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failed_tests $test
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set counts [list $pass $skip $fail]
        }
    }

    # collect the exit status
    set status 0
    if {[catch {close $channel} message options_of_close]} {
        set code [dict get $options_of_close -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "($message)"}]
    }

    # A file that crashes or prints no counts is one failure. A skipped
    # test counts as failed, because a check that did not run is no pass.
    if {$counts eq {}} {
        puts "$name: printed no counts, exit status $status"
        incr failed
        continue
    }
    lassign $counts pass skip fail

    # take the listed misses out of the failures
    set listed [expr {[dict exists $misses $name] ? [dict get $misses $name] : {}}]
    dict for {test reason} $listed {
        if {$test in $failed_tests} {
            puts "$name: $test failed, a listed miss: $reason"
            incr fail -1
            incr missed
        } elseif {$test in $passed_tests} {
            puts "$name: $test passed, but signoff/pending lists it as a miss; drop its row"
            incr fail
        } else {
            puts "$name: $test did not run, but signoff/pending lists it as a miss"
            incr fail
        }
    }
    if {$status ne "0"} {
        puts "$name: exit status $status after its counts"
        incr fail
    }
    if {$skip > 0} {
        puts "$name: $skip skipped, counted as failed"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    puts "$name: $pass passed, [expr {$fail + $skip}] failed"
    flush stdout
}

# count a listed file that is gone
if {$pattern eq "*.test"} {
    foreach name [dict keys $misses] {
        if {![file isfile [file join $directory $name]]} {
            puts "$name: no such test file, but signoff/pending lists a miss in it"
            incr failed
        }
    }
}

if {$missed > 0} {
    puts "$missed listed [expr {$missed == 1 ? "miss" : "misses"}], not counted as failed"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
