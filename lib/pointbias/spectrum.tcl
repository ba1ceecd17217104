# Two-tone spectrum of the twotone bench

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::spectrum 0.1

# The twotone bench writes two spectra of 8192 points, each one 25 ns beat,
# so bin k lies at k times 40 MHz. ngspice labels the bins from 8191 steps,
# 40.0049 MHz apart, so a lookup by frequency misses and the bins are read
# by index.
namespace eval ::pointbias::spectrum {
    namespace export read_spectrum read_target check measure report main

    # files of the run folder
    variable final_file twotone_spectrum.txt
    variable settling_file twotone_settling.txt
    variable target_file twotone_target.txt

    # points of one beat and the rows of its spectrum
    variable points 8192
    variable rows 4097

    # bin width in Hz and its tolerance as a fraction
    variable bin_width 40e6
    variable bin_tolerance 1e-3

    # bins of the products and tones
    variable lower_product 59
    variable lower_tone 60
    variable upper_tone 61
    variable upper_product 62

    # A peak of A volts in the 100 ohm load is A^2 / 0.2 mW.
    variable milliwatt_square 0.2

    # limits in dB
    variable target_tolerance 0.25
    variable tone_settling 0.01
    variable product_settling 0.1

    # IMD3 rises 2 dB in dBc for each dB of tone power.
    variable slope 2.0
}

# raise one line of error
proc ::pointbias::spectrum::Fail {message} {
    error $message {} {POINTBIAS SPECTRUM}
}

# read one spectrum that wrdata wrote
#
# Returns the peak magnitude in volts of each bin, bin 0 first.
proc ::pointbias::spectrum::read_spectrum {path} {
    variable points
    variable rows
    variable bin_width
    variable bin_tolerance

    # read the file and its header
    set code {POINTBIAS SPECTRUM}
    set lines [::pointbias::spice::lines $path spectrum $code]
    lassign [::pointbias::spice::header $path $lines $code] number header
    if {[string tolower $header] ne {frequency magnitude}} {
        Fail "$path line $number: expected the header 'frequency magnitude', got '[join $header]'"
    }

    # read one row a bin
    set magnitudes {}
    set previous {}
    set first {}
    foreach row [::pointbias::spice::rows $path $lines $number 2 $code] {
        lassign $row number fields
        set where "$path line $number"
        set frequency [::pointbias::spice::finite $where frequency [lindex $fields 0] $code]
        set magnitude [::pointbias::spice::finite $where magnitude [lindex $fields 1] $code]
        if {$previous eq {} && $frequency != 0.0} {
            Fail "$where: the first frequency is [lindex $fields 0] Hz, expected 0"
        }
        if {$previous ne {} && $frequency <= $previous} {
            Fail "$where: frequency [lindex $fields 0] Hz does not rise"
        }
        if {$magnitude < 0.0} {
            Fail "$where: magnitude [lindex $fields 1] is negative"
        }
        if {[llength $magnitudes] == 1} {
            set first [list $number $frequency]
        }
        set previous $frequency
        lappend magnitudes $magnitude
    }

    # require one beat with nothing padded
    set count [llength $magnitudes]
    if {$count != $rows} {
        Fail "$path: $count rows, expected $rows from a 25 ns beat of $points points with no padding"
    }

    # check the bin width
    lassign $first number frequency
    if {abs($frequency - $bin_width) > $bin_tolerance * $bin_width} {
        Fail [format "%s line %d: bin 1 is at %.6g MHz, more than %g %% from the %g MHz of a 25 ns beat" \
            $path $number [expr {$frequency / 1e6}] [expr {100 * $bin_tolerance}] [expr {$bin_width / 1e6}]]
    }
    return $magnitudes
}

# read the output power per tone that IMD3 is referred to
proc ::pointbias::spectrum::read_target {path} {
    set code {POINTBIAS SPECTRUM}
    set lines [::pointbias::spice::lines $path target $code]
    lassign [::pointbias::spice::header $path $lines $code] number fields
    if {[llength $fields] != 2 || [lindex $fields 0] ne "target_dbm"} {
        Fail "$path line $number: expected 'target_dbm NUMBER', got '[join $fields]'"
    }
    set target [::pointbias::spice::finite "$path line $number" target_dbm [lindex $fields 1] $code]

    # refuse anything after the one line
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] ne ""} {
            Fail "$path line $number: expected only the line 'target_dbm NUMBER', got '[string trim $line]'"
        }
    }
    return $target
}

# check that the tones are the two largest bins
#
# Bin 0 is the differential output's DC offset, no tone, so it is left
# out. A large offset does not make a spectrum wrong.
proc ::pointbias::spectrum::check {path bins} {
    variable rows
    variable lower_tone
    variable upper_tone
    variable bin_width

    if {[llength $bins] != $rows} {
        Fail "$path: [llength $bins] bins, expected $rows"
    }

    # find the largest bin besides the tones
    set largest 0
    set value -1.0
    for {set index 1} {$index < $rows} {incr index} {
        if {$index == $lower_tone || $index == $upper_tone} {
            continue
        }
        if {[lindex $bins $index] > $value} {
            set largest $index
            set value [lindex $bins $index]
        }
    }

    # compare it with the smaller tone
    set lower [lindex $bins $lower_tone]
    set upper [lindex $bins $upper_tone]
    if {$value >= min($lower, $upper)} {
        Fail [format "%s: bin %d at %.2f GHz holds %.7g V, not below the tones of %.7g and %.7g V in bins %d and %d, which must be the two largest of bins 1 to %d" \
            $path $largest [expr {$largest * $bin_width / 1e9}] $value $lower $upper \
            $lower_tone $upper_tone [expr {$rows - 1}]]
    }
}

