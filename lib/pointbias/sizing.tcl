# Stage sizing from a target

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::card 0.1
package require pointbias::gp 0.1
package require pointbias::taylor 0.1
package require pointbias::twotone 0.1
package require pointbias::dft 0.1
package require pointbias::corners 0.1
package require pointbias::emit 0.1
package provide pointbias::sizing 0.1

# The sizing ranks candidates with the analytic model of one half and decides
# with simulations of the whole core (pointbias::confirm). A candidate is a
# device choice (input count, Nx) at one collector current, with the
# degeneration and load that leave the most margin on its tightest row.
namespace eval ::pointbias::sizing {
    namespace export read_target predict judge centre search pick_least candidate_sizing \
        core_netlist sizing_text confirm neighbour size report

    # every entry of the target file, by section, with its kind
    variable schema {
        rows {gain row imd3 row op1db row supply_current row supply_current_drive row vce_peak row}
        margins {gain value imd3 value op1db value supply_current value supply_current_drive value
                 vce_peak value}
        tone {frequency positive spacing positive output value}
        ports {source positive load positive}
        {} {supply positive}
        emitter_wiring {ohm value run text}
        stage {cascode_nx nx degeneration_count count degeneration_l positive load_w positive}
        search {collector_current range input_count list input_nx list degeneration range load range
                vce_least positive}
        {bias replica} {wiring_ohm positive wiring_run text}
    }

    # the figure of each row, as the prediction and the confirmation name it
    variable figures {
        gain gain_db imd3 imd3_dbc op1db op1db_dbm supply_current idd_ma
        supply_current_drive idd_drive_ma vce_peak vce_peak_v
    }

    # Every row sets the centring of degeneration and load, each margin
    # counted in steps of its scale, so that 1 mA or 0.1 V weighs as 1 dB.
    variable scales {gain 1 imd3 1 op1db 1 supply_current 1 supply_current_drive 1 vce_peak 0.1}

    # A single tone compresses by 1 dB at 10^(-1/20) of its linear output.
    variable compression [expr {pow(10.0, -1.0 / 20.0)}]

    # Supply currents within this many mA count as a tie.
    variable tie 0.1

    # A device whose best coarse point misses a dB row by more than this
    # many dB is not refined.
    variable abandon 3.0

    # the most candidates simulated in one sizing
    variable confirm_limit 6

    # Candidates whose predicted VCC current at the drive lies within this
    # many mA of the least are all simulated, since the model's current
    # missed the simulation's by about 1 mA at the two points tried.
    variable window 1.0

    # the repository, whose confirmation script the runs call
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # caches of device terms and resistances
    variable devices [dict create]
    variable resistors [dict create]
}

# raise one line of error
proc ::pointbias::sizing::Fail {message} {
    error $message {} {POINTBIAS SIZING}
}

# check one entry of the target against its kind
# The kinds count, nx and positive are those of the sizing file, which
# pointbias::emit checks.
proc ::pointbias::sizing::Check {path label kind value} {
    switch -- $kind {
        value {
            if {![::pointbias::spice::decimal $value]} {
                Fail "$path: $label must be a number, got '$value'"
            }
        }
        positive - count - nx {
            if {[catch {::pointbias::emit::check_entry $path $label \
                    [expr {$kind eq "positive" ? "value" : $kind}] $value} message]} {
                Fail $message
            }
        }
        text {
            if {[string trim $value] eq ""} {
                Fail "$path: $label must not be empty"
            }
        }
        range {
            if {[catch {llength $value} count] || $count != 3} {
                Fail "$path: $label must be three numbers, from, to and step, got '$value'"
            }
            lassign $value low high step
            foreach number $value {
                if {![::pointbias::spice::decimal $number] || $number < 0} {
                    Fail "$path: $label must be three numbers of 0 or more, got '$value'"
                }
            }
            if {$high < $low || $step <= 0} {
                Fail "$path: $label must run upwards by a positive step, got '$value'"
            }
        }
        list {
            if {[catch {llength $value} count] || $count == 0} {
                Fail "$path: $label must be a list of whole numbers, got '$value'"
            }
            foreach number $value {
                if {![regexp {^[0-9]+$} $number] || $number < 1} {
                    Fail "$path: $label must be a list of whole numbers of 1 or more, got '$value'"
                }
            }
        }
        row {
            if {[catch {dict size $value}] || ![dict exists $value unit]} {
                Fail "$path: $label must be a dict of min or max and unit, got '$value'"
            }
            set senses [lmap sense {min max} {expr {[dict exists $value $sense] ? $sense : [continue]}}]
            if {[llength $senses] != 1} {
                Fail "$path: $label must have one limit, min or max, got '$value'"
            }
            Check $path "$label [lindex $senses 0]" value [dict get $value [lindex $senses 0]]
        }
    }
}

