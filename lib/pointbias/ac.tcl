# Small-signal figures of a two-port

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::stability 0.1
package provide pointbias::ac 0.1

# The ac bench writes two sweeps of the same two-port: a wide one from 0.1
# to 20 GHz for the stability factor, and a band one in even steps for the
# match and the gain. Both hold S-parameters against the ports' own 100 ohm,
# so |S21| in dB is the transducer gain between those terminations.
namespace eval ::pointbias::ac {
    namespace export read_two_port decibels covers measure report main

    # frequencies of the figures, in Hz
    variable centre 2.4e9
    variable edges {1.5e9 3.0e9}
    variable range {1.0e8 2.0e10}

    # A sweep point within this fraction of a frequency stands for it, since
    # ngspice adds its steps in floating point.
    variable tolerance 1e-6
}

# raise one line of error
proc ::pointbias::ac::Fail {message} {
    error $message {} {POINTBIAS AC}
}

# a frequency in GHz for messages, with the digits that tell it apart
proc ::pointbias::ac::Ghz {frequency} {
    return [format %.9g [expr {$frequency / 1e9}]]
}

# the magnitude of one S-parameter in dB
proc ::pointbias::ac::decibels {value label frequency} {
    set magnitude [expr {hypot([lindex $value 0], [lindex $value 1])}]
    if {$magnitude == 0.0} {
        Fail "$label is zero at [Ghz $frequency] GHz, so it has no value in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# check that a sweep reaches both ends of a span
# Label names the sweep in the message, such as 'wide sweep'.
proc ::pointbias::ac::covers {parameters low high label} {
    variable tolerance
    set first [lindex $parameters 0 0]
    set last [lindex $parameters end 0]
    if {$first > $low * (1.0 + $tolerance) || $last < $high * (1.0 - $tolerance)} {
        Fail "the $label runs from [Ghz $first] to [Ghz $last] GHz and does not cover [Ghz $low] to [Ghz $high] GHz"
    }
}

# the row of a sweep at one frequency
proc ::pointbias::ac::At {parameters frequency label} {
    variable tolerance
    foreach row $parameters {
        if {abs([lindex $row 0] - $frequency) <= $tolerance * $frequency} {
            return $row
        }
    }
    Fail "the $label sweep has no point at [Ghz $frequency] GHz"
}

# the figures of the wide and band sweeps
#
# Wide and band are rows of pointbias::stability::two_port, one {frequency
# s11 s12 s21 s22} a frequency. Returns a dict with gain_db and s22_db at
# the centre, s11_db, the worst over the band, with its frequency s11_hz,
# and mu_min, the least over both sweeps within the range, with its
# frequency mu_min_hz. On a tie the lower frequency wins. A sweep may run
# past its span, and the points outside are left out.
proc ::pointbias::ac::measure {wide band} {
    variable centre
    variable edges
    variable range
    variable tolerance
    if {[llength $wide] == 0 || [llength $band] == 0} {
        Fail "a sweep has no frequencies"
    }

    # check the spans
    covers $wide {*}$range "wide sweep"
    covers $band {*}$edges "band sweep"

    # read gain and output match at the centre
    lassign [At $band $centre band] frequency -> -> s21 s22
    set result [dict create \
        gain_db [decibels $s21 S21 $frequency] \
        s22_db [decibels $s22 S22 $frequency]]

    # find the worst input match over the band
    lassign $edges low high
    set worst {}
    foreach row $band {
        set frequency [lindex $row 0]
        if {$frequency < $low * (1.0 - $tolerance) || $frequency > $high * (1.0 + $tolerance)} {
            continue
        }
        set value [decibels [lindex $row 1] S11 $frequency]
        if {$worst eq {} || $value > [lindex $worst 0]} {
            set worst [list $value $frequency]
        }
    }
    dict set result s11_db [lindex $worst 0]
    dict set result s11_hz [lindex $worst 1]

    # find the least mu over both sweeps within the range, merged in frequency
    lassign $range low high
    set inside {}
    foreach row [concat $wide $band] {
        set frequency [lindex $row 0]
        if {$frequency >= $low * (1.0 - $tolerance) && $frequency <= $high * (1.0 + $tolerance)} {
            lappend inside $row
        }
    }
    set merged [lsort -real -index 0 $inside]
    set stability [::pointbias::stability::measure $merged]
    dict set result mu_min [dict get $stability mu_min]
    dict set result mu_min_hz [dict get $stability mu_min_hz]
    return $result
}

# print the figures
#
# The sign-off tool judges every 'name = number' line of the log, so only
# the figure lines take that form.
proc ::pointbias::ac::report {result} {
    variable centre
    dict with result {}
    puts [format "S21 %.3f dB and S22 %.3f dB at %.4f GHz" $gain_db $s22_db [expr {$centre / 1e9}]]
    puts [format "worst S11 %.3f dB at %.4f GHz" $s11_db [expr {$s11_hz / 1e9}]]
    puts [format "least mu %.5f at %.4f GHz" $mu_min [expr {$mu_min_hz / 1e9}]]
    puts [format "gain_db = %.4f" $gain_db]
    puts [format "s11_db = %.4f" $s11_db]
    puts [format "s11_ghz = %.4f" [expr {$s11_hz / 1e9}]]
    puts [format "s22_db = %.4f" $s22_db]
    puts [format "mu_min = %.5f" $mu_min]
    puts [format "mu_min_ghz = %.4f" [expr {$mu_min_hz / 1e9}]]
}

# read one two-port file into the rows of pointbias::stability::two_port
proc ::pointbias::ac::read_two_port {path} {
    set data [::pointbias::stability::read_sparameters $path]
    if {[dict get $data ports] != 2} {
        Fail "$path: expected a two-port file, got [dict get $data ports] ports"
    }
    return [::pointbias::stability::two_port $data two-port]
}

proc ::pointbias::ac::main {arguments} {
    if {[llength $arguments] != 2 || [lsearch -glob $arguments -*] >= 0} {
        puts stderr "usage: tclsh ac.tcl WIDE_SWEEP_FILE BAND_SWEEP_FILE"
        return 1
    }
    lassign $arguments wide_path band_path

    # read both sweeps and measure
    if {[catch {
        set wide [read_two_port $wide_path]
        set band [read_two_port $band_path]
    } message]} {
        puts stderr "error: [string map {\n { }} $message]"
        return 1
    }
    if {[catch {measure $wide $band} result]} {
        puts stderr "error: $wide_path and $band_path: [string map {\n { }} $result]"
        return 1
    }
    report $result
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::ac::main $::argv]
}
