# Test runner tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "runner: $message"
    flush stdout
}

# run the runner on the sample tests with a pending list
# Returns the exit status and the lines that the runner itself printed.
proc runner {pending} {
    set command [list [info nameofexecutable] [file join $::here all.tcl] \
        -directory [case runner] -pending [case $pending]]
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^(sample|absent)\.test: |passed, |listed miss}]
    foreach line $lines {
        progress "$pending: $line"
    }
    return [list $status $lines]
}

# listed misses
test miss-not-counted {a listed failure is printed and not counted as failed} -body {
    runner runner_known.pending
} -result {1 {{sample.test: known failed, a listed miss: the sample's known failure} {sample.test: 2 passed, 1 failed} {1 listed miss, not counted as failed} {2 passed, 1 failed}}}

test miss-passes {a listed test that passes counts as failed} -body {
    lindex [runner runner_fixed.pending] 1 1
} -result {sample.test: fixed passed, but signoff/pending lists it as a miss; drop its row}

test miss-passes-count {a listed test that passes adds a failure} -body {
    lindex [runner runner_fixed.pending] 1 end
} -result {2 passed, 2 failed}

test miss-not-run {a listed test that does not run counts as failed} -body {
    set result [runner runner_gone.pending]
    list [lindex $result 0] [lindex $result 1 1] [lindex $result 1 end]
} -result {1 {sample.test: gone did not run, but signoff/pending lists it as a miss} {2 passed, 2 failed}}

test miss-file-gone {a listed test in a missing file counts as failed} -body {
    set result [runner runner_absent.pending]
    list [lindex $result 0] [lindex $result 1 end-2] [lindex $result 1 end]
} -result {1 {absent.test: no such test file, but signoff/pending lists a miss in it} {2 passed, 2 failed}}

test wildcard-ignored {the wildcard row lists no test} -body {
    runner runner_empty.pending
} -result {1 {{sample.test: 2 passed, 2 failed} {2 passed, 2 failed}}}

cleanupTests
