# Two-tone spectrum test cases

package require Tcl 8.6

# tests/spectrum.test writes the spectrum_*.txt files with this script into
# build/test/spectrum/cases on each run, since a full spectrum is 4097 rows.
# Run it with a folder to write them there. spectrum_driver_*.txt are not
# written here. They are the files of one twotone bench run of the driver
# at typical, committed in tests/cases as they were.
namespace eval ::spectrum_cases {
    # ngspice labels the bins of 8192 points in 25 ns from 8191 steps
    variable step [expr {8192.0 / (8191 * 25e-9)}]

    # the plain beat
    # Tones of -5.19 and -5.21 dBm average -5.2 dBm, and products of -42
    # and -43 dBc refer to -41.6 and -42.6 dBc at a target of -5 dBm.
    variable tones {-5.19 -5.21}
    variable products {-42.0 -43.0}

    # the header of the bench's spectra
    variable header [format " %-14s %-14s" frequency magnitude]
}

# peak volts of a tone in dBm into 100 ohm
proc ::spectrum_cases::amplitude {dbm} {
    return [expr {sqrt(0.2 * 10.0 ** ($dbm / 10.0))}]
}

# the text of one spectrum as wrdata writes it
#
# Options are tones in dBm and products in dBc, each {lower upper}, rows,
# the step between bins in Hz, and override, a dict of bin and magnitude
# that replaces the rest.
proc ::spectrum_cases::spectrum {args} {
    variable header
    set options [dict merge [dict create tones $::spectrum_cases::tones \
        products $::spectrum_cases::products rows 4097 step $::spectrum_cases::step override {}] $args]
    dict with options {}

    # a floor with a DC offset and fifth-order products
    set magnitudes {}
    for {set index 0} {$index < $rows} {incr index} {
        lappend magnitudes [expr {1e-7 * (1.0 + (($index * 37) % 11) / 10.0)}]
    }
    lset magnitudes 0 3e-7
    lset magnitudes 58 5e-5
    lset magnitudes 63 5e-5

    # the tones and the products against them
    lassign $tones lower upper
    lassign $products lower_product upper_product
    set lower [amplitude $lower]
    set upper [amplitude $upper]
    lset magnitudes 60 $lower
    lset magnitudes 61 $upper
    lset magnitudes 59 [expr {$lower * 10.0 ** ($lower_product / 20.0)}]
    lset magnitudes 62 [expr {$upper * 10.0 ** ($upper_product / 20.0)}]
    dict for {index value} $override {
        lset magnitudes $index $value
    }

    # write one row a bin
    set lines [list $header]
    set index 0
    foreach magnitude $magnitudes {
        lappend lines [format " %.7e  %.7e " [expr {$index * $step}] $magnitude]
        incr index
    }
    return [join $lines \n]\n
}

# the header and the first rows of a plain spectrum, with changes
#
# Changes is a dict of row and text that replaces it, row 1 being the
# first below the header.
proc ::spectrum_cases::head {changes {header {}}} {
    set lines [lrange [split [spectrum] \n] 0 4]
    if {$header ne {}} {
        lset lines 0 $header
    }
    dict for {row text} $changes {
        lset lines $row $text
    }
    return [join $lines \n]\n
}

# the text of each case, by file name
proc ::spectrum_cases::cases {} {
    set cases [dict create]

    # the plain beat, lower product worse, and the products swapped
    dict set cases spectrum_lower_worse.txt [spectrum]
    dict set cases spectrum_upper_worse.txt [spectrum products {-43.0 -42.0}]

    # the bench's target, and targets 0.24 and 0.26 dB either side of -5.2 dBm
    dict set cases spectrum_target.txt "target_dbm -5\n"
    dict set cases spectrum_target_below_inside.txt "target_dbm -4.96\n"
    dict set cases spectrum_target_below_past.txt "target_dbm -4.94\n"
    dict set cases spectrum_target_above_inside.txt "target_dbm -5.44\n"
    dict set cases spectrum_target_above_past.txt "target_dbm -5.46\n"

    # garbled targets
    dict set cases spectrum_target_garbled.txt "target_dbm -5.O\n"
    dict set cases spectrum_target_wrong_name.txt "tone_dbm -5\n"
    dict set cases spectrum_target_two_lines.txt "target_dbm -5\ntarget_dbm -4\n"

    # settling beats against the plain beat
    # Every figure just inside its limit of 0.01 dB for a tone and 0.1 dB
    # for a product, and each figure alone just past it.
    dict set cases spectrum_settling_inside.txt [spectrum tones {-5.181 -5.219} products {-42.09 -42.91}]
    dict set cases spectrum_settling_lower_tone.txt [spectrum tones {-5.201 -5.21}]
    dict set cases spectrum_settling_upper_tone.txt [spectrum tones {-5.19 -5.199}]
    dict set cases spectrum_settling_lower_product.txt [spectrum products {-41.89 -43.0}]
    dict set cases spectrum_settling_upper_product.txt [spectrum products {-42.0 -43.11}]

    # one row short and one row over
    dict set cases spectrum_rows_short.txt [spectrum rows 4096]
    dict set cases spectrum_rows_long.txt [spectrum rows 4098]

    # a 50 ns span, and bin 1 0.09 % above and 0.11 % either side of 40 MHz
    dict set cases spectrum_span_50ns.txt [spectrum step [expr {8192.0 / (8191 * 50e-9)}]]
    dict set cases spectrum_bin_inside.txt [spectrum step 40.036e6]
    dict set cases spectrum_bin_above.txt [spectrum step 40.044e6]
    dict set cases spectrum_bin_below.txt [spectrum step 39.956e6]

    # a product or a spur above the tones or between them, and a large DC offset
    dict set cases spectrum_upper_product_large.txt [spectrum override {62 0.3}]
    dict set cases spectrum_lower_product_large.txt [spectrum override {59 0.3}]
    dict set cases spectrum_nyquist_large.txt [spectrum override {4096 0.3}]
    dict set cases spectrum_between_tones.txt [spectrum override {62 0.2457}]
    dict set cases spectrum_dc_large.txt [spectrum override {0 1.0}]

    # garbled spectra, cut short after four rows
    set time [format " %-14s %-14s" time vout]
    dict set cases spectrum_empty.txt ""
    dict set cases spectrum_wrong_header.txt [head {} $time]
    dict set cases spectrum_garbled.txt [head {3 " 8.0009767e+07  1.4O00000e-07 "}]
    dict set cases spectrum_short_row.txt [head {3 " 8.0009767e+07 "}]
    dict set cases spectrum_negative.txt [head {3 " 8.0009767e+07  -1.4000000e-07 "}]
    dict set cases spectrum_not_from_zero.txt [head {1 " 1.0000000e+00  3.0000000e-07 "}]
    dict set cases spectrum_falling.txt [head {3 " 4.0000000e+07  1.4000000e-07 "}]
    return $cases
}

# write every case into a folder
proc ::spectrum_cases::write {folder} {
    dict for {name text} [cases] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# write the cases into a folder
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh spectrum_cases.tcl FOLDER"
        exit 1
    }
    ::spectrum_cases::write [lindex $::argv 0]
}