# read the target file
# The file is one Tcl dict, with whole comment lines dropped first.
proc ::pointbias::sizing::read_target {path} {
    variable schema

    # read the file and drop the comments
    if {![file isfile $path] || [catch {open $path} channel]} {
        Fail "$path: target file not found"
    }
    set text [read $channel]
    close $channel
    set kept [lmap line [split $text \n] {expr {[regexp {^\s*#} $line] ? [continue] : $line}}]
    set target [join $kept \n]
    if {[catch {dict size $target} size] || $size == 0} {
        Fail "$path: not one Tcl dict of names and values"
    }

    # check every entry against its kind
    # A section of two words, such as bias replica, lies inside the first.
    dict for {section names} $schema {
        for {set depth 1} {$depth <= [llength $section]} {incr depth} {
            set inside [lrange $section 0 $depth-1]
            if {![dict exists $target {*}$inside] || [catch {dict size [dict get $target {*}$inside]}]} {
                Fail "$path: section [join $inside { }] is missing or not a dict"
            }
        }
        foreach {name kind} $names {
            set key [list {*}$section $name]
            if {![dict exists $target {*}$key]} {
                Fail "$path: [join $key { }] is missing"
            }
            Check $path [join $key " "] $kind [dict get $target {*}$key]
        }
    }

    # check the corners
    if {![dict exists $target corners] || [catch {dict size [dict get $target corners]} count]
            || $count == 0} {
        Fail "$path: section corners is missing or not a dict"
    }
    dict for {name corner} [dict get $target corners] {
        if {[catch {dict size $corner}]} {
            Fail "$path: corner $name is not a dict"
        }
        foreach {key kind} {hbt text res text temp value} {
            if {![dict exists $corner $key]} {
                Fail "$path: corner $name has no $key"
            }
            Check $path "corner $name $key" $kind [dict get $corner $key]
        }
        foreach key {hbt res} {
            if {[dict get $corner $key] ni {typ wcs bcs}} {
                Fail "$path: corner $name $key must be typ, wcs or bcs, got '[dict get $corner $key]'"
            }
        }
    }

    # check the bias circuit as emit reads it
    if {![dict exists $target bias] || [catch {dict size [dict get $target bias]}]} {
        Fail "$path: section bias is missing or not a dict"
    }
    dict for {name value} $target {
        if {![dict exists $schema $name] && $name ni {supply corners bias}} {
            Fail "$path: $name is not a name of the target"
        }
    }
    return $target
}

# values of a range, by count of steps
proc ::pointbias::sizing::Steps {range} {
    lassign $range low high step
    set count [expr {int(floor(($high - $low) / $step + 1e-9))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {$low + $index * $step}]
    }
    return $values
}

# npn13G2 terms at a corner, cached
proc ::pointbias::sizing::Card {nx corner} {
    variable devices
    set key [list card $nx [dict get $corner hbt] [dict get $corner temp]]
    if {![dict exists $devices $key]} {
        dict set devices $key [::pointbias::card::hbt -nx $nx -corner [dict get $corner hbt] \
            -temp [dict get $corner temp]]
    }
    return [dict get $devices $key]
}

# bias point and Taylor terms of one device, cached
proc ::pointbias::sizing::Device {nx current vce corner} {
    variable devices
    set key [list map $nx [format %.9g $current] [format %.4f $vce] [dict get $corner hbt] \
        [dict get $corner temp]]
    if {![dict exists $devices $key]} {
        set mapped [::pointbias::gp::map [Card $nx $corner] $current $vce]
        dict set mapped taylor [::pointbias::taylor::terms [dict get $mapped terms]]
        dict set devices $key $mapped
    }
    return [dict get $devices $key]
}

# an rppd at a corner, cached
proc ::pointbias::sizing::Rppd {width length corner} {
    variable resistors
    set key [list [format %.12g $width] [format %.12g $length] [dict get $corner res] \
        [dict get $corner temp]]
    if {![dict exists $resistors $key]} {
        dict set resistors $key [::pointbias::card::resistor rppd $width $length \
            -corner [dict get $corner res] -temp [dict get $corner temp]]
    }
    return [dict get $resistors $key]
}

# the rppd width for a resistance at a length, at typical and 27 C
# R(W, L) falls as 1/W, so secant steps on the conductance settle it. The
# width is rounded to the 5 nm grid.
proc ::pointbias::sizing::Width {resistance length} {
    set typical {res typ temp 27}
    set w1 1e-6
    set w2 10e-6
    set g1 [expr {1.0 / [Rppd $w1 $length $typical]}]
    set g2 [expr {1.0 / [Rppd $w2 $length $typical]}]
    set goal [expr {1.0 / $resistance}]
    for {set step 0} {$step < 30} {incr step} {
        if {$g2 == $g1} {
            set width $w2
            break
        }
        set width [expr {$w2 + ($goal - $g2) * ($w2 - $w1) / ($g2 - $g1)}]
        if {$width <= 0} {
            set width [expr {$w2 / 2.0}]
        }
        if {abs($width - $w2) < 1e-6 * $w2} {
            break
        }
        set w1 $w2
        set g1 $g2
        set w2 $width
        set g2 [expr {1.0 / [Rppd $w2 $length $typical]}]
    }
    return [expr {round($width / 5e-9) * 5e-9}]
}

# the sizes of a candidate's resistors
#
# The degeneration is given as the half's segment resistance at typical and
# 27 C, and the load as its resistance there. Each input device has its own
# segments in parallel. Returns the drawn sizes.
proc ::pointbias::sizing::Resistors {target input_count degeneration load} {
    set stage [dict get $target stage]
    set segments [expr {$input_count * [dict get $stage degeneration_count]}]
    set length [dict get $stage degeneration_l]
    return [dict create \
        degeneration_w [Width [expr {$degeneration * $segments}] $length] \
        load_l [::pointbias::emit::Length load $load [dict get $stage load_w]]]
}

# the match resistors' length, as emit derives it, cached
proc ::pointbias::sizing::Shunt_length {target} {
    variable resistors
    set match [dict get $target bias match]
    set key [list shunt [dict get $match resistance] [dict get $match w]]
    if {![dict exists $resistors $key]} {
        dict set resistors $key [::pointbias::emit::Length match [dict get $match resistance] \
            [dict get $match w]]
    }
    return [dict get $resistors $key]
}

# currents of the bias circuit that the sizing does not change
# The VCC current of the driver is the core's, the bias circuit's and the
# base currents that the followers on VB and VCAS carry.
proc ::pointbias::sizing::Bias_current {target candidate} {
    set bias [dict get $target bias]
    set emitters [expr {[dict get $candidate input_count] * [dict get $candidate input_nx]}]
    set replica [expr {[dict get $candidate collector_current] / $emitters * [dict get $bias replica nx]}]
    return [expr {[dict get $bias mirror pmos_current] + $replica + [dict get $bias vcas stack_current]
        + [dict get $bias vcas pull_down] + [dict get $bias follower pull_down]}]
}

# IMD3 of a half at an output amplitude per tone
#
# This is pointbias::twotone's table reduced to the rows that IMD3 needs:
# the tone at w1 is A K1 + (9/4) A^3 C, the products (3/4) A^3 K3. Newton
# steps on A find the amplitude, and past the top of the cubic there is
# none, so the row cannot be met and IMD3 reads 0 dBc.
proc ::pointbias::sizing::Imd3 {half f1 f2 amplitude} {
    set tone_1 [::pointbias::twotone::kernel $half $f1]
    set tone_2 [::pointbias::twotone::kernel $half $f2]
    set squeeze_1 [::pointbias::twotone::complex_scale 2.25 [::pointbias::twotone::compression $half $f1 $f2]]
    set squeeze_2 [::pointbias::twotone::complex_scale 2.25 [::pointbias::twotone::compression $half $f2 $f1]]
    set lower [::pointbias::twotone::complex_scale 0.75 [::pointbias::twotone::kernel $half $f1 $f1 -$f2]]
    set upper [::pointbias::twotone::complex_scale 0.75 [::pointbias::twotone::kernel $half $f2 $f2 -$f1]]

    # solve |A K1 + A^3 S| = amplitude, from the linear guess
    set drive [expr {$amplitude / [::pointbias::twotone::magnitude $tone_1]}]
    set found 0
    for {set step 0} {$step < 40} {incr step} {
        set value [::pointbias::twotone::complex_add [::pointbias::twotone::complex_scale $drive $tone_1] \
            [::pointbias::twotone::complex_scale [expr {$drive ** 3}] $squeeze_1]]
        set miss [expr {[::pointbias::twotone::magnitude $value] - $amplitude}]
        if {abs($miss) < 1e-12 * $amplitude} {
            set found 1
            break
        }

        # slope of the magnitude along A
        set slope_vector [::pointbias::twotone::complex_add $tone_1 \
            [::pointbias::twotone::complex_scale [expr {3.0 * $drive ** 2}] $squeeze_1]]
        lassign $value vr vi
        lassign $slope_vector sr si
        set slope [expr {($vr * $sr + $vi * $si) / [::pointbias::twotone::magnitude $value]}]
        if {$slope <= 0} {
            break
        }
        set drive [expr {$drive - $miss / $slope}]
    }
    if {!$found} {
        return 0.0
    }

    # the worse sideband against its tone
    set cube [expr {$drive ** 3}]
    set tone_1 [::pointbias::twotone::magnitude $value]
    set tone_2 [::pointbias::twotone::magnitude [::pointbias::twotone::complex_add \
        [::pointbias::twotone::complex_scale $drive $tone_2] \
        [::pointbias::twotone::complex_scale $cube $squeeze_2]]]
    set lower_dbc [expr {20.0 * log10($cube * [::pointbias::twotone::magnitude $lower] / $tone_1)}]
    set upper_dbc [expr {20.0 * log10($cube * [::pointbias::twotone::magnitude $upper] / $tone_2)}]
    return [::pointbias::dft::worse $lower_dbc $upper_dbc]
}

# predicted figures of a candidate at one corner
#
# The half is count devices in parallel, each with its own segments and
# wiring. Driven alike they equal one device from count times the source
# and load resistances. The source is the 100 ohm port's half behind the
# 50 ohm shunt to VB, and the load the core's rppd beside half the floating
# port.
proc ::pointbias::sizing::predict {target candidate corner} {
    variable compression
    dict with candidate {}
    set stage [dict get $target stage]
    set bias [dict get $target bias]
    set supply [dict get $target supply]
    set vcas [dict get $bias vcas voltage]
    set f1 [dict get $target tone frequency]
    set f2 [expr {$f1 + [dict get $target tone spacing]}]

    # resistors at the corner
    set shunt_l [Shunt_length $target]
    set shunt [Rppd [dict get $bias match w] $shunt_l $corner]
    set source_half [expr {[dict get $target ports source] / 2.0}]
    set source [expr {$source_half * $shunt / ($source_half + $shunt)}]
    set divider [expr {$shunt / ($source_half + $shunt)}]
    set load [Rppd [dict get $stage load_w] $load_l $corner]
    set port_half [expr {[dict get $target ports load] / 2.0}]
    set load_total [expr {$load * $port_half / ($load + $port_half)}]
    set segment [Rppd $degeneration_w [dict get $stage degeneration_l] $corner]
    set emitter [expr {$segment / [dict get $stage degeneration_count] + [dict get $target emitter_wiring ohm]}]

    # cascode and input device bias
    set cascode [Device [dict get $stage cascode_nx] $collector_current 0.85 $corner]
    set vbe_cascode [dict get $cascode bias vbe_external]
    set device_current [expr {double($collector_current) / $input_count}]
    set first [Device $input_nx $device_current 0.5 $corner]
    set emitter_voltage [expr {($device_current + [dict get $first bias ib]) * $emitter}]
    set vce_input [expr {$vcas - $vbe_cascode - $emitter_voltage}]
    if {$vce_input <= 0.05} {
        set vce_input 0.05
    }
    set device [Device $input_nx $device_current [format %.2f $vce_input] $corner]

    # the half as one equal device
    set half [::pointbias::twotone::half [dict get $device taylor] [dict get $device gp] \
        [expr {$input_count * $source}] $emitter [expr {$input_count * $load_total}]]
    set linear [::pointbias::twotone::kernel $half $f1]
    set gain [expr {20.0 * log10(2.0 * $divider * [::pointbias::twotone::magnitude $linear])}]

    # IMD3 at the output level per tone
    # The differential level splits into two halves of half the amplitude.
    set output [dict get $target tone output]
    set amplitude_half [expr {sqrt(2.0 * [dict get $target ports load] * 1e-3 \
        * pow(10.0, $output / 10.0)) / 2.0}]
    set imd3 [Imd3 $half $f1 $f2 $amplitude_half]

    # single-tone compression of the cubic
    # |1 + x r| = compression with r = K3 / K1 and x = (3/4) A^2 is a
    # quadratic in x. Without a root the cubic expands, and the headroom
    # alone limits the swing.
    set third [::pointbias::twotone::kernel $half $f1 $f1 -$f1]
    lassign [::pointbias::twotone::complex_divide $third $linear] real imaginary
    set size [expr {$real * $real + $imaginary * $imaginary}]
    set discriminant [expr {$real * $real - $size * (1.0 - $compression ** 2)}]
    set swing Inf
    if {$real < 0 && $discriminant >= 0} {
        set x [expr {(-$real - sqrt($discriminant)) / $size}]
        set amplitude [expr {sqrt($x / 0.75)}]
        set swing [expr {$compression * $amplitude * [::pointbias::twotone::magnitude $linear]}]
    }

    # rectified rise at that drive
    # The DC kernel gives the output voltage of the equal device's current.
    set rise 0.0
    if {$swing < Inf} {
        set direct [::pointbias::twotone::kernel $half $f1 -$f1]
        set rise [expr {-[lindex $direct 0] * $amplitude ** 2 / 2.0 / ($input_count * $load_total) * $input_count}]
    }

    # cap the swing at the cascode's headroom
    set emitter_cascode [expr {$vcas - $vbe_cascode}]
    set output_drive [expr {$supply - ($collector_current + $rise) * $load}]
    set headroom [expr {$output_drive - $emitter_cascode - [dict get $target search vce_least]}]
    if {$headroom < $swing} {
        set swing [expr {max($headroom, 1e-6)}]
    }
    set op1db [expr {10.0 * log10((2.0 * $swing) ** 2 / (2.0 * [dict get $target ports load]) / 1e-3)}]

    # supply currents, with the base currents of both halves
    set base [expr {2.0 * ($collector_current / [dict get $device gp bf] \
        + $collector_current / [dict get $cascode gp bf])}]
    set others [expr {[Bias_current $target $candidate] + $base}]
    set output_rest [expr {$supply - $collector_current * $load}]
    return [dict create \
        gain_db $gain imd3_dbc $imd3 op1db_dbm $op1db \
        idd_ma [expr {1e3 * (2.0 * $collector_current + $others)}] \
        idd_drive_ma [expr {1e3 * (2.0 * ($collector_current + $rise) + $others)}] \
        vce_peak_v [expr {max($output_drive + $swing - $emitter_cascode, $vce_input)}] \
        vce_least_v [expr {min($output_drive - $swing - $emitter_cascode, $vce_input)}] \
        vce_input_v $vce_input vce_cascode_v [expr {$output_rest - $emitter_cascode}] \
        rise_ma [expr {1e3 * $rise}] load_ohm $load emitter_ohm $emitter shunt_ohm $shunt]
}

# judge figures by corner against the rows and their margins
#
# figures is a dict from corner to a dict of figures. Returns a dict from
# row to {corner value limit margin needed met}, and met is 1 when the worst
# corner keeps the row's margin.
proc ::pointbias::sizing::judge {target figures} {
    set names [dict keys [dict get $target corners]]
    set verdict [dict create]
    dict for {row limits} [dict get $target rows] {
        set figure [dict get [set ::pointbias::sizing::figures] $row]
        set sense [expr {[dict exists $limits min] ? "min" : "max"}]
        set values [dict create]
        foreach corner $names {
            if {![dict exists $figures $corner $figure]} {
                Fail "corner $corner has no $figure"
            }
            dict set values $corner [dict get $figures $corner $figure]
        }
        lassign [::pointbias::corners::worst $values $sense $names] corner value
        set limit [dict get $limits $sense]
        set margin [::pointbias::corners::margin $value $sense $limit]
        set needed [dict get $target margins $row]
        dict set verdict $row [dict create corner $corner value $value limit $limit sense $sense \
            margin $margin needed $needed met [expr {$margin >= $needed}]]
    }
    return $verdict
}

# the least spare margin of a verdict and its row
# Spare margin is the margin beyond the one the row needs, over the row's
# scale.
proc ::pointbias::sizing::Spare {verdict} {
    variable scales
    set least {}
    dict for {row scale} $scales {
        set spare [expr {([dict get $verdict $row margin] - [dict get $verdict $row needed]) / $scale}]
        if {$least eq "" || $spare < [lindex $least 1]} {
            set least [list $row $spare]
        }
    }
    return $least
}

# predict a candidate at every corner and judge it
proc ::pointbias::sizing::Evaluate {target candidate} {
    set figures [dict create]
    dict for {name corner} [dict get $target corners] {
        dict set figures $name [predict $target $candidate $corner]
    }
    set verdict [judge $target $figures]
    set met [expr {[lsearch -exact [lmap row [dict keys $verdict] {dict get $verdict $row met}] 0] < 0}]
    return [dict merge $candidate [dict create predicted $figures verdict $verdict met $met]]
}

# the degeneration and load that leave the most margin
#
# A coarse grid of about five steps of each range finds the best cell,
# and a climb with halving steps settles the choice. The measure is the least spare
# margin over the rows, and a candidate that meets every row beats one
# that does not.
proc ::pointbias::sizing::centre {target device} {
    variable abandon
    set search [dict get $target search]
    set degenerations [Steps [dict get $search degeneration]]
    set loads [Steps [dict get $search load]]

    # score of one point, each point once
    set seen [dict create]
    set score {{degeneration load} {
        upvar target target device device seen seen
        set key [list $degeneration $load]
        if {[dict exists $seen $key]} {
            return [dict get $seen $key]
        }
        set sizes [::pointbias::sizing::Resistors $target [dict get $device input_count] \
            $degeneration $load]
        set candidate [dict merge $device $sizes \
            [dict create degeneration_ohm $degeneration load_ohm_typical $load]]
        set result [::pointbias::sizing::Evaluate $target $candidate]
        lassign [::pointbias::sizing::Spare [dict get $result verdict]] row spare
        dict set seen $key [list [expr {[dict get $result met] ? 1e3 + $spare : $spare}] $result]
        return [dict get $seen $key]
    }}

    # coarse grid
    set best {}
    set coarse_d [expr {max(1, [llength $degenerations] / 5)}]
    set coarse_l [expr {max(1, [llength $loads] / 5)}]
    for {set i 0} {$i < [llength $degenerations]} {incr i $coarse_d} {
        for {set j 0} {$j < [llength $loads]} {incr j $coarse_l} {
            lassign [apply $score [lindex $degenerations $i] [lindex $loads $j]] value result
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value $result $i $j]
            }
        }
    }

    # A device that misses a row in dB by more than the abandon margin on
    # the coarse grid is left there, since the climb cannot recover it.
    lassign $best value result i j
    if {$value < -$abandon} {
        return $result
    }

    # climb from the best cell, halving the steps
    set step_d $coarse_d
    set step_l $coarse_l
    for {set move 0} {$move < 60 && ($step_d > 0 || $step_l > 0)} {incr move} {
        set moved 0
        foreach {di dj} [list $step_d 0 -$step_d 0 0 $step_l 0 -$step_l] {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {($di == 0 && $dj == 0) || $ni < 0 || $nj < 0
                    || $ni >= [llength $degenerations] || $nj >= [llength $loads]} {
                continue
            }
            lassign [apply $score [lindex $degenerations $ni] [lindex $loads $nj]] value result
            if {$value > [lindex $best 0]} {
                set best [list $value $result $ni $nj]
                set moved 1
            }
        }
        lassign $best value result i j
        if {!$moved} {
            set step_d [expr {$step_d / 2}]
            set step_l [expr {$step_l / 2}]
        }
    }
    return [lindex $best 1]
}

# the least supply current at the P1dB drive, ties to fewer emitters
#
# candidates each hold idd_drive_ma, their worst over the corners, and
# input_count and input_nx. Currents within the tie count as equal.
# Returns the candidates in the order of the pick.
proc ::pointbias::sizing::pick_least {candidates} {
    variable tie
    foreach candidate $candidates {
        foreach key {idd_drive_ma input_count input_nx} {
            if {![dict exists $candidate $key]
                    || ![::pointbias::spice::decimal [dict get $candidate $key]]} {
                Fail "a candidate has no number $key: $candidate"
            }
        }
    }

    # take the pick from those left, one at a time
    set order {}
    set left $candidates
    while {[llength $left] > 0} {
        set least [tcl::mathfunc::min {*}[lmap candidate $left {dict get $candidate idd_drive_ma}]]
        set best -1
        set index 0
        foreach candidate $left {
            set current [dict get $candidate idd_drive_ma]
            set emitters [expr {[dict get $candidate input_count] * [dict get $candidate input_nx]}]
            if {$current <= $least + $tie} {
                if {$best < 0 || $emitters < $best_emitters
                        || ($emitters == $best_emitters && $current < $best_current)} {
                    set best $index
                    set best_emitters $emitters
                    set best_current $current
                }
            }
            incr index
        }
        lappend order [lindex $left $best]
        set left [lreplace $left $best $best]
    }
    return $order
}

# the worst predicted supply current at the drive, on the candidate
proc ::pointbias::sizing::Drive_current {candidate} {
    dict set candidate idd_drive_ma [dict get $candidate verdict supply_current_drive value]
    return $candidate
}

# the sizing file's dict of a candidate
# The core section is the candidate's, and the rest the target's bias
# circuit. The half's degeneration with its wiring, at typical, less the
# replica's wiring, sets the replica's resistor.
proc ::pointbias::sizing::candidate_sizing {target candidate} {
    set stage [dict get $target stage]
    set typical {res typ temp 27}
    set segment [Rppd [dict get $candidate degeneration_w] [dict get $stage degeneration_l] $typical]
    set device [expr {$segment / [dict get $stage degeneration_count] + [dict get $target emitter_wiring ohm]}]
    set core [dict create \
        input_count [dict get $candidate input_count] \
        input_nx [dict get $candidate input_nx] \
        cascode_nx [dict get $stage cascode_nx] \
        dummy_nx [dict get $candidate input_nx] \
        collector_current [dict get $candidate collector_current] \
        degeneration_count [dict get $stage degeneration_count] \
        degeneration_w [dict get $candidate degeneration_w] \
        degeneration_l [dict get $stage degeneration_l] \
        load_w [dict get $stage load_w] \
        load_l [dict get $candidate load_l] \
        degeneration_extracted [format %.3f [expr {$device / [dict get $candidate input_count]}]]]
    set bias [dict get $target bias]

    # take the replica's wiring as extracted
    set replica [dict remove [dict get $bias replica] wiring_ohm wiring_run]
    dict set replica wiring_extracted [dict get $bias replica wiring_ohm]
    dict set bias replica $replica

    # narrow the replica's resistor where the target's width is too short
    # The replica carries the half's degeneration times the emitter ratio,
    # and its drawn resistor that less its wiring, so a small degeneration
    # over few emitters asks for less than the shortest rppd at that width.
    # The width then gives 0.6 um of length. A resistance at or under the
    # wiring is left to emit, which refuses it.
    set replica_ohm [::pointbias::emit::replica_ohm $core $replica]
    set drawn [expr {$replica_ohm - [dict get $replica wiring_extracted]}]
    set width [dict get $replica resistor_w]
    if {$drawn > 0 && [Rppd $width 0.5e-6 $typical] > $drawn} {
        dict set bias replica resistor_w [Width $drawn 0.6e-6]
    }
    return [dict create ibias [dict get $bias ibias] core $core {*}[dict remove $bias ibias]]
}

# check that the replica's current gives whole mirror fingers
proc ::pointbias::sizing::Whole_fingers {target device} {
    set mirror [dict get $target bias mirror]
    set emitters [expr {[dict get $device input_count] * [dict get $device input_nx]}]
    set replica [expr {[dict get $device collector_current] / $emitters * [dict get $target bias replica nx]}]
    set fingers [expr {$replica / [dict get $mirror pmos_current] * [dict get $mirror pmos_reference]}]
    return [expr {abs($fingers - round($fingers)) <= $::pointbias::emit::rounding && round($fingers) >= 1}]
}

# the core's subcircuit of a candidate, as emit writes the cell
proc ::pointbias::sizing::core_netlist {target candidate} {
    set sizing [candidate_sizing $target $candidate]
    set ports [dict get $::pointbias::emit::ports driver_core]
    set lines [list "* driver_core of a sizing candidate, written by pointbias size"]
    lappend lines {*}[::pointbias::emit::Subcircuit driver_core $ports [::pointbias::emit::Core $sizing] {}]
    return "[join $lines \n]\n"
}

# check that the replica's emitter resistance lies above its wiring
proc ::pointbias::sizing::Replica_room {target candidate} {
    set sizing [candidate_sizing $target $candidate]
    set replica_ohm [::pointbias::emit::replica_ohm [dict get $sizing core] [dict get $sizing replica]]
    return [expr {$replica_ohm > [dict get $sizing replica wiring_extracted]}]
}

# check that emit can build a candidate
# emit refuses a mirror whose finger count is not whole, among others, and
# such a candidate is left out.
proc ::pointbias::sizing::Buildable {target candidate} {
    set sizing [candidate_sizing $target $candidate]
    return [expr {![catch {::pointbias::emit::derive $sizing}]}]
}

# search the candidates
#
# The collector current runs upwards. At each current every device choice
# that emit can build is centred, and a centred candidate whose replica's
# wiring reaches the replica's emitter resistance is left out. The search
# stops at the first current whose rest supply alone lies above the least
# supply current at the drive found so far, since the drive only adds to
# it. Returns a dict of the centred candidates in order of search, and the
# counts.
proc ::pointbias::sizing::search {target {report {}}} {
    set search [dict get $target search]
    set results {}
    set skipped 0
    set wired 0
    set best {}
    foreach current [Steps [dict get $search collector_current]] {
        set current [format %.6g $current]
        if {$best ne "" && 2e3 * $current > $best} {
            break
        }
        foreach count [dict get $search input_count] {
            foreach nx [dict get $search input_nx] {
                set device [dict create input_count $count input_nx $nx collector_current $current]

                # skip what emit cannot build
                if {![Whole_fingers $target $device]} {
                    incr skipped
                    continue
                }
                set candidate [Drive_current [centre $target $device]]
                if {![Replica_room $target $candidate]} {
                    incr wired
                    continue
                }
                if {![Buildable $target $candidate]} {
                    incr skipped
                    continue
                }
                lappend results $candidate
                if {[dict get $candidate met]
                        && ($best eq "" || [dict get $candidate idd_drive_ma] < $best)} {
                    set best [dict get $candidate idd_drive_ma]
                }
                if {$report ne ""} {
                    {*}$report $candidate
                }
            }
        }
    }
    return [dict create candidates $results skipped $skipped wired $wired]
}

# a number as the sizing file writes it, with an exponent of three
proc ::pointbias::sizing::Number {value} {
    if {$value == 0} {
        return 0
    }
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    if {$exponent > 0 || $exponent < -15} {
        set exponent 0
    }
    set mantissa [string trimright [string trimright [format %.6f [expr {$value / pow(10, $exponent)}]] 0] .]
    if {$exponent == 0} {
        return $mantissa
    }
    return "${mantissa}e$exponent"
}

# one section of the sizing file
proc ::pointbias::sizing::Section {name values comments} {
    set lines [list "$name \{"]
    dict for {key value} $values {
        if {[dict exists $comments $key]} {
            lappend lines ""
            foreach line [split [dict get $comments $key] \n] {
                lappend lines "    # $line"
            }
        }
        # Whole numbers stay as they are, and expr would turn 11e-3 back into 0.011.
        if {[::pointbias::spice::decimal $value] && ![regexp {^[0-9]+$} $value]} {
            set value [Number $value]
        }
        lappend lines "    $key $value"
    }
    lappend lines "\}"
    return $lines
}

# the text of a sizing file
proc ::pointbias::sizing::sizing_text {sizing target_path} {
    set lines [list "# Driver sizing" "" \
        "# pointbias size wrote this file from $target_path. Change the target" \
        "# and size again rather than edit this file. pointbias emit reads it as" \
        "# one dict, with these comment lines dropped." \
        "# Values are in SI units, without SPICE scales." "" \
        "# reference current into IBIAS" "ibias [Number [dict get $sizing ibias]]" ""]
    set titles {
        core "core, each half"
        match "input match from INP and INN to VB"
        replica "replica and its cascode"
        follower "follower onto VB, its collector diode and its pull-down current"
        vcas "VCAS stack and its follower"
        mirror "bias mirrors, by finger"
        capacitors "unit cap_cmim and the count on each node"
    }
    set comments {
        core {degeneration_extracted "The half's degeneration with the layout's wiring, in ohm, which\nthe replica's resistor is scaled from."}
        replica {wiring_extracted "The replica's wiring in series with its resistor on the bias cell's\nlayout, in ohm, which the drawn resistor leaves out."}
        capacitors {follower_base "The replica's collector node (follower_base) and VB set the bias\nloop's two poles. Their counts come from the loop bench (README, bias loop)."}
    }
    dict for {section title} $titles {
        lappend lines "# $title"
        set notes [expr {[dict exists $comments $section] ? [dict get $comments $section] : {}}]
        lappend lines {*}[Section $section [dict get $sizing $section] $notes] ""
    }
    return "[join [lrange $lines 0 end-1] \n]\n"
}

# read the name = value lines of a confirmation run
# A device figure is named FIGURE.INSTANCE and is kept under FIGURE.
proc ::pointbias::sizing::Read_figures {path} {
    set lines [::pointbias::spice::lines $path "confirmation output" {POINTBIAS SIZING}]
    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)(?:\.(\S+))?\s*=\s*(\S+)\s*$} $line -> name device value]} {
            Fail "$path line $number: expected 'name = value', got '[string trim $line]'"
        }
        set value [::pointbias::spice::finite $path $name $value {POINTBIAS SIZING}]
        if {$device ne ""} {
            dict set figures $name $device $value
        } else {
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        Fail "$path: no figures"
    }
    return $figures
}

