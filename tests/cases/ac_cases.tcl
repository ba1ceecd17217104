# Small-signal and noise test cases

package require Tcl 8.6

# The ac_*.txt and noise_*.txt files hold no comments, so this script is
# their record. Run it to write them into this folder, or into the folder it
# is given. The active two-port is that of stability_cases.tcl.
source [file join [file dirname [file normalize [info script]]] stability_cases.tcl]

# Each two-port is {s11 s12 s21 s22}, each s a {real imaginary} pair.
namespace eval ::ac_cases {
    # a buffer with every figure apart
    # S11 = 0.1, S12 = 0.05, S21 = 0.5 and S22 = 0.2 give -20, -26.0206,
    # -6.0206 and -13.9794 dB, so a swapped port shows.
    variable plain {{0.1 0} {0.05 0} {0.5 0} {0.2 0}}

    # sweep frequencies of the plain files, in Hz
    variable wide {1e8 1e9 1e10 2e10 2.09e10}
    variable band {1.5e9 2.4e9 3e9}

    # the vectors of the ac bench and the header of its files
    variable vectors {S_1_1 S_1_2 S_2_1 S_2_2}

    # the noise bench's columns
    variable noise_header [format " %-14s %-14s %s" frequency inoise_spectrum onoise_spectrum]

    # the source's own noise density, sqrt(4 k 290 K 100 ohm), in V/sqrt(Hz)
    variable source_density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 100.0)}]
}

# the plain two-port with one parameter's real part changed
proc ::ac_cases::plain_with {name value} {
    variable plain
    set index [lsearch -exact {s11 s12 s21 s22} $name]
    return [lreplace $plain $index $index [list $value 0]]
}

