# Diode and series resistance null

package require Tcl 8.6
package require pointbias::spice 0.1
package require pointbias::taylor 0.1
package require pointbias::gp 0.1
package provide pointbias::null 0.1

# A junction with a series resistance R has V(I) = NF VT ln(I/IS) + I R.
# Its collector current against the applied voltage has a third derivative
# that changes sign at the null current I0, where the third-order products
# of the junction and of the feedback through R cancel. The module writes
# V(I) as a series in the current, reverts it to I(V) and reads
# d3I/dV3 = 6 b3 from the inverse, so no derivative is typed by hand.
namespace eval ::pointbias::null {
    namespace export diode device third estimate crossing sweep

    # The search for I0 scans from this current density, per emitter, up to
    # four times the knee current, at this many points a decade.
    variable lowest_per_emitter 1e-6
    variable scan_per_decade 10
    variable bisections 60

    # A large resistance puts the null below 1 uA, so the scan starts at
    # this fraction of NF VT / (2 (R + RE)) where that is lower. The start
    # stays at or above the floor, per emitter, which limits R.
    variable start_fraction 0.1
    variable floor_per_emitter 1e-10

    # temperature step of dVBE/dT, in K
    variable temperature_step 0.5
}

# V(I) of an ideal diode with a series resistance, as a series in I
proc ::pointbias::null::diode {is nf vt r current} {
    set i [::pointbias::taylor::variable_series $current]
    set junction [::pointbias::taylor::scale [expr {$nf * $vt}] \
        [::pointbias::taylor::logarithm [::pointbias::taylor::scale [expr {1.0 / $is}] $i]]]
    return [::pointbias::taylor::add $junction [::pointbias::taylor::scale $r $i]]
}

# V(IC) of the kit device with an external emitter resistance
#
# The terms are those of pointbias::gp::map at the collector current. The
# collector current of the model, with its high-injection qb, is reverted
# to the internal B-E voltage against IC. The base current and the base
# resistance rbx + rbi/qb follow from that voltage, and the applied voltage
# adds IB rb and (IC + IB)(RE + r). The internal B-C voltage stays at its
# bias value, which leaves out the Early effect of VEF.
proc ::pointbias::null::device {terms r} {
    dict with terms {}
    set v [::pointbias::taylor::variable_series $vbe]

    # currents and base resistance against the internal voltage
    set collector [::pointbias::taylor::collector $terms $v]
    set base [::pointbias::taylor::base $terms $v]
    lassign [::pointbias::taylor::transport $terms $v] -> qb
    set base_resistance [::pointbias::taylor::offset $rbx \
        [::pointbias::taylor::scale $rbi [::pointbias::taylor::divide \
            [::pointbias::taylor::constant 1.0] $qb]]]

    # applied voltage against the internal voltage
    set emitter [::pointbias::taylor::add $collector $base]
    set applied [::pointbias::taylor::add $v [::pointbias::taylor::add \
        [::pointbias::taylor::multiply $base $base_resistance] \
        [::pointbias::taylor::scale [expr {$re + $r}] $emitter]]]

    # applied voltage against the collector current
    set internal [::pointbias::taylor::revert $collector $vbe]
    return [::pointbias::taylor::compose $applied $internal]
}

# d3I/dV3 from a series V(I) about a current
proc ::pointbias::null::third {voltage current} {
    set inverse [::pointbias::taylor::revert $voltage $current]
    return [expr {6.0 * [lindex $inverse 3]}]
}

# dVBE/dT of the device at a collector current, in V/K
#
# The applied B-E voltage at the device's terminals, at a fixed collector
# current, from the card mapped one step above and one step below its
# temperature.
proc ::pointbias::null::temperature_slope {card current vce} {
    variable temperature_step
    set temp [dict get $card temp]
    set voltages {}
    foreach sign {1 -1} {
        set moved $card
        dict set moved temp [expr {$temp + $sign * $temperature_step}]
        lappend voltages [dict get [::pointbias::gp::map $moved $current $vce] bias vbe_external]
    }
    lassign $voltages above below
    return [expr {($above - $below) / (2.0 * $temperature_step)}]
}

# the largest emitter resistance the search takes, in ohm
proc ::pointbias::null::largest_resistance {card} {
    variable start_fraction
    variable floor_per_emitter
    set terms [::pointbias::gp::temperature $card]
    dict with terms {}
    set floor [expr {$floor_per_emitter * [dict get $card nx]}]
    return [expr {$start_fraction * $nf * $vt / (2.0 * $floor) - $re}]
}

