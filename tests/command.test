# Command line tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::command
package require pointbias::card
package require pointbias::null

set command [file join $root bin pointbias]

proc progress {message} {
    puts "command: $message"
    flush stdout
}

# run bin/pointbias and return its exit status, stdout and stderr
proc pointbias {args} {
    set errors [file join $::root build test command stderr.txt]
    file mkdir [file dirname $errors]
    set status [catch {exec [info nameofexecutable] $::command {*}$args 2> $errors} output options]
    set code 0
    if {$status != 0} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $error_code 2]
    }
    set channel [open $errors]
    set stderr [read $channel]
    close $channel
    return [list $code $output $stderr]
}

# read name = value lines from the output
proc values {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# pointbias card
test card-figures {card prints the model's terms as name = value} -body {
    lassign [pointbias card --nx 8 --corner typ --temp 27] code output stderr
    set figures [values $output]
    set card [::pointbias::card::hbt -nx 8 -corner typ -temp 27]
    list $code [expr {abs([dict get $figures cje] / [dict get $card cje] - 1) < 1e-5}] \
        [expr {[llength [lmap name {is nf cje pe me cjc pc mc re rbx rbi rcx rci tf ikf} {
            if {[dict exists $figures $name]} {continue}; set name}]] == 0}]
} -result {0 1 1}

test card-progress {progress goes to stderr and figures to stdout} -body {
    lassign [pointbias card --nx 8] code output stderr
    list [string match *pointbias:* $output] [string match "pointbias: reading*" $stderr]
} -result {0 1}

test card-nx-past-limit {card refuses 11 emitters} -body {
    lassign [pointbias card --nx 11] code output stderr
    list $code [string match "*nx must be*from 1 to 10*" $stderr]
} -result {1 1}

# pointbias resistor
test resistor-value {resistor prints r_ohm of the kit's rppd} -body {
    lassign [pointbias resistor --type rppd --w 10u --l 0.5u --corner typ --temp 27] code output
    list $code [format %.2f [dict get [values $output] r_ohm]]
} -result {0 19.98}

test resistor-unknown-type {an unknown resistor type is an error} -body {
    lassign [pointbias resistor --type rpoly --w 10u --l 0.5u] code output stderr
    list $code [string match "*rpoly*" $stderr]
} -result {1 1}

# pointbias predict
test predict-one {one drive prints imd3_dbc, gain_db and the terms used} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output
    set figures [values $output]
    list $code [expr {[dict get $figures imd3_dbc] < -30}] [dict exists $figures gain_db] \
        [dict exists $figures gm_s] [dict exists $figures cbe2_f_per_v2] [dict get $figures pout_dbm]
} -result {0 1 1 1 1 -5}

test predict-list {a list of drives prints one line each} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -15,-10,-5] code output
    set rows [lsearch -all -inline -regexp [split $output \n] {^-?[0-9.]+\s}]
    list $code [llength $rows] [lmap row $rows {lindex $row 0}]
} -result {0 3 {-15.000 -10.000 -5.000}}

test predict-amp {a source amplitude may stand for the output power} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --amp 10m] code output
    list $code [dict get [values $output] amp_v]
} -result {0 0.01}

test predict-slope {IMD3 rises 2 dB for each dB of output in back-off} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -25,-20] code output
    set rows [lsearch -all -inline -regexp [split $output \n] {^-?[0-9.]+\s}]
    set slope [expr {([lindex $rows 1 2] - [lindex $rows 0 2]) / 5.0}]
    expr {abs($slope - 2.0) < 0.05}
} -result 1

test predict-table {--table prints the output table} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5 --table] code output
    list $code [llength [lsearch -all -regexp [split $output \n] {^(dc|w1|w2|2w1-w2|2w2-w1|3w1)\s}]]
} -result {0 6}

test predict-missing-ic {predict without --ic is a usage error} -body {
    lassign [pointbias predict --nx 8 --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output stderr
    list $code [string match "*--ic is required*" $stderr]
} -result {2 1}

test predict-both-drives {predict with --pout and --amp is a usage error} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5 --amp 10m] code output stderr
    list $code [string match "*give either --pout or --amp*" $stderr]
} -result {2 1}

test predict-unknown-option {an unknown option is a usage error} -body {
    lassign [pointbias predict --nx 8 --current 11m] code output stderr
    list $code [string match "*unknown option --current*" $stderr]
} -result {2 1}

test predict-garbled-value {a garbled value is an error} -body {
    lassign [pointbias predict --nx 8 --ic 11q --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output stderr
    list $code [string match "*'11q' is not a number in SPICE notation*" $stderr]
} -result {1 1}

# pointbias null
test null-figures {null prints i0_a and the terms it used} -body {
    lassign [pointbias null --nx 1 --re 10 --vce 1.0 --corner typ --temp 27] code output
    set figures [values $output]
    set card [::pointbias::card::hbt -nx 1 -corner typ -temp 27]
    set estimate [::pointbias::null::estimate $card 10 1.0]
    list $code [expr {abs([dict get $figures i0_a] / [dict get $estimate i0_a] - 1) < 1e-5}] \
        [expr {[llength [lmap name {nf vt_v ikf_a bf re_model_ohm rb_bias_ohm r_series_ohm
            i0_diode_a rth_k_per_w r_thermal_ohm i0_electrothermal_a} {
            if {[dict exists $figures $name]} {continue}; set name}]] == 0}]
} -result {0 1 1}

test null-sweep {null --sweep prints both simulated nulls beside the tool's} -body {
    set runs [file join $::root build test command null]
    lassign [pointbias null --nx 1 --re 10 --sweep --folder $runs] code output
    set figures [values $output]
    list $code [file isfile [file join $runs selft0 sweep.txt]] [file isfile [file join $runs selft1 sweep.txt]] \
        [expr {abs([dict get $figures i0_residual]) < 0.15}] \
        [dict exists $figures i0_sweep_selft1_a] [dict exists $figures i0_electrothermal_residual]
} -result {0 1 1 1 1 1}

test null-missing-re {null without --re is a usage error} -body {
    lassign [pointbias null --nx 1] code output stderr
    list $code [string match "*--re is required*" $stderr]
} -result {2 1}

test null-negative-re {a negative emitter resistance is an error} -body {
    lassign [pointbias null --nx 1 --re -5] code output stderr
    list $code [string match "*emitter resistance must be zero or positive*" $stderr]
} -result {1 1}

test sensitivity-jobs {sensitivity with --jobs 0 is a usage error} -body {
    lassign [pointbias sensitivity --jobs 0] code output stderr
    list $code [string match "*--jobs takes a whole number of 1 or more, got '0'*" $stderr]
} -result {2 1}

test sensitivity-unknown-option {sensitivity with an unknown option is a usage error} -body {
    lassign [pointbias sensitivity --terms cje] code output stderr
    list $code [string match "*unknown option --terms*" $stderr]
} -result {2 1}

test unknown-verb {an unknown command prints the usage} -body {
    lassign [pointbias size --nx 8] code output stderr
    list $code [string match "usage:*" $stderr]
} -result {2 1}

cleanupTests