# simulate a candidate at every corner as the whole core
#
# Each corner has a two-tone run and a stepped single-tone run, each a child
# process of pointbias::confirm with its own folder, and the children run
# side by side. Returns a dict from corner to the figures that the rows
# judge, and the runs' own figures under twotone and p1db.
proc ::pointbias::sizing::confirm {target candidate folder workers} {
    variable root
    set bias [dict get $target bias]
    file delete -force $folder
    file mkdir $folder

    # write the candidate's core
    set netlist [file join $folder driver_core.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [core_netlist $target $candidate]
    close $channel

    # one two-tone and one p1db job a corner
    set script [file join $root lib pointbias confirm.tcl]
    set jobs {}
    set commands {}
    dict for {name corner} [dict get $target corners] {
        set options [list --hbt [dict get $corner hbt] --res [dict get $corner res] \
            --temp [dict get $corner temp] \
            --current [expr {2.0 * [dict get $candidate collector_current]}] \
            --vcas [dict get $bias vcas voltage] \
            --shunt-w [dict get $bias match w] --shunt-l [Shunt_length $target] \
            --freq [dict get $target tone frequency] --spacing [dict get $target tone spacing] \
            --pout [dict get $target tone output]]

        # Each run writes its figures to output.txt and its progress to
        # errors.txt in its own folder.
        foreach bench {twotone p1db} {
            set run [file join $folder $name $bench]
            file mkdir $run
            lappend jobs $run
            lappend commands [list sh -c {out=$1; err=$2; shift 2; exec "$@" > "$out" 2> "$err"} sh \
                [file join $run output.txt] [file join $run errors.txt] \
                [info nameofexecutable] $script --$bench {*}$options $netlist [file join $run runs]]
        }
    }
    set statuses [lmap outcome [::pointbias::spice::run_commands $commands $workers] {
        lassign $outcome status message options
        if {$status} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        }
        set status
    }]

    # read every run, and fail on the first that failed
    set results [dict create]
    foreach run $jobs status $statuses {
        set corner [file tail [file dirname $run]]
        set bench [file tail $run]
        if {$status != 0} {
            set errors [::pointbias::spice::lines [file join $run errors.txt] errors {POINTBIAS SIZING}]
            set last [lsearch -inline -all -regexp $errors {error}]
            Fail "the $bench run at $corner exited with $status: [string trim [lindex $last end]]"
        }
        dict set results $corner $bench [Read_figures [file join $run output.txt]]
    }

    # the figures of the rows
    set bias_current [expr {1e3 * [Bias_current $target $candidate]}]
    set figures [dict create]
    dict for {corner runs} $results {
        set twotone [dict get $runs twotone]
        set p1db [dict get $runs p1db]
        set peak [tcl::mathfunc::max {*}[dict values [dict get $p1db vce_peak_v]] \
            {*}[dict values [dict get $p1db vce_rest_v]]]
        set cascode_least [tcl::mathfunc::min {*}[dict values [dict filter [dict get $p1db vce_least_v] key XQ2_*]]]
        dict set figures $corner [dict create \
            gain_db [dict get $twotone gain_db] \
            imd3_dbc [dict get $twotone imd3_dbc] \
            op1db_dbm [dict get $p1db op1db_dbm] \
            idd_ma [expr {[dict get $p1db rest_idd_ma] + [dict get $p1db rest_ivb_ma] \
                + [dict get $p1db rest_ivcas_ma] + $bias_current}] \
            idd_drive_ma [expr {[dict get $p1db idd_ma] + [dict get $p1db ivb_ma] \
                + [dict get $p1db ivcas_ma] + $bias_current}] \
            vce_peak_v $peak vce_least_v $cascode_least \
            core_ma [dict get $p1db rest_idd_ma] core_drive_ma [dict get $p1db idd_ma] \
            bias_ma $bias_current]
    }
    return [dict create figures $figures runs $results verdict [judge $target $figures]]
}