# the current where the scan starts
#
# The closed form's series resistance is at least r + RE, so the start lies
# at or below start_fraction of its null.
proc ::pointbias::null::scan_start {card r} {
    variable lowest_per_emitter
    variable start_fraction
    set terms [::pointbias::gp::temperature $card]
    dict with terms {}
    set lowest [expr {$lowest_per_emitter * [dict get $card nx]}]
    if {$r + $re > 0} {
        set lowest [expr {min($lowest, $start_fraction * $nf * $vt / (2.0 * ($r + $re)))}]
    }
    return $lowest
}

proc ::pointbias::null::no_sign_change {lowest highest} {
    error [format "d3I/dV3 does not change sign between %.4g A and %.4g A" $lowest $highest] \
        {} {POINTBIAS NULL}
}

# d3I/dV3 of the device at a collector current
#
# With thermal set, self-heating enters as the series resistance
# (dVBE/dT) rth VCE, which is negative. The device's power is taken as
# IC VCE, so its temperature rise is rth VCE IC.
proc ::pointbias::null::device_third {card current vce r thermal} {
    set terms [dict get [::pointbias::gp::map $card $current $vce] terms]
    set voltage [device $terms $r]
    if {$thermal} {
        set resistance [expr {[temperature_slope $card $current $vce] * [dict get $card rth] * $vce}]
        set voltage [::pointbias::taylor::add $voltage \
            [::pointbias::taylor::scale $resistance [::pointbias::taylor::variable_series $current]]]
    }
    return [third $voltage $current]
}

# the null current of the device
#
# Scans up in current for the first sign change of d3I/dV3 and bisects it
# in ln(I). Below the series null the exponential makes d3I/dV3 positive,
# so the scan must start there. High injection turns d3I/dV3 again at a few
# mA, and a scan that starts above the series null finds that change
# instead, so a start that is not positive is an error.
proc ::pointbias::null::search {card vce r thermal} {
    variable scan_per_decade
    variable bisections
    set highest [expr {4.0 * [dict get $card ikf]}]

    # start below the series null
    set lowest [scan_start $card $r]
    set low $lowest
    set low_value [device_third $card $low $vce $r $thermal]
    if {$low_value <= 0} {
        error [format "d3I/dV3 is not positive at %.4g A, the start of the scan" $lowest] \
            {} {POINTBIAS NULL}
    }

    # scan for a sign change
    set ratio [expr {pow(10.0, 1.0 / $scan_per_decade)}]
    set high {}
    for {set current [expr {$low * $ratio}]} {$current <= $highest} {set current [expr {$current * $ratio}]} {
        set value [device_third $card $current $vce $r $thermal]
        if {($value < 0) != ($low_value < 0)} {
            set high $current
            break
        }
        set low $current
        set low_value $value
    }
    if {$high eq {}} {
        no_sign_change $lowest $highest
    }

    # bisect in ln(I)
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set value [device_third $card $middle $vce $r $thermal]
        if {($value < 0) == ($low_value < 0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# the tool's null and the terms it used
#
# The card is an npn13G2 card from pointbias::card::hbt, r the external
# emitter resistance and vce the device's collector-emitter voltage.
# i0_diode_a is NF VT / (2 R) of the closed form, with R the model's series
# resistances referred to the collector current and no high injection.
# i0_electrothermal_a adds self-heating as a series resistance.
proc ::pointbias::null::estimate {card r vce} {
    if {![string is double -strict $r] || $r < 0} {
        error "emitter resistance must be zero or positive, got '$r'" {} {POINTBIAS NULL}
    }
    set largest [largest_resistance $card]
    if {$r > $largest} {
        error [format "emitter resistance must be at most %.4g ohm at Nx = %d, got '%s'" \
            $largest [dict get $card nx] $r] {} {POINTBIAS NULL}
    }

    # isothermal null
    set i0 [search $card $vce $r 0]
    set mapped [::pointbias::gp::map $card $i0 $vce]
    set gp [dict get $mapped gp]
    set bias [dict get $mapped bias]
    dict with gp {}
    set vt [dict get $bias vt]
    set series [expr {($re + $r) * (1.0 + 1.0 / $bf) + $rb_bias / $bf}]

    # null with self-heating
    set i0_thermal [search $card $vce $r 1]
    set slope [temperature_slope $card $i0_thermal $vce]
    set rth [dict get $card rth]

    return [dict create \
        nx [dict get $card nx] corner [dict get $card corner] temp_c [dict get $card temp] \
        vce_v $vce r_ohm $r \
        is_a $is nf $nf vt_v $vt ikf_a $ikf bf $bf re_model_ohm $re rb_bias_ohm $rb_bias \
        r_series_ohm $series \
        i0_diode_a [expr {$nf * $vt / (2.0 * $series)}] \
        i0_a $i0 \
        dvbe_dt_v_per_k $slope rth_k_per_w $rth \
        r_thermal_ohm [expr {$slope * $rth * $vce}] \
        i0_electrothermal_a $i0_thermal]
}

# the null of a list of currents and third derivatives
#
# The pairs are {current value} in sweep order. The null is the one place
# where the value changes sign, interpolated linearly in current between
# the two samples around it, so it lies nearer the one of least magnitude.
# A sample of exactly zero is a null by itself. No sign change, or more
# than one, is an error, since a noisy third difference changes sign many
# times.
proc ::pointbias::null::crossing {pairs} {
    if {[llength $pairs] < 2} {
        error "need at least two points to find a sign change, got [llength $pairs]" \
            {} {POINTBIAS NULL}
    }
    set nulls {}
    for {set k 0} {$k < [llength $pairs]} {incr k} {
        lassign [lindex $pairs $k] current value

        # take a zero sample as it is
        if {$value == 0.0} {
            lappend nulls $current
            continue
        }
        if {$k + 1 >= [llength $pairs]} {
            break
        }

        # interpolate across a sign change
        lassign [lindex $pairs [expr {$k + 1}]] next_current next_value
        if {$next_value != 0.0 && ($value < 0) != ($next_value < 0)} {
            set fraction [expr {$value / ($value - $next_value)}]
            lappend nulls [expr {$current + $fraction * ($next_current - $current)}]
        }
    }
    if {[llength $nulls] == 0} {
        no_sign_change [lindex $pairs 0 0] [lindex $pairs end 0]
    }
    if {[llength $nulls] > 1} {
        error "d3I/dV3 changes sign [llength $nulls] times, at [join [lmap current $nulls {
            format %.4g $current}] {, }] A, so the sweep is too coarse or too noisy" \
            {} {POINTBIAS NULL}
    }
    return [lindex $nulls 0]
}

