# Test runner

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# take -file PATTERN to run only some files
set options {}
set pattern *.test
foreach {name value} $argv {
    if {$name eq "-file"} {
        set pattern $value
    } else {
        lappend options $name $value
    }
}
set files [lsort [glob -nocomplain -directory $here $pattern]]

# print each test as it passes unless told otherwise
if {"-verbose" ni $options} {
    lappend options -verbose pe
}

set passed 0
set failed 0
if {[llength $files] == 0} {
    puts "no test files in $here"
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
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
