# Two-tone products of a degenerated half

package require Tcl 8.6
package require pointbias::dft 0.1
package require pointbias::gp 0.1
package require pointbias::taylor 0.1
package provide pointbias::twotone 0.1

# The half is the simplified Gummel-Poon circuit of Linearity of Power
# AlGaAs/GaAs HBTs, section 6.2: the source resistance and RB in series to
# the internal base, rpi and Cbe across the junction, the collector current
# gm vpi, and the model's RE with the degeneration to ground. Both the
# collector current (section 6.2) and the B-E charge (section 6.3) keep their
# terms to third order, and their products are summed as in section 6.4.
# The terms are carried by the method of nonlinear currents, so the
# second-order products that return through the degeneration are part of the
# third-order result. Cbc and the Early effect are left out.
namespace eval ::pointbias::twotone {
    namespace export half kernel compression table imd3 drive predict magnitude
    variable pi 3.14159265358979323846
}

# complex numbers as {real imaginary}
proc ::pointbias::twotone::complex_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::pointbias::twotone::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::pointbias::twotone::complex_scale {k a} {
    return [list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]]
}

proc ::pointbias::twotone::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc ::pointbias::twotone::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# circuit terms of one half
#
# terms are the device's Taylor terms (pointbias::taylor::terms) and gp the
# Gummel-Poon terms at the bias (pointbias::gp::map). The resistances are
# the source's, the external degeneration's and the collector load's.
proc ::pointbias::twotone::half {terms gp source degeneration load} {
    foreach {name value} [list rs $source re $degeneration rl $load] {
        if {![string is double -strict $value] || $value < 0} {
            error "$name must be a resistance of 0 ohm or more, got '$value'" {} {POINTBIAS TWOTONE}
        }
    }
    if {$load <= 0} {
        error "rl must be positive, got '$load'" {} {POINTBIAS TWOTONE}
    }
    set gm [dict get $terms i1]
    set gpi [dict get $terms gpi]
    return [dict create \
        g1 $gm g2 [dict get $terms i2] g3 [dict get $terms i3] \
        q1 [dict get $terms cbe0] \
        q2 [expr {[dict get $terms cbe1] / 2.0}] \
        q3 [expr {[dict get $terms cbe2] / 3.0}] \
        gpi $gpi beta [expr {$gm / $gpi}] \
        base_resistance [expr {$source + [dict get $gp rb_bias]}] \
        emitter_resistance [expr {$degeneration + [dict get $gp re]}] \
        rs $source rl $load]
}

# determinant of the linear half at an angular frequency
#
# vpi (1 + Rb Y + Re (Y + gm)) = vs, with Y = gpi + j w C0
proc ::pointbias::twotone::determinant {half w} {
    dict with half {}
    set admittance [list $gpi [expr {$w * $q1}]]
    set base_term [complex_scale $base_resistance $admittance]
    set emitter_term [complex_scale $emitter_resistance [complex_add $admittance [list $g1 0.0]]]
    return [complex_add [list 1.0 0.0] [complex_add $base_term $emitter_term]]
}

# vpi of nonlinear currents injected at an angular frequency
#
# The collector current's own term flows through the emitter resistance and,
# as base current ig / beta, through both. The B-E charge current flows from
# the internal base to the internal emitter.
proc ::pointbias::twotone::response {half w collector_current charge} {
    dict with half {}
    set charge_current [complex_multiply [list 0.0 $w] $charge]
    set collector_path [expr {$emitter_resistance * (1.0 + 1.0 / $beta) + $base_resistance / $beta}]
    set charge_path [expr {$base_resistance + $emitter_resistance}]
    set total [complex_add [complex_scale $collector_path $collector_current] \
        [complex_scale $charge_path $charge_current]]
    return [complex_scale -1.0 [complex_divide $total [determinant $half $w]]]
}