# the nearest candidate that the model rejected below a pick
# It is the same device choice at the highest collector current under the
# pick's that misses a row, or nothing.
proc ::pointbias::sizing::neighbour {candidates pick} {
    set found {}
    foreach candidate $candidates {
        if {[dict get $candidate input_count] != [dict get $pick input_count]
                || [dict get $candidate input_nx] != [dict get $pick input_nx]
                || [dict get $candidate collector_current] >= [dict get $pick collector_current]
                || [dict get $candidate met]} {
            continue
        }
        if {$found eq "" || [dict get $candidate collector_current] > [dict get $found collector_current]} {
            set found $candidate
        }
    }
    return $found
}

# a row's figure and unit as one line names it
proc ::pointbias::sizing::Row_text {target verdict row} {
    set unit [dict get $target rows $row unit]
    set entry [dict get $verdict $row]
    set limit [dict get $entry limit]
    set needed [dict get $entry needed]
    set goal [expr {[dict get $entry sense] eq "min" ? $limit + $needed : $limit - $needed}]
    return [format "%s at %s, best %.3f %s against %.3f %s with its margin" $row \
        [dict get $entry corner] [dict get $entry value] $unit $goal $unit]
}

# the candidate that comes closest to the target
proc ::pointbias::sizing::Closest {candidates} {
    set best {}
    foreach candidate $candidates {
        set spare [lindex [Spare [dict get $candidate verdict]] 1]
        if {$best eq "" || $spare > [lindex $best 0]} {
            set best [list $spare $candidate]
        }
    }
    return [lindex $best 1]
}

