# Testbench runs

package require Tcl 8.6
package require pointbias::spice
package require pointbias::dft
package require pointbias::null
package provide pointbias::bench 0.1

namespace eval ::pointbias::bench {
    namespace export half_twotone half_parallel null_sweep

    variable decks [file join [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]] bench]

    variable half_required {nx ic re rs rl amp}
    variable half_defaults {f1 2.40e9 f2 2.44e9 vce 1.0 selft 0 corner typ library cornerHBT.lib}
    variable corners {typ bcs wcs}

    # parameters that are names, not numbers
    variable names {corner library}

    # The null sweep runs the base from 0.6 to 0.95 V in 0.5 mV steps, which
    # holds the null of Nx = 1 to 10 with 0 to 30 ohm.
    variable null_required {nx re}
    variable null_defaults {vce 1.0 selft 0 corner typ temp 27 start 0.6 stop 0.95 step 0.5m}

    # the kit's npn13G2 scales from 1 to 10 emitters
    variable largest_nx 10

    # a bias within 0.1 % of the target
    variable bias_tolerance 1e-3
}

proc ::pointbias::bench::progress {message} {
    puts stderr "bench: $message"
    flush stderr
}

proc ::pointbias::bench::read_text {path} {
    # read a deck
    if {![file isfile $path]} {
        error "$path: deck not found" {} {POINTBIAS BENCH}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::pointbias::bench::merge_parameters {params required defaults} {
    variable corners
    variable names

    # merge with the defaults and refuse unknown names
    if {[catch {dict size $params}]} {
        error "parameters must be a dict, got '$params'" {} {POINTBIAS BENCH}
    }
    set known [concat $required [dict keys $defaults]]
    dict for {name text} $params {
        if {$name ni $known} {
            error "unknown parameter '$name', expected one of: $known" {} {POINTBIAS BENCH}
        }
    }
    foreach name $required {
        if {![dict exists $params $name]} {
            error "parameter '$name' is missing" {} {POINTBIAS BENCH}
        }
    }
    set params [dict merge $defaults $params]

    # read the numbers in SPICE notation
    set result [dict create]
    dict for {name text} $params {
        if {$name in $names} {
            continue
        }
        if {[catch {::pointbias::spice::value $text} number]} {
            error "parameter $name: $number" {} {POINTBIAS BENCH}
        }
        dict set result $name $number
    }

    # check the shared values
    set corner [dict get $params corner]
    if {$corner ni $corners} {
        error "corner must be one of $corners, got '$corner'" {} {POINTBIAS BENCH}
    }
    dict set result corner $corner
    if {[dict exists $params library]} {
        dict set result library [library [dict get $params library]]
    }
    dict set result nx [emitters [dict get $result nx]]
    dict set result selft [switch_value [dict get $result selft]]
    return $result
}

proc ::pointbias::bench::emitters {nx} {
    variable largest_nx
    if {$nx != round($nx) || $nx < 1 || $nx > $largest_nx} {
        error "nx must be a whole number from 1 to $largest_nx, got $nx" {} {POINTBIAS BENCH}
    }
    return [expr {int(round($nx))}]
}

# The HBT corner library is the kit's cornerHBT.lib, found on the kit's
# source path, or a copy named by its absolute path.
proc ::pointbias::bench::library {path} {
    if {$path eq "cornerHBT.lib"} {
        return $path
    }
    if {[file pathtype $path] ne "absolute" || [regexp {[\s'"]} $path]} {
        error "library must be cornerHBT.lib or an absolute path without spaces or quotes, got '$path'" \
            {} {POINTBIAS BENCH}
    }
    if {![file isfile $path]} {
        error "$path: corner library not found" {} {POINTBIAS BENCH}
    }
    return $path
}

proc ::pointbias::bench::switch_value {selft} {
    if {$selft ni {0 1 0.0 1.0}} {
        error "selft must be 0 or 1, got $selft" {} {POINTBIAS BENCH}
    }
    return [expr {int($selft)}]
}

proc ::pointbias::bench::half_parameters {params} {
    variable half_required
    variable half_defaults
    set result [merge_parameters $params $half_required $half_defaults]

    # check each value
    dict with result {}
    foreach name {ic re rs rl amp f1 f2 vce} {
        if {[dict get $result $name] <= 0} {
            error "$name must be positive, got [dict get $result $name]" {} {POINTBIAS BENCH}
        }
    }
    if {$f2 <= $f1 || 2 * $f1 <= $f2} {
        error "need 0 < f2 - f1 < f1, got f1 $f1 Hz and f2 $f2 Hz" {} {POINTBIAS BENCH}
    }
    return $result
}

proc ::pointbias::bench::half_params_file {parameters} {
    # one .param line a value, then the corner section
    set lines {}
    foreach name {nx ic re rs rl vce amp f1 f2 selft} {
        lappend lines [format ".param %s = %.12g" $name [dict get $parameters $name]]
    }
    lappend lines ".lib [dict get $parameters library] hbt_[dict get $parameters corner]"
    return [join $lines \n]
}

proc ::pointbias::bench::check_bias {ic_a ic} {
    variable bias_tolerance

    # compare the printed current with the target
    if {![::pointbias::spice::decimal $ic_a] || abs($ic_a / $ic - 1.0) > $bias_tolerance} {
        error "half_twotone: collector current $ic_a A is not within 0.1 % of $ic A" \
            {} {POINTBIAS BENCH}
    }
    return $ic_a
}

# deck and files of a half two-tone run
proc ::pointbias::bench::half_job {folder parameters} {
    variable decks
    set deck [read_text [file join $decks half_twotone.cir]]
    return [list $folder $deck [dict create params.spice [half_params_file $parameters]]]
}

# figures of a half two-tone run from its log and waveform
proc ::pointbias::bench::half_result {folder parameters status figures} {
    dict with parameters {}
    if {$status} {
        set errors [::pointbias::spice::log_errors $folder]
        if {[llength $errors] > 0} {
            append figures "; the log says: [join $errors {; }]"
        }
        error "half_twotone: $figures" {} {POINTBIAS BENCH}
    }

    # check the bias
    foreach name {ic_a vbb_v vce_v vbei_v vbci_v cbe_f cbc_f} {
        if {![dict exists $figures $name]} {
            error "half_twotone: the run in $folder printed no $name" {} {POINTBIAS BENCH}
        }
    }
    set ic_a [dict get $figures ic_a]
    check_bias $ic_a $ic
    progress "half_twotone: ic_a = $ic_a, vbb_v = [dict get $figures vbb_v], vce_v = [dict get $figures vce_v]"

    # measure one beat period from the first grid point
    set samples [::pointbias::dft::read_wrdata [file join $folder collector.txt]]
    set start [lindex $samples 0 0]
    set period [expr {1.0 / ($f2 - $f1)}]
    set frequencies [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]]
    set amplitudes [::pointbias::dft::amplitudes $samples $start $period $frequencies]
    set measured [::pointbias::dft::imd3 $amplitudes $f1 $f2]

    # output power and transducer gain per tone
    set tone_v [dict get $measured tone_v]
    set pout_w [expr {$tone_v ** 2 / (2.0 * $rl)}]
    set available_w [expr {$amp ** 2 / (8.0 * $rs)}]
    set result [dict create ic_a $ic_a]
    foreach name {vbb_v vce_v vbei_v vbci_v cbe_f cbc_f} {
        dict set result $name [dict get $figures $name]
    }
    foreach name {imd3_dbc lower_dbc upper_dbc} {
        dict set result $name [dict get $measured $name]
    }
    dict set result tone_v $tone_v
    dict set result pout_dbm [expr {10.0 * log10($pout_w / 1e-3)}]
    dict set result gain_db [expr {10.0 * log10($pout_w / $available_w)}]
    progress [format "half_twotone: imd3_dbc = %.2f, pout_dbm = %.2f, gain_db = %.2f in %s" \
        [dict get $result imd3_dbc] [dict get $result pout_dbm] [dict get $result gain_db] $folder]
    return $result
}

proc ::pointbias::bench::half_twotone {folder params} {
    # check the parameters
    set parameters [half_parameters $params]
    dict with parameters {}

    # run the deck
    progress "half_twotone: nx $nx, ic $ic A, re $re ohm, rs $rs ohm, rl $rl ohm, amp $amp V, $corner, in $folder"
    set begin [clock milliseconds]
    set status [catch {::pointbias::spice::run {*}[half_job $folder $parameters]} figures]
    progress [format "half_twotone: ngspice took %.2f s" \
        [expr {([clock milliseconds] - $begin) / 1000.0}]]
    return [half_result $folder $parameters $status $figures]
}

# half two-tone runs side by side
#
# runs is a list of folder and parameters. Every run ends before the first
# error, naming its folder, is raised. Returns one result a run, in order.
proc ::pointbias::bench::half_parallel {runs workers} {
    # check every run first
    set checked {}
    set jobs {}
    foreach run $runs {
        lassign $run folder params
        set parameters [half_parameters $params]
        lappend checked $parameters
        lappend jobs [half_job $folder $parameters]
    }

    # run them all, then read each
    progress "half_parallel: [llength $jobs] runs on $workers workers"
    set outcomes [::pointbias::spice::run_parallel $jobs $workers]
    set results {}
    set failures {}
    foreach run $runs parameters $checked outcome $outcomes {
        lassign $outcome status figures
        if {[catch {half_result [lindex $run 0] $parameters $status $figures} result]} {
            lappend failures "[lindex $run 0]: $result"
            continue
        }
        lappend results $result
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $runs] runs failed: [join $failures {; }]" \
            {} {POINTBIAS BENCH}
    }
    return $results
}

proc ::pointbias::bench::null_parameters {params} {
    variable null_required
    variable null_defaults
    set result [merge_parameters $params $null_required $null_defaults]

    # check each value
    dict with result {}
    if {$re < 0} {
        error "re must be zero or positive, got $re" {} {POINTBIAS BENCH}
    }
    foreach name {vce step} {
        if {[dict get $result $name] <= 0} {
            error "$name must be positive, got [dict get $result $name]" {} {POINTBIAS BENCH}
        }
    }
    if {$stop <= $start} {
        error "need start < stop, got $start V and $stop V" {} {POINTBIAS BENCH}
    }
    return $result
}

proc ::pointbias::bench::null_sweep {folder params} {
    variable decks

    # check the parameters
    set parameters [null_parameters $params]
    dict with parameters {}

    # write one .param line a value, then the corner section
    set lines {}
    foreach name {nx re vce selft temp start stop step} {
        lappend lines [format ".param %s = %.12g" $name [dict get $parameters $name]]
    }
    lappend lines ".lib cornerHBT.lib hbt_$corner"

    # run the deck
    set deck [read_text [file join $decks null_sweep.cir]]
    progress "null_sweep: nx $nx, re $re ohm, vce $vce V, selft $selft, $corner, $temp C, in $folder"
    set status [catch {::pointbias::spice::run $folder $deck \
        [dict create params.spice [join $lines \n]]} figures]
    if {$status} {
        set errors [::pointbias::spice::log_errors $folder]
        if {[llength $errors] > 0} {
            append figures "; the log says: [join $errors {; }]"
        }
        error "null_sweep: $figures" {} {POINTBIAS BENCH}
    }

    # find the null
    set i0 [::pointbias::null::sweep [file join $folder sweep.txt]]
    progress [format "null_sweep: i0_a = %.6g over %s points" $i0 [dict get $figures points]]
    return [dict merge $figures [dict create i0_a $i0]]
}