# vpi kernels of first, second and third order
proc ::pointbias::twotone::vpi1 {half w} {
    return [complex_divide [list 1.0 0.0] [determinant $half $w]]
}

proc ::pointbias::twotone::vpi2 {half wa wb} {
    set product [complex_multiply [vpi1 $half $wa] [vpi1 $half $wb]]
    set collector_current [complex_scale [dict get $half g2] $product]
    set charge [complex_scale [dict get $half q2] $product]
    return [list [response $half [expr {$wa + $wb}] $collector_current $charge] $collector_current]
}

proc ::pointbias::twotone::vpi3 {half wa wb wc} {
    set a [vpi1 $half $wa]
    set b [vpi1 $half $wb]
    set c [vpi1 $half $wc]
    set cube [complex_multiply $a [complex_multiply $b $c]]

    # second-order products mixed with the first, symmetrised
    set mixed [complex_add [complex_multiply $a [lindex [vpi2 $half $wb $wc] 0]] \
        [complex_add [complex_multiply $b [lindex [vpi2 $half $wa $wc] 0]] \
        [complex_multiply $c [lindex [vpi2 $half $wa $wb] 0]]]]
    set mixed [complex_scale [expr {2.0 / 3.0}] $mixed]

    set collector_current [complex_add [complex_scale [dict get $half g3] $cube] \
        [complex_scale [dict get $half g2] $mixed]]
    set charge [complex_add [complex_scale [dict get $half q3] $cube] \
        [complex_scale [dict get $half q2] $mixed]]
    return [list [response $half [expr {$wa + $wb + $wc}] $collector_current $charge] $collector_current]
}

# output voltage kernel of order 1, 2 or 3 at frequencies in Hz
#
# The output is the collector voltage across the load, -rl ic.
proc ::pointbias::twotone::kernel {half args} {
    variable pi
    set ws [lmap f $args {expr {2.0 * $pi * $f}}]
    set gm [dict get $half g1]
    switch -- [llength $ws] {
        1 {
            set current [complex_scale $gm [vpi1 $half {*}$ws]]
        }
        2 - 3 {
            lassign [vpi[llength $ws] $half {*}$ws] vpi own
            set current [complex_add [complex_scale $gm $vpi] $own]
        }
        default {
            error "a kernel takes 1 to 3 frequencies, got [llength $ws]" {} {POINTBIAS TWOTONE}
        }
    }
    return [complex_scale [expr {-[dict get $half rl]}] $current]
}

# third-order kernel that compresses a tone
#
# A tone at fa loses gain to itself through the kernel at (fa, fa, -fa) and
# to the other tone through (fa, fb, -fb), which counts twice as often. The
# mean of the two, weighted 1 : 2, takes the place of BD in table 6.1.
proc ::pointbias::twotone::compression {half fa fb} {
    return [complex_add \
        [complex_scale [expr {1.0 / 3.0}] [kernel $half $fa $fa -$fa]] \
        [complex_scale [expr {2.0 / 3.0}] [kernel $half $fa $fb -$fb]]]
}