# size a stage from its target
#
# The model ranks, and the candidates within its error of the least current
# are simulated at every corner. Of those that meet every row in
# simulation, the one with the least simulated current at the drive is the
# pick. Where none does, the next candidates are simulated until one does.
# The nearest rejected neighbour of the pick is simulated too, and where it
# meets every row in simulation with less current at the drive it becomes
# the pick. At most confirm_limit candidates are simulated.
proc ::pointbias::sizing::size {target folder workers {report {}}} {
    variable confirm_limit
    variable window

    # rank by the model
    set searched [search $target $report]
    set candidates [dict get $searched candidates]
    if {[llength $candidates] == 0} {
        Fail "the search found no candidate that emit can build"
    }
    set accepted [lmap candidate $candidates {expr {[dict get $candidate met] ? $candidate : [continue]}}]
    if {[llength $accepted] == 0} {
        set closest [Closest $candidates]
        lassign [Spare [dict get $closest verdict]] row
        Fail "no candidate meets every row with its margin: the binding row is\
            [Row_text $target [dict get $closest verdict] $row]"
    }
    set ranked [pick_least $accepted]

    # simulate every candidate within the model's error of the least
    # current, then further down the ranking until one meets every row
    set least [dict get [lindex $ranked 0] idd_drive_ma]
    set simulated {}
    set rejected {}
    set passed {}
    foreach candidate $ranked {
        if {[llength $simulated] >= $confirm_limit
                || ([llength $passed] > 0 && [dict get $candidate idd_drive_ma] > $least + $window)} {
            break
        }
        set result [confirm $target $candidate [file join $folder run_[llength $simulated]] $workers]
        set candidate [dict merge $candidate [dict create simulated $result]]
        lappend simulated $candidate
        if {[Met [dict get $result verdict]]} {
            lappend passed [dict merge $candidate [dict create \
                idd_drive_ma [dict get $result verdict supply_current_drive value]]]
        } else {
            lappend rejected $candidate
        }
    }
    if {[llength $passed] == 0} {
        set closest [lindex $simulated 0]
        lassign [Spare [dict get $closest simulated verdict]] row
        Fail "the simulation rejected the [llength $simulated] best candidates: the first misses\
            [Row_text $target [dict get $closest simulated verdict] $row]"
    }

    # the least simulated current wins
    set pick [lindex [pick_least $passed] 0]

    # simulate the nearest rejected neighbour, and step down while it wins
    set neighbours {}
    while {[llength $simulated] < $confirm_limit} {
        set below [neighbour $candidates $pick]
        if {$below eq ""} {
            break
        }
        set result [confirm $target $below [file join $folder run_[llength $simulated]] $workers]
        set below [dict merge $below [dict create simulated $result]]
        lappend simulated $below
        lappend neighbours $below
        set current [dict get $result verdict supply_current_drive value]
        if {![Met [dict get $result verdict]]
                || $current >= [dict get $pick simulated verdict supply_current_drive value]} {
            break
        }
        set pick $below
    }
    return [dict create pick $pick neighbours $neighbours rejected $rejected simulated $simulated \
        candidates $candidates skipped [dict get $searched skipped] wired [dict get $searched wired]]
}

