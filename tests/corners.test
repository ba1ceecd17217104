# Worst-case pick tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::corners

set corners {typical slow_cold slow_hot fast_cold fast_hot}

proc progress {message} {
    puts "corners: $message"
    flush stdout
}

# pick the worst and print it
proc pick {values sense} {
    set result [::pointbias::corners::worst $values $sense $::corners]
    progress "$sense of [dict values $values]: [join $result { at }]"
    return $result
}

# return the error code and message of a failed pick
proc refused {values sense {corners {}}} {
    if {$corners eq ""} {
        set corners $::corners
    }
    if {![catch {::pointbias::corners::worst $values $sense $corners} message options]} {
        return "no error"
    }
    progress "refused: $message"
    return [list [dict get $options -errorcode] $message]
}

# Each pick is made with the worst value first and last, since a pick that
# takes the wrong end of the order passes one of the two.
test worst-lower-first {the least value of a lower limit, first in order} -body {
    pick {typical 10.5 slow_cold 11.2 slow_hot 12.0 fast_cold 11.9 fast_hot 11.1} min
} -result {typical 10.5}

test worst-lower-last {the least value of a lower limit, last in order} -body {
    pick {typical 12.0 slow_cold 11.2 slow_hot 11.9 fast_cold 11.1 fast_hot 10.5} min
} -result {fast_hot 10.5}

test worst-upper-first {the greatest value of an upper limit, first in order} -body {
    pick {typical 29.1 slow_cold 27.0 slow_hot 27.4 fast_cold 28.2 fast_hot 26.9} max
} -result {typical 29.1}

test worst-upper-last {the greatest value of an upper limit, last in order} -body {
    pick {typical 26.9 slow_cold 27.0 slow_hot 27.4 fast_cold 28.2 fast_hot 29.1} max
} -result {fast_hot 29.1}

test worst-negative {negative figures, as IMD3 in dBc, take the greatest} -body {
    pick {typical -45.2 slow_cold -44.1 slow_hot -46.0 fast_cold -43.9 fast_hot -44.0} max
} -result {fast_cold -43.9}

test worst-tie {equal values go to the first corner of the list} -body {
    pick {fast_hot 10.0 typical 10.0 slow_cold 11 slow_hot 12 fast_cold 13} min
} -result {typical 10.0}

test worst-corner-missing {a corner with no value fails} -body {
    refused {typical 10.5 slow_cold 11.2 slow_hot 12.0 fast_cold 11.9} min
} -match glob -result {{POINTBIAS CORNERS} {corner fast_hot has no value}}

test worst-not-number {a value that is not a number fails} -body {
    refused {typical 10.5 slow_cold 11.2 slow_hot nan fast_cold 11.9 fast_hot 11.1} min
} -result {{POINTBIAS CORNERS} {corner slow_hot has the value 'nan', not a number}}

test worst-unknown-corner {a corner outside the list fails} -body {
    refused {typical 1 slow_cold 1 slow_hot 1 fast_cold 1 fast_hot 1 crossing 0} min
} -match glob -result {{POINTBIAS CORNERS} {corner crossing is not one of *}}

test worst-sense {a sense other than min or max fails} -body {
    refused {typical 1 slow_cold 1 slow_hot 1 fast_cold 1 fast_hot 1} least
} -result {{POINTBIAS CORNERS} {the sense of a limit is min or max, got 'least'}}

test worst-garbled {figures that are not a dict fail} -body {
    refused {typical 1 slow_cold} min
} -result {{POINTBIAS CORNERS} {the figures are not a dict of corner and value}}

test margin-sense {the margin is positive when met, in both senses} -body {
    list [::pointbias::corners::margin 12.5 min 10] [::pointbias::corners::margin -45 max -36] \
        [::pointbias::corners::margin 31 max 30]
} -result {2.5 9 -1}

# The specification's corners, read from the locked limits
test limits-corners {the limits file gives the five corners in order} -body {
    set read [::pointbias::corners::read_limits [file join $root signoff driver.limits.toml]]
    foreach corner $read {
        progress "limits: $corner"
    }
    lmap corner $read {list [dict get $corner name] [dict get $corner hbt] [dict get $corner res] \
        [dict get $corner temp]}
} -result {{typical typ typ 27} {slow_cold wcs wcs -25} {slow_hot wcs wcs 100} {fast_cold bcs bcs -25} {fast_hot bcs bcs 100}}

test limits-missing {a missing limits file fails} -body {
    catch {::pointbias::corners::read_limits [file join $here cases no_such_limits.toml]} message options
    list [dict get $options -errorcode] [string match {*limits file not found} $message]
} -result {{POINTBIAS CORNERS} 1}

test limits-garbled {a corner with a garbled temperature fails} -body {
    set path [file join $root build test corners_garbled.toml]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"typical\"\nprocess = \"tt\"\nvdd = 2.5\ntemp = warm"
    close $channel
    catch {::pointbias::corners::read_limits $path} message options
    progress "garbled: $message"
    list [dict get $options -errorcode] [string match {*temp 'warm' is not a number} $message]
} -result {{POINTBIAS CORNERS} 1}

# The garbled key line of tests/cases/corners/garbled_key.toml is its line 7,
# after a comment, blank lines, a top key and the heading, which all count.
# The message must name that line, not the one before or after it.
test limits-garbled-line {a garbled key line in a corner table is named by its own line number} -body {
    set path [file join $here cases corners garbled_key.toml]
    set channel [open $path]
    set seventh [lindex [split [read $channel] \n] 6]
    close $channel
    catch {::pointbias::corners::read_limits $path} message options
    set message [string map [list [file join $here cases]/ CASES/] $message]
    progress "garbled line: $message"
    list $seventh [dict get $options -errorcode] $message
} -result {{process: "tt"} {POINTBIAS CORNERS} {CASES/corners/garbled_key.toml line 7: expected 'key = value' in a corner table, got 'process: "tt"'}}

cleanupTests
