# ngspice run tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::spice

set folder [file join $root build test spice]

proc progress {message} {
    puts "spice: $message"
    flush stdout
}

# a deck whose control block runs the given lines
proc deck {lines} {
    return [join [list "spice module test" "r1 a 0 1k" "v1 a 0 1" ".control" "op" {*}$lines ".endc" ".end"] \n]
}

test run-figures {a run returns the name = value lines it printed} -body {
    progress "running a one-resistor deck"
    ::pointbias::spice::run [file join $folder figures] \
        [deck {"let i_ma = -v1#branch * 1000" {echo "i_ma = $&i_ma"}}]
} -match glob -result {i_ma 1*}

test run-own-folder {the run folder holds the deck, the kit's .spiceinit and the log} -body {
    ::pointbias::spice::run [file join $folder own] [deck {{echo "x = 1"}}]
    set own [file join $folder own]
    lmap name {.spiceinit deck.cir ngspice.log} {file isfile [file join $own $name]}
} -result {1 1 1}

# ngspice-45 starts two OpenMP threads whatever OMP_NUM_THREADS says.
test run-one-thread {a run sets ngspice's own thread count to one} -body {
    set figures [::pointbias::spice::run [file join $folder threads] [deck {{echo "threads = $num_threads"}}]]
    progress "num_threads in the run: [dict get $figures threads]"
    dict get $figures threads
} -result 1

# ngspice buffers its output and writes its notes at once, so in one file
# a note can land inside a figure's line. A size run read 'vb_v = 7.82357Note:
# Starting dynamic gmin stepping' that way.
test run-notes-apart {the notes of gmin stepping go to ngspice.err and not into the figures' log} -body {
    set figures [::pointbias::spice::run [file join $folder notes] \
        [deck [list {echo "x = 1.23456789012345"} "option noopiter" "op"]]]
    set texts {}
    foreach name {ngspice.log ngspice.err} {
        set path [file join $folder notes $name]
        if {![file isfile $path]} {
            error "$path: not written"
        }
        set channel [open $path]
        lappend texts [read $channel]
        close $channel
    }
    lassign $texts log err
    list [dict get $figures x] [string match "*Starting dynamic gmin stepping*" $log] \
        [string match "*Starting dynamic gmin stepping*" $err]
} -result {1.23456789012345 0 1}

test run-error-stderr {an error that ngspice writes to its errors fails the run} -body {
    ::pointbias::spice::run [file join $folder error_stderr] [deck {{echo "x = 1"} "alter no_such_device dc = 1"}]
} -returnCodes error -match glob -result {ngspice reported 'Error: no such device or model name no_such_device'*}

test run-no-value {a run that prints no value fails} -body {
    ::pointbias::spice::run [file join $folder no_value] [deck {}]
} -returnCodes error -match glob -result {*ngspice.log: the run printed no 'name = value' line}

test run-error-line {a run that prints an error line and exits 0 fails} -body {
    ::pointbias::spice::run [file join $folder error_line] [deck {{echo "x = 1"} {echo "error: planted"}}]
} -returnCodes error -match glob -result {ngspice reported 'error: planted'*}

test run-exit-status {a run that exits non-zero fails} -body {
    ::pointbias::spice::run [file join $folder exit_status] [deck {{echo "x = 1"} "quit 3"}]
} -returnCodes error -match glob -result {ngspice exited with status 3*}

test run-garbled {a value that is no number names its line} -body {
    ::pointbias::spice::run [file join $folder garbled] [deck {{echo "x = 3.O3"}}]
} -returnCodes error -match glob -result {*ngspice.log line * value '3.O3' of x is not a number}

test run-nan {a value of nan is refused} -body {
    ::pointbias::spice::run [file join $folder nan] [deck {"let x = sqrt(-1)" {echo "x = nan"}}]
} -returnCodes error -match glob -result {*value 'nan' of x is not a number}

test run-hexadecimal {a hexadecimal value is refused} -body {
    ::pointbias::spice::run [file join $folder hexadecimal] [deck {{echo "x = 0x11"}}]
} -returnCodes error -match glob -result {*value '0x11' of x is not a number}

test run-overflow {a value too large for a double is refused} -body {
    ::pointbias::spice::run [file join $folder overflow] [deck {{echo "x = 1e999"}}]
} -returnCodes error -match glob -result {*value of x is '1e999', not a finite number}

test run-extra-file {extra files are written beside the deck} -body {
    ::pointbias::spice::run [file join $folder extra] \
        [join [list "extra file test" ".include values.spice" "r1 a 0 {r}" "v1 a 0 1" \
            ".control" "op" "let i = -v1#branch" {echo "i = $&i"} ".endc" ".end"] \n] \
        [dict create values.spice ".param r = 500"]
} -match glob -result {i 0.002*}

