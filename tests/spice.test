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

test unknown-kit {an unknown kit name is an error} -body {
    ::pointbias::spice::kit_root nokit
} -returnCodes error -match glob -result {kit 'nokit' not found: *nokit is not a folder}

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

cleanupTests