# tone power in dBm into the 100 ohm load
proc ::pointbias::spectrum::Dbm {magnitude} {
    variable milliwatt_square
    return [expr {10.0 * log10($magnitude ** 2 / $milliwatt_square)}]
}

# tones in dBm and products in dBc of one beat
proc ::pointbias::spectrum::Levels {bins file} {
    variable lower_product
    variable lower_tone
    variable upper_tone
    variable upper_product

    foreach {name index} [list "lower product" $lower_product "upper product" $upper_product] {
        if {[lindex $bins $index] <= 0.0} {
            Fail "$file: bin $index is 0 V, so the $name has no level in dBc"
        }
    }
    set result [dict create \
        lower_tone [Dbm [lindex $bins $lower_tone]] \
        upper_tone [Dbm [lindex $bins $upper_tone]]]
    dict set result lower_product [expr {20.0 * log10([lindex $bins $lower_product] / [lindex $bins $lower_tone])}]
    dict set result upper_product [expr {20.0 * log10([lindex $bins $upper_product] / [lindex $bins $upper_tone])}]
    return $result
}

# IMD3 of the final beat, referred to the target
#
# Final and settling are the bins of the two beats and target the output
# power per tone in dBm. Returns a dict of the figures.
proc ::pointbias::spectrum::measure {final settling target} {
    variable final_file
    variable settling_file
    variable target_file
    variable target_tolerance
    variable tone_settling
    variable product_settling
    variable slope

    # read the levels of both beats
    set now [Levels $final $final_file]
    set before [Levels $settling $settling_file]

    # require the tones at the target
    set pout [expr {([dict get $now lower_tone] + [dict get $now upper_tone]) / 2.0}]
    set missed [expr {$target - $pout}]
    if {abs($missed) > $target_tolerance} {
        Fail [format "%s: tones of %.4f dBm lie %.4f dB from the target of %g dBm in %s, more than %g dB" \
            $final_file $pout [expr {abs($missed)}] $target $target_file $target_tolerance]
    }

    # require the settling beat to match the final beat
    set moved [dict create]
    foreach {name label unit limit} [list \
            lower_tone "lower tone" dBm $tone_settling \
            upper_tone "upper tone" dBm $tone_settling \
            lower_product "lower product" dBc $product_settling \
            upper_product "upper product" dBc $product_settling] {
        set change [expr {abs([dict get $before $name] - [dict get $now $name])}]
        if {$change > $limit} {
            Fail [format "%s: %s of %.4f %s is %.4f dB from the %.4f %s of %s, more than %g dB" \
                $settling_file $label [dict get $before $name] $unit $change \
                [dict get $now $name] $unit $final_file $limit]
        }
        dict set moved $name $change
    }

    # refer each product to the target
    set lower [dict get $now lower_product]
    set upper [dict get $now upper_product]
    set lower_referred [expr {$lower + $slope * $missed}]
    set upper_referred [expr {$upper + $slope * $missed}]
    return [dict create \
        imd3_dbc [expr {max($lower_referred, $upper_referred)}] \
        imd3_lower_dbc $lower_referred \
        imd3_upper_dbc $upper_referred \
        imd3_measured_dbc [expr {max($lower, $upper)}] \
        pout_tone_dbm $pout \
        lower_measured_dbc $lower \
        upper_measured_dbc $upper \
        lower_tone_dbm [dict get $now lower_tone] \
        upper_tone_dbm [dict get $now upper_tone] \
        target_dbm $target \
        moved $moved]
}

# print the figures
proc ::pointbias::spectrum::report {result} {
    dict with result {}
    puts [format "tones %.4f and %.4f dBm, products %.4f and %.4f dBc, target %g dBm" \
        $lower_tone_dbm $upper_tone_dbm $lower_measured_dbc $upper_measured_dbc $target_dbm]
    puts [format "settled: tones moved %.4f and %.4f dB, products %.4f and %.4f dB" \
        [dict get $moved lower_tone] [dict get $moved upper_tone] \
        [dict get $moved lower_product] [dict get $moved upper_product]]
    foreach name {imd3_dbc imd3_lower_dbc imd3_upper_dbc imd3_measured_dbc pout_tone_dbm} {
        puts [format "%s = %.4f" $name [set $name]]
    }
}

proc ::pointbias::spectrum::main {arguments} {
    variable final_file
    variable settling_file
    variable target_file

    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh spectrum.tcl RUN_FOLDER"
        return 1
    }
    set folder [lindex $arguments 0]

    # read and check both beats and the target
    if {[catch {
        ::pointbias::spice::run_folder $folder {POINTBIAS SPECTRUM}
        set final [read_spectrum [file join $folder $final_file]]
        set settling [read_spectrum [file join $folder $settling_file]]
        set target [read_target [file join $folder $target_file]]
        check [file join $folder $final_file] $final
        check [file join $folder $settling_file] $settling
    } message]} {
        puts stderr "error: [string map {\n { }} $message]"
        return 1
    }

    # measure
    if {[catch {measure $final $settling $target} result]} {
        puts stderr "error: $folder: [string map {\n { }} $result]"
        return 1
    }
    report $result
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::spectrum::main $::argv]
}
