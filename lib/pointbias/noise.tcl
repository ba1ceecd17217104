# Noise figure of a two-port

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::noise 0.1

# The noise bench makes its source and load resistors noiseless, so the
# input-referred noise that ngspice writes is the block's alone. The noise
# figure then adds the source's own noise at the standard temperature:
# F = 1 + vn^2 / (4 k T0 Rs), whatever the temperature of the corner.
namespace eval ::pointbias::noise {
    namespace export read_noise measure report main

    # source resistance of the bench, in ohm
    variable source 100.0

    # standard temperature in K and Boltzmann's constant in J/K
    variable standard 290.0
    variable boltzmann 1.380649e-23

    # frequency of the figure, in Hz
    variable centre 2.4e9

    # A sweep point within this fraction of the centre stands for it.
    variable tolerance 1e-6
}

# raise one line of error
proc ::pointbias::noise::Fail {message} {
    error $message {} {POINTBIAS NOISE}
}

# read the input-referred noise that wrdata wrote
#
# Returns a list of {frequency density}, one a row, with the density in
# V/sqrt(Hz). The columns are found by name, so the output noise may stand
# beside the input noise.
proc ::pointbias::noise::read_noise {path} {
    # read the file and its header
    set code {POINTBIAS NOISE}
    set lines [::pointbias::spice::lines $path noise $code]
    lassign [::pointbias::spice::header $path $lines $code] number header
    set header [string tolower $header]
    set column [lsearch -exact $header inoise_spectrum]
    if {[lindex $header 0] ne "frequency" || $column < 1
            || [llength [lsearch -all -exact $header inoise_spectrum]] != 1} {
        Fail "$path line $number: expected the header 'frequency inoise_spectrum ...', got '[join $header]'"
    }

    # read one row a frequency
    set points {}
    set previous {}
    foreach row [::pointbias::spice::rows $path $lines $number [llength $header] $code] {
        lassign $row number fields
        set where "$path line $number"
        set frequency [::pointbias::spice::finite $where frequency [lindex $fields 0] $code]
        set density [::pointbias::spice::finite $where inoise_spectrum [lindex $fields $column] $code]
        if {$frequency <= 0.0} {
            Fail "$where: frequency [lindex $fields 0] Hz is not positive"
        }
        if {$previous ne {} && $frequency <= $previous} {
            Fail "$where: frequency [lindex $fields 0] Hz does not rise"
        }
        if {$density < 0.0} {
            Fail "$where: inoise_spectrum [lindex $fields $column] is negative"
        }
        set previous $frequency
        lappend points [list $frequency $density]
    }
    if {$points eq {}} {
        Fail "$path: the header has no rows of numbers below it"
    }
    return $points
}

# the noise figure at the centre
#
# Returns a dict with nf_db, the input noise density vn at the centre and
# the source's own density source_vn, both in V/sqrt(Hz).
proc ::pointbias::noise::measure {points} {
    variable source
    variable standard
    variable boltzmann
    variable centre
    variable tolerance

    # find the centre
    set found {}
    foreach point $points {
        if {abs([lindex $point 0] - $centre) <= $tolerance * $centre} {
            set found $point
            break
        }
    }
    if {$found eq {}} {
        Fail "no point at [format %.4f [expr {$centre / 1e9}]] GHz"
    }

    # add the source's noise
    set density [lindex $found 1]
    set source_power [expr {4.0 * $boltzmann * $standard * $source}]
    set factor [expr {1.0 + $density ** 2 / $source_power}]
    return [dict create nf_db [expr {10.0 * log10($factor)}] vn $density \
        source_vn [expr {sqrt($source_power)}]]
}

# print the figure
proc ::pointbias::noise::report {result} {
    variable centre
    dict with result {}
    puts [format "input noise %.4f nV/sqrt(Hz) against the source's %.4f nV/sqrt(Hz) at %.4f GHz" \
        [expr {$vn * 1e9}] [expr {$source_vn * 1e9}] [expr {$centre / 1e9}]]
    puts [format "nf_db = %.4f" $nf_db]
}

proc ::pointbias::noise::main {arguments} {
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh noise.tcl NOISE_FILE"
        return 1
    }
    set path [lindex $arguments 0]

    # read and measure
    if {[catch {read_noise $path} points]} {
        puts stderr "error: [string map {\n { }} $points]"
        return 1
    }
    if {[catch {measure $points} result]} {
        puts stderr "error: $path: [string map {\n { }} $result]"
        return 1
    }
    report $result
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::noise::main $::argv]
}