# output table of a two-tone drive
#
# The source's EMF is A cos(w1 t) + A cos(w2 t). Each row is a product's
# name, its frequency in Hz and its complex output amplitude in volts, in
# the form of Linearity of Power AlGaAs/GaAs HBTs, table 6.1.
proc ::pointbias::twotone::table {half f1 f2 amplitude} {
    set a $amplitude
    set a2 [expr {$a * $a}]
    set a3 [expr {$a * $a * $a}]

    # compression of each tone by itself and by the other
    set compression_1 [compression $half $f1 $f2]
    set compression_2 [compression $half $f2 $f1]

    set rows {}
    lappend rows [list dc 0.0 [complex_scale [expr {$a2 / 2.0}] \
        [complex_add [kernel $half $f1 -$f1] [kernel $half $f2 -$f2]]]]
    lappend rows [list w1 $f1 [complex_add [complex_scale $a [kernel $half $f1]] \
        [complex_scale [expr {(9.0 / 4.0) * $a3}] $compression_1]]]
    lappend rows [list w2 $f2 [complex_add [complex_scale $a [kernel $half $f2]] \
        [complex_scale [expr {(9.0 / 4.0) * $a3}] $compression_2]]]
    lappend rows [list 2w1-w2 [expr {2.0 * $f1 - $f2}] \
        [complex_scale [expr {(3.0 / 4.0) * $a3}] [kernel $half $f1 $f1 -$f2]]]
    lappend rows [list 2w2-w1 [expr {2.0 * $f2 - $f1}] \
        [complex_scale [expr {(3.0 / 4.0) * $a3}] [kernel $half $f2 $f2 -$f1]]]
    lappend rows [list w2-w1 [expr {$f2 - $f1}] [complex_scale $a2 [kernel $half $f2 -$f1]]]
    lappend rows [list 2w1 [expr {2.0 * $f1}] [complex_scale [expr {$a2 / 2.0}] [kernel $half $f1 $f1]]]
    lappend rows [list w1+w2 [expr {$f1 + $f2}] [complex_scale $a2 [kernel $half $f1 $f2]]]
    lappend rows [list 2w2 [expr {2.0 * $f2}] [complex_scale [expr {$a2 / 2.0}] [kernel $half $f2 $f2]]]
    lappend rows [list 3w1 [expr {3.0 * $f1}] [complex_scale [expr {$a3 / 4.0}] [kernel $half $f1 $f1 $f1]]]
    lappend rows [list 2w1+w2 [expr {2.0 * $f1 + $f2}] \
        [complex_scale [expr {(3.0 / 4.0) * $a3}] [kernel $half $f1 $f1 $f2]]]
    lappend rows [list 2w2+w1 [expr {2.0 * $f2 + $f1}] \
        [complex_scale [expr {(3.0 / 4.0) * $a3}] [kernel $half $f2 $f2 $f1]]]
    lappend rows [list 3w2 [expr {3.0 * $f2}] [complex_scale [expr {$a3 / 4.0}] [kernel $half $f2 $f2 $f2]]]
    return $rows
}

# IMD3, output power and gain at one drive
#
# IMD3 is 10 log10 |V(2w1 - w2) / V(w1)|^2 for each sideband against its
# neighbouring tone, and the worse sideband is reported. The output power is
# per tone in rl, and the gain is the transducer gain from a source of
# resistance rs.
proc ::pointbias::twotone::imd3 {half f1 f2 amplitude} {
    foreach row [table $half $f1 $f2 $amplitude] {
        dict set amplitudes [lindex $row 0] [magnitude [lindex $row 2]]
    }
    set tone_1 [dict get $amplitudes w1]
    set tone_2 [dict get $amplitudes w2]
    set lower [expr {10.0 * log10(pow([dict get $amplitudes 2w1-w2] / $tone_1, 2))}]
    set upper [expr {10.0 * log10(pow([dict get $amplitudes 2w2-w1] / $tone_2, 2))}]

    set rl [dict get $half rl]
    set rs [dict get $half rs]
    set pout [expr {$tone_1 * $tone_1 / (2.0 * $rl)}]
    set available [expr {$amplitude * $amplitude / (8.0 * $rs)}]
    return [dict create \
        imd3_dbc [::pointbias::dft::worse $lower $upper] \
        lower_dbc $lower upper_dbc $upper \
        tone_v $tone_1 amp_v $amplitude \
        pout_dbm [expr {10.0 * log10($pout / 1e-3)}] \
        gain_db [expr {10.0 * log10($pout / $available)}]]
}