# check that a verdict meets every row with its margin
proc ::pointbias::sizing::Met {verdict} {
    dict for {row entry} $verdict {
        if {![dict get $entry met]} {
            return 0
        }
    }
    return 1
}

# format a figure for the report
proc ::pointbias::sizing::Figure {value {digits 2}} {
    return [format %.${digits}f $value]
}

# the report's table of rows for one candidate
proc ::pointbias::sizing::Rows_table {target candidate} {
    set lines [list "| row | limit | margin kept | predicted, worst corner | simulated, worst corner | simulated margin | met |" \
        "|---|---|---|---|---|---|---|"]
    set predicted [dict get $candidate verdict]
    set simulated [dict get $candidate simulated verdict]
    dict for {row limits} [dict get $target rows] {
        set unit [dict get $limits unit]
        set step [expr {$unit in {dBc dBm} ? "dB" : $unit}]
        set sense [dict get $predicted $row sense]
        set digits [expr {$unit eq "V" ? 3 : 2}]
        set limit [expr {$sense eq "min" ? "at least" : "at most"}]
        lappend lines [format "| %s | %s %s %s | %s %s | %s %s, %s | %s %s, %s | %s %s | %s |" $row \
            $limit [dict get $limits $sense] $unit \
            [dict get $target margins $row] $step \
            [Figure [dict get $predicted $row value] $digits] $unit [dict get $predicted $row corner] \
            [Figure [dict get $simulated $row value] $digits] $unit [dict get $simulated $row corner] \
            [Figure [dict get $simulated $row margin] $digits] $step \
            [expr {[dict get $simulated $row met] ? "yes" : "no"}]]
    }
    return $lines
}