# the text of a two-port sweep as wrdata writes it
#
# Frequencies take the plain two-port unless changes, a dict of frequency
# and two-port, holds their own.
proc ::ac_cases::sweep {frequencies {changes {}}} {
    variable plain
    variable vectors
    set header [format "%-20s" frequency]
    foreach name $vectors {
        append header [format " %-20s %-20s" $name $name]
    }
    set lines [list " [string trimright $header]"]
    foreach frequency $frequencies {
        set parameters [expr {[dict exists $changes $frequency] ? [dict get $changes $frequency] : $plain}]
        set line [format " %.12e" $frequency]
        foreach value $parameters {
            append line [format " %.12e %.12e" {*}$value]
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# the text of a noise sweep, one {frequency inoise onoise} a row
proc ::ac_cases::noise {rows {header {}}} {
    variable noise_header
    if {$header eq {}} {
        set header $noise_header
    }
    set lines [list $header]
    foreach row $rows {
        lappend lines [format " %.12e %.12e %.12e" {*}$row]
    }
    return [join $lines \n]\n
}

# the text of each case, by file name
proc ::ac_cases::cases {} {
    variable wide
    variable band
    variable vectors
    variable source_density
    set cases [dict create]

    # the plain sweeps
    dict set cases ac_wide.txt [sweep $wide]
    dict set cases ac_band.txt [sweep $band]

    # worst S11 first, last and tied, and worst outside the band
    dict set cases ac_s11_first.txt [sweep $band [dict create \
        1.5e9 [plain_with s11 0.3] 3e9 [plain_with s11 0.2]]]
    dict set cases ac_s11_last.txt [sweep $band [dict create \
        1.5e9 [plain_with s11 0.2] 3e9 [plain_with s11 0.3]]]
    dict set cases ac_s11_tie.txt [sweep $band [dict create \
        1.5e9 [plain_with s11 0.2] 2.4e9 [plain_with s11 0.3] 3e9 [plain_with s11 0.3]]]
    dict set cases ac_s11_outside.txt [sweep {1.499e9 1.5e9 2.4e9 3e9 3.001e9} [dict create \
        1.499e9 [plain_with s11 0.5] 2.4e9 [plain_with s11 0.2] 3.001e9 [plain_with s11 0.5]]]

    # least mu first, last and outside the range
    # S21 of 2, 4 and 8 puts mu at 3.21429, 2.36842 and 1.55172.
    dict set cases ac_mu_first.txt [sweep $wide [dict create \
        1e8 [plain_with s21 4.0] 2e10 [plain_with s21 2.0]]]
    dict set cases ac_mu_last.txt [sweep $wide [dict create \
        1e8 [plain_with s21 2.0] 2e10 [plain_with s21 4.0]]]
    dict set cases ac_mu_outside.txt [sweep {9.99e7 1e8 1e9 1e10 2e10 2.001e10 2.09e10} [dict create \
        9.99e7 [plain_with s21 8.0] 1e10 [plain_with s21 4.0] 2.001e10 [plain_with s21 8.0] \
        2.09e10 [plain_with s21 8.0]]]

    # the active two-port at the centre of the band
    dict set cases ac_active.txt [sweep $band [dict create 2.4e9 $::stability_cases::active]]

    # S21 just above and just below 10 dB at the centre
    dict set cases ac_gain_above.txt [sweep $band [dict create 2.4e9 [plain_with s21 3.1623]]]
    dict set cases ac_gain_below.txt [sweep $band [dict create 2.4e9 [plain_with s21 3.1622]]]

    # sweeps short of their spans or without the centre
    # A decade sweep to 20g stops at 19.95 GHz.
    dict set cases ac_wide_short.txt [sweep {1e8 1e9 1e10 1.995262314969e10}]
    dict set cases ac_wide_late.txt [sweep {1.001e8 1e9 1e10 2e10 2.09e10}]
    dict set cases ac_band_late.txt [sweep {1.501e9 2.4e9 3e9}]
    dict set cases ac_band_short.txt [sweep {1.5e9 2.4e9 2.999e9}]
    dict set cases ac_no_centre.txt [sweep {1.5e9 2.39e9 2.41e9 3e9}]
    dict set cases ac_zero_gain.txt [sweep $band [dict create 2.4e9 [plain_with s21 0.0]]]

    # garbled files
    set lines [split [string trimright [sweep $band] \n] \n]
    set header [lindex $lines 0]
    set row [lindex $lines 2]
    dict set cases ac_empty.txt ""
    dict set cases ac_garbled.txt [join [lreplace $lines 2 2 [string map {5.000000000000e-01 5.0000000O0000e-01} $row]] \n]\n
    dict set cases ac_short_row.txt [join [lreplace $lines 2 2 [join [lrange [split $row] 0 end-1]]] \n]\n
    set names {}
    set row " 2.400000000000e+09"
    foreach {name value} [::stability_cases::general] {
        append names " $name $name"
        append row [format " %.12e %.12e" {*}$value]
    }
    dict set cases ac_four_ports.txt " frequency$names\n$row\n"

    # noise at the centre, of the source's own density and of none
    set centre 2.4e9
    dict set cases noise_source.txt [noise [list [list $centre $source_density [expr {$source_density / 4.0}]]]]
    dict set cases noise_zero.txt [noise [list [list $centre 0.0 0.0]]]

    # Twice the source's density gives F = 5, and the columns around the
    # centre and the output noise differ from it.
    dict set cases noise_sweep.txt [noise [list [list 2.3e9 0.0 1e-9] \
        [list $centre [expr {2.0 * $source_density}] [expr {$source_density / 2.0}]] \
        [list 2.5e9 1e-8 1e-9]]]
    dict set cases noise_columns.txt [noise [list [list $centre 1e-8 $source_density]] \
        [format " %-14s %-14s %s" frequency onoise_spectrum inoise_spectrum]]

    # the centre just inside and just past its tolerance of 1e-6
    dict set cases noise_near_centre.txt [noise [list [list 2.4000012e9 $source_density 0.0]]]
    dict set cases noise_off_centre.txt [noise [list [list 2.4000048e9 $source_density 0.0]]]

    # garbled noise files
    dict set cases noise_empty.txt ""
    dict set cases noise_no_inoise.txt [format " %-14s %s\n %.12e %.12e\n" frequency onoise_spectrum \
        $centre $source_density]
    dict set cases noise_garbled.txt [string map {e-09 e-O9} [noise [list [list $centre $source_density 0.0]]]]
    dict set cases noise_negative.txt [noise [list [list $centre [expr {-$source_density}] 0.0]]]
    dict set cases noise_falling.txt [noise [list [list 2.5e9 0.0 0.0] [list $centre $source_density 0.0]]]
    return $cases
}

# write every case into a folder
proc ::ac_cases::write {folder} {
    dict for {name text} [cases] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# write the committed cases
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    }
    ::ac_cases::write $folder
}