# source amplitude for an output power per tone
proc ::pointbias::twotone::drive {half f1 f2 pout_dbm} {
    if {![string is double -strict $pout_dbm]} {
        error "output power must be a number in dBm, got '$pout_dbm'" {} {POINTBIAS TWOTONE}
    }

    # start from the small-signal gain
    set target [expr {sqrt(2.0 * [dict get $half rl] * 1e-3 * pow(10.0, $pout_dbm / 10.0))}]
    set amplitude [expr {$target / [magnitude [kernel $half $f1]]}]

    # secant steps on the logarithms, a fixed number of them
    set previous {}
    for {set step 0} {$step < 40} {incr step} {
        set tone [dict get [imd3 $half $f1 $f2 $amplitude] tone_v]
        set miss [expr {log($tone / $target)}]
        if {abs($miss) < 1e-9} {
            break
        }
        if {$previous eq {}} {
            set slope 1.0
        } else {
            lassign $previous last_amplitude last_miss
            set slope [expr {($miss - $last_miss) / log($amplitude / $last_amplitude)}]
        }

        # past the top of the third-order curve there is no drive
        if {$slope <= 0.0} {
            break
        }
        set previous [list $amplitude $miss]
        set amplitude [expr {$amplitude * exp(-$miss / $slope)}]
    }

    # The cubic's output peaks where the third-order term is a third of the
    # linear one, and grows again past it with the wrong sign. A drive there
    # is refused, since the series no longer describes the stage.
    set linear [magnitude [kernel $half $f1]]
    set third [expr {(9.0 / 4.0) * $amplitude * $amplitude * [magnitude [compression $half $f1 $f2]]}]
    if {abs($miss) < 1e-9 && $third < $linear / 3.0} {
        return $amplitude
    }
    error "no drive gives $pout_dbm dBm per tone within the third-order model" {} {POINTBIAS TWOTONE}
}

# predict one half from its card
#
# options: ic, re, rs, rl, freq, spacing, vce, and either pout (dBm per
# tone) or amp (volts per tone at the source), each a list. Each result
# holds the figures of imd3 and overdrive, the ratio of the peak signal
# current to the bias current.
proc ::pointbias::twotone::predict {card options} {
    set settings [dict merge {spacing 40e6 vce 1.0} $options]
    foreach name {ic re rs rl freq} {
        if {![dict exists $settings $name]} {
            error "predict needs $name" {} {POINTBIAS TWOTONE}
        }
    }
    set has_pout [expr {[dict exists $settings pout] && [dict get $settings pout] ne ""}]
    set has_amp [expr {[dict exists $settings amp] && [dict get $settings amp] ne ""}]
    if {$has_pout == $has_amp} {
        error "predict needs either pout or amp" {} {POINTBIAS TWOTONE}
    }
    dict with settings {}

    # bias, Taylor terms and circuit
    set mapped [::pointbias::gp::map $card $ic $vce]
    set terms [::pointbias::taylor::terms [dict get $mapped terms]]
    set circuit [half $terms [dict get $mapped gp] $rs $re $rl]
    set f1 $freq
    set f2 [expr {$freq + $spacing}]

    # one result a drive
    set results {}
    if {$has_pout} {
        foreach level $pout {
            lappend results [imd3 $circuit $f1 $f2 [drive $circuit $f1 $f2 $level]]
        }
    } else {
        foreach level $amp {
            if {![string is double -strict $level] || $level <= 0} {
                error "amp must be a positive voltage, got '$level'" {} {POINTBIAS TWOTONE}
            }
            lappend results [imd3 $circuit $f1 $f2 $level]
        }
    }

    # The two tones peak together at 2 V1 / RL of signal current, with V1
    # the output amplitude of one tone. Past the bias current the series
    # asks for a negative collector current, which the device cuts off, so
    # each result carries the ratio for the caller to judge.
    set current [dict get $mapped bias ic]
    set results [lmap result $results {
        dict set result overdrive [expr {2.0 * [dict get $result tone_v] / $rl / $current}]
    }]
    return [dict create gp [dict get $mapped gp] bias [dict get $mapped bias] \
        taylor $terms half $circuit f1 $f1 f2 $f2 results $results]
}