test missing-ngspice {a PATH without ngspice is an error} -setup {
    set path $env(PATH)
    set env(PATH) [file join $here cases]
} -body {
    ::pointbias::spice::run [file join $folder missing] [deck {}]
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {ngspice not found on PATH}

# parallel runs
test parallel-order {parallel runs come back in the order of the jobs, whichever ends first} -body {
    progress "running five decks on two workers"
    set jobs {}
    foreach k {1 2 3 4 5} {
        lappend jobs [list [file join $folder parallel_$k] \
            [deck [list "let k = $k" {echo "k = $&k"}]]]
    }
    lmap outcome [::pointbias::spice::run_parallel $jobs 2] {
        lassign $outcome code figures
        list $code [dict get $figures k]
    }
} -result {{0 1} {0 2} {0 3} {0 4} {0 5}}

test parallel-failure {a failed run is returned as an error and the others go on} -body {
    set jobs [list \
        [list [file join $folder parallel_good] [deck {{echo "x = 1"}}]] \
        [list [file join $folder parallel_bad] [deck {{echo "x = 1"} "quit 3"}]] \
        [list [file join $folder parallel_silent] [deck {}]]]
    set patterns {{x 1} {ngspice exited with status 3, see *ngspice.log} {*the run printed no 'name = value' line}}
    lmap outcome [::pointbias::spice::run_parallel $jobs 3] pattern $patterns {
        lassign $outcome code result
        list $code [string match $pattern $result]
    }
} -result {{0 1} {1 1} {1 1}}

test commands-order {commands come back in their order, whichever ends first, with their exit} -body {
    set outcomes [::pointbias::spice::run_commands [list {sh -c {sleep 0.3; exit 0}} {sh -c {exit 3}} \
        {sh -c {exit 0}}] 2]
    lmap outcome $outcomes {
        lassign $outcome status message options
        expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}
    }
} -result {0 3 0}

test parallel-workers {a worker count that is no whole number is an error} -body {
    ::pointbias::spice::run_parallel {} 0
} -returnCodes error -result {workers must be a whole number of 1 or more, got '0'}

test cores {the machine has at least one core} -body {
    expr {[::pointbias::spice::cores] >= 1}
} -result 1

test unknown-kit {an unknown kit name is an error} -body {
    ::pointbias::spice::kit_root nokit
} -returnCodes error -match glob -result {unknown kit 'nokit': *nokit is not a folder}

test no-pdk-root {an unset PDK_ROOT is an error} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    ::pointbias::spice::kit_root
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2}

test missing-log {a missing log is an error} -body {
    ::pointbias::spice::figures [file join $folder no_such.log]
} -returnCodes error -match glob -result {*no_such.log: log not found}

# SPICE notation, read by the command line, the deck runner and dft.tcl
test number-suffixes {numbers take the SPICE scale suffixes} -body {
    lmap text {11m 0.5u 2.4g 40meg 3 1e-3 -5 10U 2.4G} {
        format %.6g [::pointbias::spice::value $text]
    }
} -result {0.011 5e-07 2.4e+09 4e+07 3 0.001 -5 1e-05 2.4e+09}

test number-garbled {a number with a stray letter is an error} -body {
    ::pointbias::spice::value 11x
} -returnCodes error -result {'11x' is not a number in SPICE notation}

test number-two-points {a number with two points is an error} -body {
    ::pointbias::spice::value 1.2.3
} -returnCodes error -result {'1.2.3' is not a number in SPICE notation}

test number-empty {an empty value is an error} -body {
    ::pointbias::spice::value ""
} -returnCodes error -result {'' is not a number in SPICE notation}

test value-scales {SPICE scales read as numbers} -body {
    lmap text {2.4g 25n 1meg 10m 3 1.5e-3k 4U} {::pointbias::spice::value $text}
} -result {2400000000.0 2.5e-8 1000000.0 0.01 3.0 1.5 4e-6}

test value-garbled {a unit after the scale is an error} -body {
    ::pointbias::spice::value 2.4ghz
} -returnCodes error -result {'2.4ghz' is not a number in SPICE notation}

# rows after a header
test rows-numbered {rows after the header keep their line numbers and skip blank lines} -body {
    ::pointbias::spice::rows file.txt {{time v} {0 1} {} {1 2}} 1 2 {POINTBIAS TEST}
} -result {{2 {0 1}} {4 {1 2}}}

test rows-short {a row with too few fields names its line and the count} -body {
    ::pointbias::spice::rows file.txt {{time v} {0 1} {1}} 1 2 {POINTBIAS TEST}
} -returnCodes error -result {file.txt line 3: expected 2 numbers, got 1}

test rows-shape {a named row shape stands in the error} -body {
    ::pointbias::spice::rows file.txt {{f v} {1 2 3}} 1 2 {POINTBIAS TEST} {FREQUENCY VALUE}
} -returnCodes error -result {file.txt line 2: expected the row 'FREQUENCY VALUE', got '1 2 3'}

cleanupTests
