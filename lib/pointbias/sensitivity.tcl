# Junction term sensitivity

package require Tcl 8.6
package require pointbias::spice 0.1
package require pointbias::card 0.1
package require pointbias::gp 0.1
package require pointbias::taylor 0.1
package require pointbias::twotone 0.1
package require pointbias::bench 0.1
package provide pointbias::sensitivity 0.1

# Each junction term of npn13G2 is moved by +10 % and by -10 % on a patched
# copy of the kit's model card, and one degenerated half is simulated at the
# driver's plan point, as Linearity of Power AlGaAs/GaAs HBTs, chapter 5,
# does on a Gummel-Poon model. The half deck finds the base bias again for
# each card, so the collector current stays the same.
namespace eval ::pointbias::sensitivity {
    namespace export patch corner_library prepare shape capacitance expected readback \
        most_sensitive picks sweep report write_text

    # each junction term and the capacitance it shapes
    variable shapes {cje cbe pe cbe me cbe cjc cbc pc cbc mc cbc}

    # steps of each term
    variable steps {up 1.1 down 0.9}

    # the driver's plan point for one half
    variable plan {nx 8 ic 11m re 3 rs 50 rl 33 vce 1.0 f1 2.40g f2 2.44g selft 0 corner typ}

    # two levels of available source power per tone in dBm, the high one
    # giving about -4 dBm per tone at the collector
    variable levels {low -32 high -22}

    # A read-back change within 10 % of the expected one passes.
    variable tolerance 0.1

    # the card that holds npn13G2
    variable card_name sg13g2_hbt_mod.lib
}

proc ::pointbias::sensitivity::progress {message} {
    puts stderr "sensitivity: $message"
    flush stderr
}

proc ::pointbias::sensitivity::read_text {path what} {
    if {![file isfile $path]} {
        error "$path: $what not found" {} {POINTBIAS SENSITIVITY}
    }
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    return $text
}

proc ::pointbias::sensitivity::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding iso8859-1
    puts -nonewline $channel $text
    close $channel
}

# scale one term of the npn13G2 model in a card's text
#
# The term's line inside .subckt npn13G2 becomes term = '(value)*factor'.
# A card without that subcircuit, or a term that it does not set on a line
# of its own, is an error.
proc ::pointbias::sensitivity::patch {text term factor {source card}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $term]} {
        error "term must be a name, got '$term'" {} {POINTBIAS SENSITIVITY}
    }
    if {![string is double -strict $factor] || $factor <= 0} {
        error "factor must be a positive number, got '$factor'" {} {POINTBIAS SENSITIVITY}
    }
    set lines [split $text \n]

    # find the subcircuit
    set begin -1
    set end -1
    set index 0
    foreach line $lines {
        if {$begin < 0 && [regexp -nocase {^\s*\.subckt\s+npn13G2\s} $line]} {
            set begin $index
        } elseif {$begin >= 0 && [regexp -nocase {^\s*\.ends\y} $line]} {
            set end $index
            break
        }
        incr index
    }
    if {$begin < 0} {
        error "$source holds no .subckt npn13G2" {} {POINTBIAS SENSITIVITY}
    }
    if {$end < 0} {
        error "$source: .subckt npn13G2 on line [expr {$begin + 1}] has no .ends" {} {POINTBIAS SENSITIVITY}
    }

    # find the term's line
    set found {}
    for {set index [expr {$begin + 1}]} {$index < $end} {incr index} {
        if {[regexp -nocase "^\\+\\s*$term\\s*=" [lindex $lines $index]]} {
            lappend found $index
        }
    }
    if {[llength $found] == 0} {
        error "$source: .subckt npn13G2 holds no term '$term'" {} {POINTBIAS SENSITIVITY}
    }
    if {[llength $found] > 1} {
        error "$source: .subckt npn13G2 sets $term on [llength $found] lines" {} {POINTBIAS SENSITIVITY}
    }

    # scale its value
    set index [lindex $found 0]
    set line [lindex $lines $index]
    if {![regexp {^(\+\s*\S+\s*=\s*)(?:'([^']+)'|([^'\s]+))\s*$} $line -> head quoted bare]} {
        error "$source line [expr {$index + 1}]: cannot read the value of $term in '$line'" \
            {} {POINTBIAS SENSITIVITY}
    }
    lset lines $index [format {%s'(%s)*%.12g'} $head "$quoted$bare" $factor]
    return [join $lines \n]
}

