# Half-circuit two-tone testbench tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::bench

set folders [file join $root build test bench]
set typical {nx 8 ic 11m re 3 rs 50 rl 33 vce 1.0 amp 10m f1 2.40g f2 2.44g selft 0 corner typ}
set figure_names {ic_a vbb_v vce_v vbei_v vbci_v cbe_f cbc_f imd3_dbc lower_dbc upper_dbc tone_v pout_dbm gain_db}

proc progress {message} {
    puts "bench: $message"
    flush stdout
}

# run the half deck in its own folder and time it
proc run_half {name params} {
    set folder [file join $::folders $name]
    progress "running the half deck in $folder"
    set begin [clock milliseconds]
    set status [catch {::pointbias::bench::half_twotone $folder $params} result options]
    progress [format "ngspice and the DFT took %.2f s" \
        [expr {([clock milliseconds] - $begin) / 1000.0}]]
    return -options $options $result
}

# names of figures that are missing or not numbers
proc bad_figures {figures} {
    set bad {}
    foreach name $::figure_names {
        if {![dict exists $figures $name]} {
            lappend bad $name
            continue
        }
        set value [dict get $figures $name]
        if {![::pointbias::spice::decimal $value]} {
            lappend bad $name
        }
    }
    return $bad
}

# the typical run
test half-typical {nx 8 at 11 mA meets its bias, prints every figure, and its products sit under the tones} -body {
    set figures [run_half typical $typical]
    foreach name $figure_names {
        progress "$name = [dict get $figures $name]"
    }
    set bias_error [expr {abs([dict get $figures ic_a] / 11e-3 - 1.0)}]
    list [bad_figures $figures] [expr {$bias_error <= 1e-3}] \
        [expr {[dict get $figures imd3_dbc] < -20.0}] \
        [expr {[dict get $figures imd3_dbc] >= [dict get $figures lower_dbc]}] \
        [expr {[dict get $figures imd3_dbc] >= [dict get $figures upper_dbc]}]
} -result {{} 1 1 1 1}

test half-impossible {a bias of 1 A fails the deck, and no figure comes back} -body {
    run_half impossible [dict replace $typical ic 1]
} -returnCodes error -match glob -result {half_twotone: ngspice exited with status 1, see *ngspice.log; the log says: error: bias search missed ic by more than 0.1 % after 20 op runs*}

# runs side by side
test half-parallel {two runs side by side give the figures of the same runs one at a time} -body {
    set serial [run_half typical_again $typical]
    set runs [list \
        [list [file join $folders parallel_low] [dict replace $typical amp 5m]] \
        [list [file join $folders parallel_typical] $typical]]
    lassign [::pointbias::bench::half_parallel $runs 2] low parallel
    list [expr {[dict get $low tone_v] < [dict get $parallel tone_v]}] \
        [expr {$serial eq $parallel}]
} -result {1 1}

test half-parallel-failure {a failed run among parallel runs is named with its folder} -body {
    set runs [list \
        [list [file join $folders parallel_good] $typical] \
        [list [file join $folders parallel_impossible] [dict replace $typical ic 1]]]
    ::pointbias::bench::half_parallel $runs 2
} -returnCodes error -match glob -result {1 of 2 runs failed: */parallel_impossible: half_twotone: ngspice exited with status 1*}

# bias limit, both sides
test bias-within {a current 0.099 % off its target passes} -body {
    ::pointbias::bench::check_bias 0.01101089 11e-3
} -result 0.01101089

test bias-past {a current 0.101 % off its target is an error} -body {
    ::pointbias::bench::check_bias 0.01098889 11e-3
} -returnCodes error -result {half_twotone: collector current 0.01098889 A is not within 0.1 % of 11e-3 A}

test bias-garbled {a current that is no number is an error} -body {
    ::pointbias::bench::check_bias nan 11e-3
} -returnCodes error -result {half_twotone: collector current nan A is not within 0.1 % of 11e-3 A}

# parameters
test params-file {the runner writes one .param a value and the corner section} -body {
    ::pointbias::bench::half_params_file [::pointbias::bench::half_parameters \
        [dict replace $typical corner wcs selft 1]]
} -result {.param nx = 8
.param ic = 0.011
.param re = 3
.param rs = 50
.param rl = 33
.param vce = 1
.param amp = 0.01
.param f1 = 2400000000
.param f2 = 2440000000
.param selft = 1
.lib cornerHBT.lib hbt_wcs}

test params-library {a copy of the corner library is named by its absolute path} -body {
    set copy [file join $folders library cornerHBT.lib]
    file mkdir [file dirname $copy]
    close [open $copy w]
    lindex [split [::pointbias::bench::half_params_file [::pointbias::bench::half_parameters \
        [dict replace $typical library $copy]]] \n] end
} -result ".lib [file join $folders library cornerHBT.lib] hbt_typ"

test params-library-relative {a relative path to a corner library is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical library models/cornerHBT.lib]
} -returnCodes error -result {library must be cornerHBT.lib or an absolute path without spaces or quotes, got 'models/cornerHBT.lib'}

test params-library-missing {a missing corner library is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical library /no/such/cornerHBT.lib]
} -returnCodes error -result {/no/such/cornerHBT.lib: corner library not found}

test params-defaults {f1, f2, vce, selft and corner have defaults} -body {
    set parameters [::pointbias::bench::half_parameters {nx 8 ic 11m re 3 rs 50 rl 33 amp 10m}]
    dict filter $parameters key f1 f2 vce selft corner
} -result {f1 2400000000.0 f2 2440000000.0 vce 1.0 selft 0 corner typ}

test params-nx-largest {nx 10 is accepted} -body {
    dict get [::pointbias::bench::half_parameters [dict replace $typical nx 10]] nx
} -result 10

test params-nx-past {nx 11 is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical nx 11]
} -returnCodes error -result {nx must be a whole number from 1 to 10, got 11.0}

test params-nx-fraction {nx 7.5 is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical nx 7.5]
} -returnCodes error -result {nx must be a whole number from 1 to 10, got 7.5}

test params-missing {a missing parameter is an error} -body {
    ::pointbias::bench::half_parameters [dict remove $typical rl]
} -returnCodes error -result {parameter 'rl' is missing}

test params-unknown {an unknown parameter is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical temperature 27]
} -returnCodes error -match glob -result {unknown parameter 'temperature', expected one of: *}

test params-garbled {a value that is no number is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical re 3ohm]
} -returnCodes error -result {parameter re: '3ohm' is not a number in SPICE notation}

test params-corner {an unknown corner is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical corner fast]
} -returnCodes error -result {corner must be one of typ bcs wcs, got 'fast'}

test params-tones {f2 under f1 is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical f1 2.44g f2 2.40g]
} -returnCodes error -result {need 0 < f2 - f1 < f1, got f1 2440000000.0 Hz and f2 2400000000.0 Hz}

test params-selft {selft 2 is an error} -body {
    ::pointbias::bench::half_parameters [dict replace $typical selft 2]
} -returnCodes error -result {selft must be 0 or 1, got 2.0}

cleanupTests