# the report's table of figures at each corner
proc ::pointbias::sizing::Corners_table {target candidate} {
    set lines [list "| corner | gain | IMD3 | OP1dB | VCC current at rest | VCC current at the P1dB drive | largest VCE |" \
        "|---|---|---|---|---|---|---|"]
    dict for {corner ignored} [dict get $target corners] {
        set predicted [dict get $candidate predicted $corner]
        set simulated [dict get $candidate simulated figures $corner]
        set cells [list $corner]
        foreach {figure unit digits} {gain_db dB 2 imd3_dbc dBc 2 op1db_dbm dBm 2 idd_ma mA 2 \
                idd_drive_ma mA 2 vce_peak_v V 3} {
            lappend cells [format "%s / %s %s" [Figure [dict get $predicted $figure] $digits] \
                [Figure [dict get $simulated $figure] $digits] $unit]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# the report's table of every npn13G2 of the core
proc ::pointbias::sizing::Devices_table {target candidate} {
    set runs [dict get $candidate simulated runs]
    set corners [dict keys [dict get $target corners]]
    set first [lindex $corners 0]
    set lines [list "| device | VCE at rest, $first | largest VCE at rest, corner | peak VCE at the P1dB drive, corner | least VCE at the P1dB drive, corner |" \
        "|---|---|---|---|---|"]
    foreach device [dict keys [dict get $runs $first p1db vce_rest_v]] {
        set rest [dict create]
        set peak [dict create]
        set least [dict create]
        foreach corner $corners {
            set p1db [dict get $runs $corner p1db]
            dict set rest $corner [dict get $p1db vce_rest_v $device]
            dict set peak $corner [dict get $p1db vce_peak_v $device]
            dict set least $corner [dict get $p1db vce_least_v $device]
        }
        lassign [::pointbias::corners::worst $rest max $corners] rest_corner rest_value
        lassign [::pointbias::corners::worst $peak max $corners] peak_corner peak_value
        lassign [::pointbias::corners::worst $least min $corners] least_corner least_value
        lappend lines [format "| %s | %.3f V | %.3f V, %s | %.3f V, %s | %.3f V, %s |" $device \
            [dict get $rest $first] $rest_value $rest_corner $peak_value $peak_corner \
            $least_value $least_corner]
    }
    return $lines
}

# the binding row of a simulated candidate and its spare margin
proc ::pointbias::sizing::Binding {target candidate} {
    lassign [Spare [dict get $candidate simulated verdict]] row spare
    set entry [dict get $candidate simulated verdict $row]
    set unit [dict get $target rows $row unit]
    set step [expr {$unit in {dBc dBm} ? "dB" : $unit}]
    return [format "%s at %s, %.3f %s past the limit with %s %s kept, so %.3f %s to spare" $row \
        [dict get $entry corner] [dict get $entry margin] $step [dict get $entry needed] $step \
        [expr {[dict get $entry margin] - [dict get $entry needed]}] $step]
}

# the report's row of the core's current at the P1dB drive, worst corner
proc ::pointbias::sizing::Core_drive {target candidate} {
    set values [dict create]
    dict for {corner figures} [dict get $candidate simulated figures] {
        dict set values $corner [dict get $figures core_drive_ma]
    }
    lassign [::pointbias::corners::worst $values max [dict keys [dict get $target corners]]] corner value
    return [format "| core's VCC current at the P1dB drive | %.2f mA at %s, %.2f mA a half |" \
        $value $corner [expr {$value / 2.0}]]
}

# a candidate's sizes in one line
proc ::pointbias::sizing::Describe {target candidate} {
    return [format "%d input devices of Nx = %d a half at %.3f mA, %.2f ohm of segments a half, %.0f ohm of load" \
        [dict get $candidate input_count] [dict get $candidate input_nx] \
        [expr {1e3 * [dict get $candidate collector_current]}] \
        [dict get $candidate degeneration_ohm] [dict get $candidate load_ohm_typical]]
}

# the report page
proc ::pointbias::sizing::report {target result command} {
    set pick [dict get $result pick]
    set sizing [candidate_sizing $target $pick]
    set core [dict get $sizing core]
    set stage [dict get $target stage]
    set typical [lindex [dict values [dict get $target corners]] 0]
    set segment [Rppd [dict get $core degeneration_w] [dict get $core degeneration_l] $typical]
    set load [Rppd [dict get $core load_w] [dict get $core load_l] $typical]
    set replica [dict get $sizing replica]
    set derived [::pointbias::emit::derive $sizing]
    set replica_drawn [Rppd [dict get $replica resistor_w] [dict get $derived replica_l] $typical]
    set candidates [dict get $result candidates]
    set accepted [llength [lmap c $candidates {expr {[dict get $c met] ? 1 : [continue]}}]]

    set lines [list "# Driver sizing" "" \
        "This page is generated. `$command` wrote it, with the sizing file beside it, and you change the target and run the command again rather than edit the page. The predicted figures come from the analytic model of one half, and the simulated ones from whole-core runs at each corner (pointbias::confirm), which decide." \
        "" "## The pick" "" \
        "| item | value |" "|---|---|" \
        [format "| input devices a half | %d of Nx = %d, %d emitters |" [dict get $core input_count] \
            [dict get $core input_nx] [expr {[dict get $core input_count] * [dict get $core input_nx]}]] \
        [format "| cascode a half | Nx = %d |" [dict get $core cascode_nx]] \
        [format "| collector current a half | %.3f mA |" [expr {1e3 * [dict get $core collector_current]}]] \
        [format "| degeneration a device | %d rppd of %.3f um by %.3f um, %.3f ohm each at typical |" \
            [dict get $core degeneration_count] [expr {1e6 * [dict get $core degeneration_w]}] \
            [expr {1e6 * [dict get $core degeneration_l]}] $segment] \
        [format "| degeneration a half with the wiring | %.3f ohm at typical, wiring %.3f ohm a device from %s |" \
            [dict get $core degeneration_extracted] [dict get $target emitter_wiring ohm] \
            [dict get $target emitter_wiring run]] \
        [format "| replica's resistor | rppd of %.3f um by %.3f um, %.3f ohm at typical, for the replica's %.3f ohm less %.3f ohm of wiring from %s |" \
            [expr {1e6 * [dict get $replica resistor_w]}] [expr {1e6 * [dict get $derived replica_l]}] \
            $replica_drawn [dict get $derived replica_ohm] [dict get $replica wiring_extracted] \
            [dict get $target bias replica wiring_run]] \
        [format "| load a half | rppd of %.3f um by %.3f um, %.2f ohm at typical |" \
            [expr {1e6 * [dict get $core load_w]}] [expr {1e6 * [dict get $core load_l]}] $load] \
        [Core_drive $target $pick] \
        [format "| binding row | %s |" [Binding $target $pick]] \
        "" "## The search" "" \
        [format "The model centred %d candidates. It left out %d of them, whose replica's emitter resistance, the half's degeneration times the emitter ratio, lies at or under the replica's %.3f ohm of wiring, and predicted that %d of the rest meet every row with its margin at every corner. It left out %d device choices and currents that emit cannot build, since the bias mirror needs a whole number of fingers. The candidates within %.1f mA of the least predicted VCC current at the P1dB drive were simulated, and the pick is the one with the least simulated current that meets every row with its margin. Currents within %.1f mA count as equal, so that the one with fewer emitters wins. %d candidates were simulated in all, and the simulation rejected %d that the model accepted." \
            [expr {[llength $candidates] + [dict get $result wired]}] [dict get $result wired] \
            [dict get $replica wiring_extracted] $accepted [dict get $result skipped] $::pointbias::sizing::window \
            $::pointbias::sizing::tie [llength [dict get $result simulated]] [llength [dict get $result rejected]]] \
        ""]
    lappend lines "| candidate | predicted VCC current at the P1dB drive | simulated | simulation |" "|---|---|---|---|"
    foreach candidate [dict get $result simulated] {
        set verdict [dict get $candidate simulated verdict]
        set state [expr {[Met $verdict] ? "meets every row" : "misses [Row_text $target $verdict [lindex [Spare $verdict] 0]]"}]
        lappend lines [format "| %s | %.2f mA, %s | %.2f mA, %s | %s |" [Describe $target $candidate] \
            [dict get $candidate verdict supply_current_drive value] \
            [dict get $candidate verdict supply_current_drive corner] \
            [dict get $verdict supply_current_drive value] [dict get $verdict supply_current_drive corner] $state]
    }
    lappend lines ""

    # the pick's rows and corners
    lappend lines "## Rows" "" "The worst corner of each row, in the limit's sense, and the margin of the simulated figure to the limit." ""
    lappend lines {*}[Rows_table $target $pick] ""
    lappend lines "## Figures at each corner" "" "Each cell gives the predicted figure, then the simulated one." ""
    lappend lines {*}[Corners_table $target $pick] ""

    # the neighbours
    lappend lines "## The nearest rejected neighbour" ""
    set neighbours [dict get $result neighbours]
    if {[llength $neighbours] == 0} {
        lappend lines "The search has no candidate of the same devices at a lower current that the model rejected, so none was simulated." ""
    }
    foreach neighbour $neighbours {
        set verdict [dict get $neighbour simulated verdict]
        set state [expr {[Met $verdict] ? "meets every row with its margin in simulation" : "misses [Row_text $target $verdict [lindex [Spare $verdict] 0]] in simulation"}]
        lappend lines [format "The neighbour is %s. The model rejected it on %s, and it %s." \
            [Describe $target $neighbour] \
            [Row_text $target [dict get $neighbour verdict] [lindex [Spare [dict get $neighbour verdict]] 0]] $state] ""
        lappend lines {*}[Rows_table $target $neighbour] ""
    }

    # the devices
    lappend lines "## Devices" "" "Every npn13G2 of the core in the pick's runs. The dummies have every terminal on GND." ""
    lappend lines {*}[Devices_table $target $pick]
    return "[join $lines \n]\n"
}