# point a copy of cornerHBT.lib at a patched card
#
# The kit's library reaches the card by a relative .include, which ngspice
# would resolve beside the kit's library, so every .include of the copy
# names its file by an absolute path.
proc ::pointbias::sensitivity::corner_library {text card models {source library}} {
    variable card_name
    set lines {}
    set replaced 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.inc(?:lude)?\s+)(\S+)\s*$} $line -> head target]} {
            set target [string trim $target {'"}]
            if {$target eq $card_name} {
                set line "$head$card"
                incr replaced
            } elseif {[file pathtype $target] eq "relative"} {
                set line "$head[file join $models $target]"
            }
        }
        lappend lines $line
    }
    if {$replaced == 0} {
        error "$source holds no .include of $card_name" {} {POINTBIAS SENSITIVITY}
    }
    return [join $lines \n]
}

# write a run's card and corner library
#
# With no term the card is copied as it is. Returns the absolute path of the
# corner library copy.
proc ::pointbias::sensitivity::prepare {folder term factor {card ""} {library ""}} {
    variable card_name
    if {$card eq ""} {
        set card [::pointbias::card::library $card_name]
    }
    if {$library eq ""} {
        set library [::pointbias::card::library cornerHBT.lib]
    }
    set folder [file normalize $folder]
    if {[regexp {[\s'"]} $folder]} {
        error "run folder '$folder' holds a space or a quote" {} {POINTBIAS SENSITIVITY}
    }

    # patch the card
    set text [read_text $card "model card"]
    if {$term ne ""} {
        set text [patch $text $term $factor $card]
    }

    # point the library at it
    set models [file dirname [file normalize $library]]
    set card_copy [file join $folder $card_name]
    set library_copy [file join $folder cornerHBT.lib]
    set library_text [corner_library [read_text $library "corner library"] $card_copy $models $library]

    file delete -force $folder
    file mkdir $folder
    write_text $card_copy $text
    write_text $library_copy $library_text
    return $library_copy
}

# B-E or B-C depletion capacitance of mapped terms at a junction voltage
proc ::pointbias::sensitivity::capacitance {terms which voltage} {
    dict with terms {}
    set v [::pointbias::taylor::variable_series $voltage]
    switch -- $which {
        cbe {
            set charge [::pointbias::taylor::depletion $v $pe $me $fc $aje]
            return [expr {$cje * [lindex $charge 1]}]
        }
        cbc {
            set charge [::pointbias::taylor::depletion $v $pc $mc $fc $ajc]
            return [expr {$cjc * [lindex $charge 1]}]
        }
    }
    error "unknown capacitance '$which', expected cbe or cbc" {} {POINTBIAS SENSITIVITY}
}

# capacitance that a term shapes, cbe or cbc
proc ::pointbias::sensitivity::shape {term} {
    variable shapes
    if {![dict exists $shapes $term]} {
        error "no read-back for term '$term', expected one of: [dict keys $shapes]" \
            {} {POINTBIAS SENSITIVITY}
    }
    return [dict get $shapes $term]
}

# expected change of the capacitance that a term shapes
#
# The card is the nominal one. The term is scaled in it by the factor that
# the patch applies, and each capacitance is taken at its own run's junction
# voltage (vbei_v, vbci_v), so a patch that missed its line still expects
# the change that the factor asks for.
proc ::pointbias::sensitivity::expected {card term factor nominal moved} {
    set which [shape $term]
    set voltage [dict get {cbe vbei_v cbc vbci_v} $which]

    # map both cards to the run temperature
    set scaled [dict replace $card $term [expr {[dict get $card $term] * $factor}]]
    set before [capacitance [::pointbias::gp::temperature $card] $which [dict get $nominal $voltage]]
    set after [capacitance [::pointbias::gp::temperature $scaled] $which [dict get $moved $voltage]]
    return [expr {$after - $before}]
}

# check a read-back change against the expected one
#
# Both are changes in farads. The change must have the expected sign and lie
# within the tolerance of the expected size.
proc ::pointbias::sensitivity::readback {name measured expected} {
    variable tolerance
    foreach value [list $measured $expected] {
        if {![string is double -strict $value]} {
            error "$name: read-back change '$value' is not a number" {} {POINTBIAS SENSITIVITY}
        }
    }
    if {$expected == 0.0} {
        error "$name: the expected change is zero, so the read-back decides nothing" \
            {} {POINTBIAS SENSITIVITY}
    }
    set text [format "%s moved by %.4g fF where %.4g fF was expected" \
        $name [expr {$measured * 1e15}] [expr {$expected * 1e15}]]
    if {$measured * $expected <= 0.0} {
        error "$text: the patched card was not loaded or its patch missed" {} {POINTBIAS SENSITIVITY}
    }
    if {abs($measured - $expected) > $tolerance * abs($expected)} {
        error "$text, more than [expr {round($tolerance * 100)}] % off" {} {POINTBIAS SENSITIVITY}
    }
    return [expr {$measured / $expected}]
}

# the row whose figure is largest in magnitude
proc ::pointbias::sensitivity::most_sensitive {rows figure} {
    if {[llength $rows] == 0} {
        error "no rows to pick from" {} {POINTBIAS SENSITIVITY}
    }
    set best {}
    set largest -1.0
    foreach row $rows {
        if {![dict exists $row $figure] || ![string is double -strict [dict get $row $figure]]} {
            error "a row has no number for $figure: $row" {} {POINTBIAS SENSITIVITY}
        }
        set size [expr {abs([dict get $row $figure])}]
        if {$size > $largest} {
            set largest $size
            set best $row
        }
    }
    return $best
}

# the most sensitive row of IMD3 and of gain at each level
#
# Returns a list of level label, figure (imd3 or gain) and row.
proc ::pointbias::sensitivity::picks {result} {
    set picks {}
    foreach label [dict keys [dict get $result levels]] {
        foreach figure {imd3 gain} {
            lappend picks [list $label $figure \
                [most_sensitive [dict get $result rows] ${figure}_db_$label]]
        }
    }
    return $picks
}

# source amplitude in volts for an available power per tone
proc ::pointbias::sensitivity::amplitude {power_dbm rs} {
    return [expr {sqrt(8.0 * $rs * 1e-3 * pow(10.0, $power_dbm / 10.0))}]
}

# tool's IMD3 and gain at each level from a card
proc ::pointbias::sensitivity::predicted {card amplitudes} {
    variable plan
    foreach name {ic re rs rl vce f1 f2} {
        set $name [::pointbias::spice::value [dict get $plan $name]]
    }
    set settings [dict create ic $ic re $re rs $rs rl $rl vce $vce \
        freq $f1 spacing [expr {$f2 - $f1}] amp $amplitudes]
    set results [dict get [::pointbias::twotone::predict $card $settings] results]
    return [lmap result $results {
        list [dict get $result imd3_dbc] [dict get $result gain_db]
    }]
}

# the runs: nominal first, then each term up and down
proc ::pointbias::sensitivity::runs {terms} {
    variable steps
    set runs [list [list nominal "" "" 1.0]]
    foreach term $terms {
        shape $term
        dict for {step factor} $steps {
            lappend runs [list ${term}_$step $term $step $factor]
        }
    }
    return $runs
}

# simulate every run and read each one back
#
# Returns a dict of the plan point, the levels, the nominal figures and one
# row a term and step.
proc ::pointbias::sensitivity::sweep {folder {workers ""} {terms ""}} {
    variable plan
    variable levels
    variable shapes
    if {$workers eq ""} {
        set workers [::pointbias::spice::cores]
    }
    if {$terms eq ""} {
        set terms [dict keys $shapes]
    }
    set runs [runs $terms]
    set amplitudes [lmap level [dict values $levels] {amplitude $level [dict get $plan rs]}]

    # write each run's card and library
    set benches {}
    set libraries [dict create]
    foreach run $runs {
        lassign $run name term step factor
        set library [prepare [file join $folder $name models] $term $factor]
        dict set libraries $name $library
        foreach label [dict keys $levels] amp $amplitudes {
            set params [dict merge $plan [dict create amp $amp library $library]]
            lappend benches [list [file join $folder $name $label] $params]
        }
    }

    # simulate side by side
    progress "[llength $runs] runs at [dict size $levels] levels on $workers workers in $folder"
    set results [::pointbias::bench::half_parallel $benches $workers]

    # tool's figures from the cards that the runs read
    set figures [dict create]
    foreach run $runs {
        lassign $run name
        set card [::pointbias::card::hbt -library [dict get $libraries $name] -nx [dict get $plan nx] \
            -corner [dict get $plan corner] -selft [dict get $plan selft]]
        set simulated [lrange $results 0 [expr {[dict size $levels] - 1}]]
        set results [lrange $results [dict size $levels] end]
        dict set figures $name [dict create card $card simulated $simulated \
            predicted [predicted $card $amplitudes]]
    }

    # read each moved term back against the nominal run
    set nominal [dict get $figures nominal]
    set nominal_bias [lindex [dict get $nominal simulated] 0]
    set rows {}
    foreach run [lrange $runs 1 end] {
        lassign $run name term step factor
        set moved [dict get $figures $name]
        set moved_bias [lindex [dict get $moved simulated] 0]
        set which [shape $term]
        set measured [expr {[dict get $moved_bias ${which}_f] - [dict get $nominal_bias ${which}_f]}]
        set change [expected [dict get $nominal card] $term $factor $nominal_bias $moved_bias]
        set ratio [readback "$which of run $name" $measured $change]
        progress [format "%s: %s moved %+.3f fF, expected %+.3f fF" $name $which \
            [expr {$measured * 1e15}] [expr {$change * 1e15}]]

        # changes against the nominal run at each level
        set row [dict create name $name term $term step $step factor $factor \
            capacitance $which nominal_f [dict get $nominal_bias ${which}_f] \
            measured_f $measured expected_f $change ratio $ratio]
        set index 0
        foreach label [dict keys $levels] {
            set before [lindex [dict get $nominal simulated] $index]
            set after [lindex [dict get $moved simulated] $index]
            lassign [lindex [dict get $nominal predicted] $index] imd3_before gain_before
            lassign [lindex [dict get $moved predicted] $index] imd3_after gain_after
            dict set row imd3_db_$label [expr {[dict get $after imd3_dbc] - [dict get $before imd3_dbc]}]
            dict set row gain_db_$label [expr {[dict get $after gain_db] - [dict get $before gain_db]}]
            dict set row imd3_tool_db_$label [expr {$imd3_after - $imd3_before}]
            dict set row gain_tool_db_$label [expr {$gain_after - $gain_before}]
            incr index
        }
        lappend rows $row
    }
    return [dict create plan $plan levels $levels amplitudes $amplitudes \
        nominal [dict remove $nominal card] rows $rows folder $folder]
}

# a change in dB with its sign, and no sign on a zero
proc ::pointbias::sensitivity::change {value {digits 4}} {
    set text [format "%+.${digits}f" $value]
    if {[regexp {^[+-]0\.0+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# one markdown table row
proc ::pointbias::sensitivity::row {cells} {
    return "| [join $cells { | }] |"
}

# doc/sensitivity.md from a sweep
#
# command is the command line that made the sweep, written into the page.
# The page leaves out the run folder, so that it is the same for runs made
# anywhere.
proc ::pointbias::sensitivity::report {result command} {
    variable steps
    dict with result {}
    set step_names [dict map {step factor} $steps {
        format "%+.0f %%" [expr {($factor - 1.0) * 100.0}]
    }]
    set capacitance_names {cbe Cbe cbc Cbc}
    set simulated [dict get $nominal simulated]
    set predicted [dict get $nominal predicted]
    set bias [lindex $simulated 0]

    # title and source
    set lines {}
    lappend lines "# Junction term sensitivity" ""
    lappend lines "This page is generated. `$command` made it with [::pointbias::spice::version]\
and the npn13G2 card of the PDK under PDK_ROOT.\
To change it, change lib/pointbias/sensitivity.tcl and run the command again." ""
    lappend lines "Each run moves one junction term of npn13G2 by 10 % on a patched copy of\
sg13g2_hbt_mod.lib and simulates one degenerated half with bench/half_twotone.cir.\
The deck finds the base bias again for each card, so every run has the same collector current." ""

    # plan point
    lappend lines "## Plan point" ""
    lappend lines [row {quantity value}] [row {--- ---}]
    lappend lines [row [list "emitters (Nx)" [dict get $plan nx]]]
    lappend lines [row [list "collector current" [format "%.2f mA" [expr {[dict get $bias ic_a] * 1e3}]]]]
    lappend lines [row [list "collector-emitter voltage" [format "%.2f V" [dict get $bias vce_v]]]]
    lappend lines [row [list "degeneration" "[dict get $plan re] ohm"]]
    lappend lines [row [list "source resistance" "[dict get $plan rs] ohm"]]
    lappend lines [row [list "load resistance" "[dict get $plan rl] ohm"]]
    lappend lines [row [list "tones" [format "%.2f and %.2f GHz" \
        [expr {[::pointbias::spice::value [dict get $plan f1]] / 1e9}] \
        [expr {[::pointbias::spice::value [dict get $plan f2]] / 1e9}]]]]
    lappend lines [row [list "corner" "[dict get $plan corner], 27 C, self-heating\
[dict get {0 off 1 on} [dict get $plan selft]]"]]
    lappend lines [row [list "internal B-E voltage" [format "%.4f V" [dict get $bias vbei_v]]]]
    lappend lines [row [list "Cbe" [format "%.2f fF" [expr {[dict get $bias cbe_f] * 1e15}]]]]
    lappend lines [row [list "Cbc" [format "%.3f fF" [expr {[dict get $bias cbc_f] * 1e15}]]]]
    lappend lines ""

    # nominal figures at each level
    lappend lines "The nominal card gives these figures. The tool's figures come from\
`pointbias::twotone::predict` on the same card." ""
    lappend lines [row {"available power per tone" "source amplitude" "output per tone" IMD3 \
        "tool's IMD3" gain "tool's gain"}]
    lappend lines [row {--- --- --- --- --- --- ---}]
    foreach level [dict values $levels] amp $amplitudes figures $simulated tool $predicted {
        lassign $tool tool_imd3 tool_gain
        lappend lines [row [list "$level dBm" [format "%.2f mV" [expr {$amp * 1e3}]] \
            [format "%.2f dBm" [dict get $figures pout_dbm]] \
            [format "%.2f dBc" [dict get $figures imd3_dbc]] [format "%.2f dBc" $tool_imd3] \
            [format "%.3f dB" [dict get $figures gain_db]] [format "%.3f dB" $tool_gain]]]
    }
    lappend lines ""

    # read-back
    lappend lines "## Read-back" ""
    lappend lines "Each run reads back the capacitance that its term shapes at the bias point.\
The expected change is the depletion capacitance of the moved term at the run's own junction voltage,\
less the nominal one. A run whose change is of the other sign, or more than\
[expr {round($::pointbias::sensitivity::tolerance * 100)}] % from the expected change, fails." ""
    lappend lines [row {term step capacitance nominal "change, simulated" "change, expected"}]
    lappend lines [row {--- --- --- --- --- ---}]
    foreach item $rows {
        lappend lines [row [list [string toupper [dict get $item term]] \
            [dict get $step_names [dict get $item step]] \
            [dict get $capacitance_names [dict get $item capacitance]] \
            [format "%.3f fF" [expr {[dict get $item nominal_f] * 1e15}]] \
            "[change [expr {[dict get $item measured_f] * 1e15}] 4] fF" \
            "[change [expr {[dict get $item expected_f] * 1e15}] 4] fF"]]
    }
    lappend lines ""

    # changes of IMD3 and gain
    lappend lines "## IMD3 and gain" ""
    lappend lines "Each change is the run's figure less the nominal run's, in dB, at the same\
available power per tone. A negative IMD3 change is an improvement." ""
    set header {term step}
    foreach label {IMD3 gain} {
        foreach level [dict values $levels] {
            lappend header "$label at $level dBm" "tool"
        }
    }
    lappend lines [row $header] [row [lrepeat [llength $header] ---]]
    foreach item $rows {
        set cells [list [string toupper [dict get $item term]] [dict get $step_names [dict get $item step]]]
        foreach figure {imd3 gain} {
            foreach label [dict keys $levels] {
                lappend cells [change [dict get $item ${figure}_db_$label]] \
                    [change [dict get $item ${figure}_tool_db_$label]]
            }
        }
        lappend lines [row $cells]
    }
    lappend lines ""

    # most sensitive term at each level
    foreach item [picks $result] {
        lassign $item label figure pick
        lappend lines "At [dict get $levels $label] dBm, [dict get {imd3 IMD3 gain gain} $figure]\
moves most for [string toupper [dict get $pick term]] [dict get $step_names [dict get $pick step]]\
([change [dict get $pick ${figure}_db_$label]] dB)."
    }
    return "[join $lines \n]\n"
}