# the null of a bias sweep written by wrdata
#
# The file holds the applied voltage and the collector current on a uniform
# voltage grid. Third differences I[k+2] - 3 I[k+1] + 3 I[k] - I[k-1] over
# h^3 give d3I/dV3 at the middle of each group of four, where the current is
# taken as the mean of the two middle samples.
proc ::pointbias::null::sweep {path} {
    set samples [::pointbias::spice::wrdata $path "a voltage and a current"]
    set count [llength $samples]
    if {$count < 5} {
        error "$path: need at least 5 points for a third difference, got $count" {} {POINTBIAS NULL}
    }

    # check the grid
    set first [lindex $samples 0 0]
    set step [expr {([lindex $samples end 0] - $first) / ($count - 1)}]
    if {$step <= 0} {
        error "$path: the voltage does not rise through the sweep" {} {POINTBIAS NULL}
    }
    for {set k 0} {$k < $count} {incr k} {
        set voltage [lindex $samples $k 0]
        if {abs($voltage - $first - $k * $step) > 1e-6 * $step} {
            error [format "%s: point %d at %.9g V is off the uniform %.6g V grid" \
                $path [expr {$k + 1}] $voltage $step] {} {POINTBIAS NULL}
        }
    }

    # third differences
    set pairs {}
    for {set k 1} {$k + 2 < $count} {incr k} {
        lassign [lmap index [list [expr {$k - 1}] $k [expr {$k + 1}] [expr {$k + 2}]] {
            lindex $samples $index 1}] before here after last
        set value [expr {($last - 3.0 * $after + 3.0 * $here - $before) / pow($step, 3)}]
        lappend pairs [list [expr {0.5 * ($here + $after)}] $value]
    }
    if {[catch {crossing $pairs} null]} {
        error "$path: $null" {} {POINTBIAS NULL}
    }
    return $null
}
