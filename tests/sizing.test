# Sizing tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::sizing
package require pointbias::bench
package require pointbias::confirm

set folder [file join $root build test sizing]
file mkdir $folder
set target_path [file join $root design driver target.tcl]
set target [::pointbias::sizing::read_target $target_path]

proc progress {message} {
    puts "sizing: $message"
    flush stdout
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set errors [file join $::folder $name.stderr]
    set status [catch {exec [info nameofexecutable] [file join $::root bin pointbias] {*}$arguments \
        2> $errors} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex $code 2]
    }
    set channel [open $errors]
    set stderr [string trim [read $channel]]
    close $channel
    return [list $status $output $stderr]
}

# read a file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a refused target's message
proc refused {name text} {
    set path [file join $::folder $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {![catch {::pointbias::sizing::read_target $path} message options]} {
        return "no error"
    }
    progress "$name: $message"
    return [list [dict get $options -errorcode] [string map [list $path TARGET] $message]]
}

# the committed target, with one entry replaced
proc changed {key value} {
    set copy $::target
    dict set copy {*}$key $value
    return $copy
}

# The committed target holds the specification's rows and corners.
test target-rows {the target's rows are the specification's limits} -body {
    set limits [file join $root signoff driver.limits.toml]
    set channel [open $limits]
    set text [read $channel]
    close $channel
    set rows {gain ac.gain_db imd3 twotone.imd3_dbc op1db p1db.op1db_dbm supply_current dc.idd_ma
        supply_current_drive p1db.idd_ma vce_peak p1db.vce_peak_v}
    set result {}
    foreach {row figure} $rows {
        if {![regexp "name = \"$row\"\nfigure = \"$figure\"\n(min|max) = (\\S+)\nunit = \"(\[^\"\]*)\"" \
                $text -> sense limit unit]} {
            lappend result "$row: not in $limits"
            continue
        }
        set entry [dict get $target rows $row]
        progress "$row: limits $sense $limit $unit, target [dict get $entry $sense] [dict get $entry unit]"
        lappend result [expr {[dict exists $entry $sense] && [dict get $entry $sense] == $limit
            && [dict get $entry unit] eq $unit}]
    }
    set result
} -result {1 1 1 1 1 1}

test target-corners {the target's corners are those of the locked limits, in order} -body {
    set read [::pointbias::corners::read_limits [file join $root signoff driver.limits.toml]]
    set expected [lmap corner $read {list [dict get $corner name] [dict get $corner hbt] \
        [dict get $corner res] [expr {double([dict get $corner temp])}]}]
    set given {}
    dict for {name corner} [dict get $target corners] {
        lappend given [list $name [dict get $corner hbt] [dict get $corner res] \
            [expr {double([dict get $corner temp])}]]
    }
    expr {$given eq $expected}
} -result 1

test target-margins {the target keeps the margins of design review DR10} -body {
    list {*}[dict get $target margins]
} -result {gain 1 imd3 3 op1db 2 supply_current 1 supply_current_drive 1 vce_peak 0}

test target-missing {a missing target file fails} -body {
    catch {::pointbias::sizing::read_target [file join $here cases no_such_target.tcl]} message options
    list [dict get $options -errorcode] [string match {*target file not found} $message]
} -result {{POINTBIAS SIZING} 1}

test target-garbled {a target that is no dict fails} -body {
    refused garbled "rows \{ gain"
} -result {{POINTBIAS SIZING} {TARGET: not one Tcl dict of names and values}}

test target-no-limit {a row with neither min nor max fails} -body {
    refused no_limit [changed {rows gain} {unit dB}]
} -match glob -result {{POINTBIAS SIZING} {TARGET: rows gain must have one limit, min or max, got*}}

test target-bad-corner {a corner with an unknown HBT section fails} -body {
    refused bad_corner [changed {corners typical hbt} ttt]
} -result {{POINTBIAS SIZING} {TARGET: corner typical hbt must be typ, wcs or bcs, got 'ttt'}}

test target-bad-nx {a stage Nx past the model's 10 fails} -body {
    refused bad_nx [changed {stage cascode_nx} 11]
} -result {{POINTBIAS SIZING} {TARGET: stage cascode_nx must be a whole number from 1 to 10, got '11'}}

test target-bad-range {a search range that runs downwards fails} -body {
    refused bad_range [changed {search load} {200 60 2}]
} -result {{POINTBIAS SIZING} {TARGET: search load must run upwards by a positive step, got '200 60 2'}}

# the replica's wiring in the target
test target-wiring-missing {a replica without its wiring fails} -body {
    set copy $target
    dict unset copy bias replica wiring_ohm
    refused wiring_missing $copy
} -result {{POINTBIAS SIZING} {TARGET: bias replica wiring_ohm is missing}}

test target-wiring-text {a replica wiring that is no number fails} -body {
    refused wiring_text [changed {bias replica wiring_ohm} 4.813ohm]
} -result {{POINTBIAS SIZING} {TARGET: bias replica wiring_ohm must be a positive number, got '4.813ohm'}}

test target-wiring-zero {a replica wiring of 0 ohm fails} -body {
    refused wiring_zero [changed {bias replica wiring_ohm} 0]
} -result {{POINTBIAS SIZING} {TARGET: bias replica wiring_ohm must be a positive number, got '0'}}

test target-wiring-least {a replica wiring of 0.001 ohm reads} -body {
    refused wiring_least [changed {bias replica wiring_ohm} 0.001]
} -result {no error}

test target-wiring-run {a replica wiring without its run fails} -body {
    refused wiring_run [changed {bias replica wiring_run} " "]
} -result {{POINTBIAS SIZING} {TARGET: bias replica wiring_run must not be empty}}

test target-no-replica {a bias section without the replica fails} -body {
    set copy $target
    dict unset copy bias replica
    refused no_replica $copy
} -result {{POINTBIAS SIZING} {TARGET: section bias replica is missing or not a dict}}

# the replica of the committed pick
# The core half of 2 devices of 8 emitters with 2.357 ohm asks for 37.712
# ohm, and the drawn rppd takes that less the 4.813 ohm of wiring. Its width
# is set for 0.6 um and rounded to the 5 nm grid, so the kit's card gives
# 32.899 ohm within 0.1 %.
set pick {input_count 2 input_nx 8 collector_current 7e-3 degeneration_w 22.72e-6 load_l 7.48e-6}

test replica-width {the pick's replica width draws 16 x 2.357 less 4.813 ohm at 0.6 um} -body {
    set replica [dict get [::pointbias::sizing::candidate_sizing $target $pick] replica]
    set ohm [::pointbias::card::resistor rppd [dict get $replica resistor_w] 0.6e-6]
    progress [format "replica %.3f um by 0.6 um: %.3f ohm by the card, 32.899 ohm asked" \
        [expr {1e6 * [dict get $replica resistor_w]}] $ohm]
    list [lsort [dict keys $replica]] [expr {abs($ohm / 32.899 - 1) <= 1e-3}]
} -result {{cascode_nx nx resistor_w wiring_extracted} 1}

# A candidate whose replica's wiring reaches its resistance is left out.
test replica-room {a wiring just under the replica's resistance leaves room, one at it none} -body {
    set ohm [expr {16 * [dict get [::pointbias::sizing::candidate_sizing $target $pick] core \
        degeneration_extracted]}]
    set under [changed {bias replica wiring_ohm} [expr {$ohm - 0.001}]]
    set at [changed {bias replica wiring_ohm} $ohm]
    list [::pointbias::sizing::Replica_room $under $pick] [::pointbias::sizing::Replica_room $at $pick] \
        [::pointbias::sizing::Buildable $at $pick]
} -result {1 0 0}

# The pick takes the least current, and a tie the fewer emitters, in either
# order of the candidates.
set low {name low idd_drive_ma 23.0 input_count 2 input_nx 8}
set high {name high idd_drive_ma 24.0 input_count 2 input_nx 4}
set close {name close idd_drive_ma 23.05 input_count 2 input_nx 4}

proc names {candidates} {
    lmap candidate [::pointbias::sizing::pick_least $candidates] {dict get $candidate name}
}

test pick-least {the least current comes first, in both orders} -body {
    list [names [list $low $high]] [names [list $high $low]]
} -result {{low high} {low high}}

test pick-tie {a tie within 0.1 mA goes to fewer emitters, in both orders} -body {
    list [names [list $low $close]] [names [list $close $low]]
} -result {{close low} {close low}}

test pick-garbled {a candidate with no current fails} -body {
    catch {::pointbias::sizing::pick_least [list $low {name bad input_count 2 input_nx 8}]} message options
    list [dict get $options -errorcode] [string match {a candidate has no number idd_drive_ma*} $message]
} -result {{POINTBIAS SIZING} 1}

# the half of the plan point, two devices of Nx = 8 at 11 mA
set plan [dict merge {input_count 2 input_nx 8 collector_current 11e-3 degeneration_ohm 2.84
    load_ohm_typical 100} [::pointbias::sizing::Resistors $target 2 2.84 100]]

# gain by hand at low frequency
#
# Two devices driven alike equal one device from twice the source and load.
# Its voltage gain is beta rl / (rs + rb + rpi + (beta + 1) re), and the
# transducer gain of the core is 20 log10 of twice the divider times it.
test gain-hand {a sized half's gain is within 0.5 dB of the hand calculation} -body {
    set corner [dict get $target corners typical]
    set predicted [::pointbias::sizing::predict $target $plan $corner]
    set vce [format %.2f [dict get $predicted vce_input_v]]
    set device [::pointbias::sizing::Device 8 5.5e-3 $vce $corner]
    set gm [dict get $device taylor i1]
    set beta [expr {$gm / [dict get $device taylor gpi]}]
    set shunt [dict get $predicted shunt_ohm]
    set source [expr {2.0 * 50.0 * $shunt / (50.0 + $shunt)}]
    set divider [expr {$shunt / (50.0 + $shunt)}]
    set load [expr {2.0 * [dict get $predicted load_ohm] * 50.0 / ([dict get $predicted load_ohm] + 50.0)}]
    set emitter [expr {[dict get $predicted emitter_ohm] + [dict get $device gp re]}]
    set gain [expr {$beta * $load / ($source + [dict get $device gp rb_bias] + $beta / $gm
        + ($beta + 1.0) * $emitter)}]
    set hand [expr {20.0 * log10(2.0 * $divider * $gain)}]
    progress [format "plan half at typical: %.3f dB predicted, %.3f dB by hand" \
        [dict get $predicted gain_db] $hand]
    expr {abs([dict get $predicted gain_db] - $hand) < 0.5}
} -result 1

test imd3-table {the sizing's IMD3 equals pointbias::twotone's table} -body {
    set corner [dict get $target corners typical]
    set card [::pointbias::sizing::Card 8 $corner]
    set mapped [::pointbias::gp::map $card 5.5e-3 0.5]
    set half [::pointbias::twotone::half [::pointbias::taylor::terms [dict get $mapped terms]] \
        [dict get $mapped gp] 50 6.0 66.7]
    set table [::pointbias::twotone::imd3 $half 2.4e9 2.44e9 0.03]
    set fast [::pointbias::sizing::Imd3 $half 2.4e9 2.44e9 [dict get $table tone_v]]
    progress [format "table %.6f dBc, sizing %.6f dBc" [dict get $table imd3_dbc] $fast]
    expr {abs($fast - [dict get $table imd3_dbc]) < 1e-6}
} -result 1

# The half deck runs the sized half with the kit's npn13G2, self-heating
# off, at the output that the prediction asks for. Its load sits on the
# collector, where the core's cascode would hold the input device's VCE, so
# both run at 1.0 V to keep the swing out of saturation. A window of 3 dB
# catches a factor of 2 in the product.
test imd3-deck {a sized half's IMD3 is within 3 dB of the half two-tone deck at typical} -body {
    set corner [dict get $target corners typical]
    set predicted [::pointbias::sizing::predict $target $plan $corner]
    set rs [expr {2.0 * 50.0 * [dict get $predicted shunt_ohm] / (50.0 + [dict get $predicted shunt_ohm])}]
    set load [dict get $predicted load_ohm]
    set rl [expr {2.0 * $load * 50.0 / ($load + 50.0)}]
    set vce 1.0
    set device [::pointbias::sizing::Device 8 5.5e-3 $vce $corner]
    set half [::pointbias::twotone::half [dict get $device taylor] [dict get $device gp] $rs \
        [dict get $predicted emitter_ohm] $rl]

    # drive the deck to the target's level
    set tone [expr {sqrt(2.0 * 100.0 * 1e-3 * pow(10.0, -5.0 / 10.0)) / 2.0}]
    set amplitude [expr {$tone / [::pointbias::twotone::magnitude [::pointbias::twotone::kernel $half 2.4e9]]}]
    set point [dict create nx 8 ic 5.5e-3 re [dict get $predicted emitter_ohm] rs $rs rl $rl vce $vce \
        amp $amplitude f1 2.40e9 f2 2.44e9 selft 0 corner typ]
    set measured [::pointbias::bench::half_twotone [file join $folder deck] $point]
    set output [expr {sqrt(2.0 * $rl * 1e-3 * pow(10.0, [dict get $measured pout_dbm] / 10.0))}]
    set tool [::pointbias::sizing::Imd3 $half 2.4e9 2.44e9 $output]
    progress [format "plan half at typical: deck %.2f dBc at %.2f dBm, sizing %.2f dBc" \
        [dict get $measured imd3_dbc] [dict get $measured pout_dbm] $tool]
    expr {abs($tool - [dict get $measured imd3_dbc]) <= 3.0}
} -result 1

# the committed sizing's core at typical
# The figures that signoff does not simulate are held at one point to a
# second source. The dc bench runs the whole driver, whose replica sets the
# core a little off the sizing's current, so the bias circuit is compared
# as the VCC current less the core's.
set sizing [::pointbias::emit::read_sizing [file join $root design driver sizing.tcl]]
set core_current [expr {2.0 * [dict get $sizing core collector_current]}]
set schematic [file join $root build netlist driver_core.spice]

test bias-current {the sizing's bias circuit and base currents match the dc bench at typical within 0.05 mA} -body {
    set options [list hbt typ res typ temp 27 current $core_current]
    set step [::pointbias::confirm::step $schematic [file join $folder rest] $options -20]
    set pick [dict create input_count [dict get $sizing core input_count] \
        input_nx [dict get $sizing core input_nx] collector_current [dict get $sizing core collector_current]]
    set sizing_ma [expr {1e3 * [::pointbias::sizing::Bias_current $target $pick] \
        + [dict get $step rest ivb_ma] + [dict get $step rest ivcas_ma]}]

    # the dc bench on the schematic
    exec sh -c {cd "$1" && signoff sim signoff/driver.toml dc --schematic --corner typical > /dev/null 2>&1} \
        sh $root
    set lines [::pointbias::spice::lines [file join $root build signoff driver.sim.dc spec dc typical \
        run.log] "dc log" {POINTBIAS TEST}]
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(idd_ma|core_ma) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    set bench_ma [expr {[dict get $figures idd_ma] - [dict get $figures core_ma]}]
    progress [format "bias circuit and bases at typical: sizing %.4f mA, dc bench %.4f mA" $sizing_ma $bench_ma]
    expr {abs($sizing_ma - $bench_ma) <= 0.05}
} -result 1

test core-figures {the core's IMD3, gain and OP1dB at typical lie within 3, 1 and 2 dB of the model} -body {
    set options [list hbt typ res typ temp 27 current $core_current]
    set twotone [::pointbias::confirm::twotone $schematic [file join $folder twotone] $options]
    set p1db [::pointbias::confirm::p1db $schematic [file join $folder p1db] $options]
    set candidate [dict create input_count [dict get $sizing core input_count] \
        input_nx [dict get $sizing core input_nx] collector_current [dict get $sizing core collector_current] \
        degeneration_w [dict get $sizing core degeneration_w] load_l [dict get $sizing core load_l]]
    set predicted [::pointbias::sizing::predict $target $candidate [dict get $target corners typical]]
    progress [format "typical: IMD3 %.2f against %.2f dBc, gain %.2f against %.2f dB, OP1dB %.2f against %.2f dBm" \
        [dict get $twotone imd3_dbc] [dict get $predicted imd3_dbc] [dict get $twotone gain_db] \
        [dict get $predicted gain_db] [dict get $p1db op1db_dbm] [dict get $predicted op1db_dbm]]
    list [expr {abs([dict get $twotone imd3_dbc] - [dict get $predicted imd3_dbc]) <= 3.0}] \
        [expr {abs([dict get $twotone gain_db] - [dict get $predicted gain_db]) <= 1.0}] \
        [expr {abs([dict get $p1db op1db_dbm] - [dict get $predicted op1db_dbm]) <= 2.0}]
} -result {1 1 1}

# A target past reach names its binding row and the best figure.
test size-out-of-reach {a target past reach fails with its binding row and best figure} -body {
    source [file join $here cases sizing_out_of_reach.tcl]
    set reach $target
    foreach {key value} $changes {
        dict set reach {*}$key $value
    }
    set path [file join $folder out_of_reach.tcl]
    set channel [open $path w]
    puts $channel $reach
    close $channel
    lassign [command out_of_reach [list size $path --folder [file join $folder out_of_reach]]] \
        status output stderr
    set last [lindex [split $stderr \n] end]
    progress "exit $status: $last"
    list $status [regexp {^pointbias size: error: no candidate meets every row with its margin: the binding row is imd3 at \S+, best -[0-9.]+ dBc against -63.000 dBc with its margin$} $last]
} -result {1 1}

test size-missing {a missing target fails in one line} -body {
    lassign [command missing [list size [file join $here cases no_such_target.tcl]]] status output stderr
    list $status [llength [split $stderr \n]] [string match {pointbias size: error: *target file not found} $stderr]
} -result {1 1 1}

test size-garbled {a garbled target fails in one line} -body {
    set path [file join $folder garbled_command.tcl]
    set channel [open $path w]
    puts $channel "rows \{"
    close $channel
    lassign [command garbled [list size $path]] status output stderr
    list $status [llength [split $stderr \n]] [string match {*not one Tcl dict of names and values} $stderr]
} -result {1 1 1}

# The committed sizing and its page are the command's output on the
# committed target. This runs the whole search and the confirmations, about
# five minutes on two cores.
test size-committed {pointbias size on the committed target writes the committed sizing and page} -body {
    set output [file join build test sizing regenerated sizing.tcl]
    set page [file join build test sizing regenerated sizing.md]
    file mkdir [file join $root build test sizing regenerated]
    set start [clock seconds]
    set status [catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $root [info nameofexecutable] \
        bin/pointbias size design/driver/target.tcl --output $output --report $page \
        --folder [file join build test sizing runs] 2> [file join $folder committed.stderr]} printed]
    progress "size ran for [expr {[clock seconds] - $start}] s, exit $status"
    foreach line [split $printed \n] {
        progress "  $line"
    }
    set result [list $status]
    foreach {made committed} [list $output design/driver/sizing.tcl $page doc/sizing.md] {
        set text [string map [list $output design/driver/sizing.tcl $page doc/sizing.md] \
            [slurp [file join $root $made]]]
        set same [expr {$text eq [slurp [file join $root $committed]]}]
        progress "$committed: [expr {$same ? {the same} : {differs from the command's}}]"
        lappend result $same
    }
    set result
} -result {0 1 1}

cleanupTests
