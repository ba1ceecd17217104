# pointbias command line

package require Tcl 8.6
package require pointbias::card 0.1
package require pointbias::gp 0.1
package require pointbias::spice 0.1
package require pointbias::twotone 0.1
package require pointbias::null 0.1
package require pointbias::bench 0.1
package require pointbias::sensitivity 0.1
package require pointbias::emit 0.1
package require pointbias::sizing 0.1
package provide pointbias::command 0.1

namespace eval ::pointbias::command {
    namespace export main

    variable usage {usage:
  pointbias card --nx N [--corner typ|bcs|wcs] [--temp C] [--selft 0|1]
  pointbias resistor --type rppd|rsil|rhigh --w W --l L [--corner typ|bcs|wcs] [--temp C]
  pointbias predict --nx N --ic I --re R --rs R --rl R --freq F (--pout DBM,... | --amp V,...)
                    [--corner typ|bcs|wcs] [--temp C] [--vce V] [--spacing F] [--table]
  pointbias null --nx N --re R [--vce V] [--corner typ|bcs|wcs] [--temp C]
                 [--sweep] [--folder DIR]
  pointbias sensitivity [--folder DIR] [--output FILE] [--jobs N]
  pointbias emit SIZING [--folder DIR]
  pointbias size TARGET [--output SIZING] [--report FILE] [--folder DIR] [--jobs N]
Values take SPICE notation (11m, 0.5u, 2.4g, 40meg). Lists are comma-separated.}

    # model files whose stated temperature range a command keeps to
    variable model_files {npn13G2 sg13g2_hbt_mod.lib resistor resistors_mod.lib}

    # The tone must be at least 1 MHz, so that 2.4M, which SPICE reads as
    # 2.4 mHz, is caught.
    variable least_tone 1e6
}

# read a comma-separated list of numbers
proc ::pointbias::command::numbers {text} {
    set values {}
    foreach item [split $text ,] {
        lappend values [::pointbias::spice::value $item]
    }
    if {$values eq {}} {
        error "empty list" {} {POINTBIAS COMMAND}
    }
    return $values
}

# split --name value pairs against the names a command takes
proc ::pointbias::command::options {arguments known flags} {
    set result [dict create]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![regexp {^--([a-z]+)$} $option -> name]} {
            error "expected an option, got '$option'" {} {POINTBIAS USAGE}
        }
        if {$name in $flags} {
            dict set result $name 1
            continue
        }
        if {$name ni $known} {
            error "unknown option --$name" {} {POINTBIAS USAGE}
        }
        if {[dict exists $result $name]} {
            error "--$name given twice" {} {POINTBIAS USAGE}
        }
        if {[llength $arguments] == 0} {
            error "--$name needs a value" {} {POINTBIAS USAGE}
        }
        set arguments [lassign $arguments value]
        dict set result $name $value
    }
    return $result
}

# take a required option
proc ::pointbias::command::required {settings name} {
    if {![dict exists $settings $name]} {
        error "--$name is required" {} {POINTBIAS USAGE}
    }
    return [dict get $settings $name]
}

# take an optional option
proc ::pointbias::command::optional {settings name default} {
    if {[dict exists $settings $name]} {
        return [dict get $settings $name]
    }
    return $default
}

# refuse an input past a limit
proc ::pointbias::command::limit {message} {
    return -code error -errorcode {POINTBIAS LIMIT} $message
}

# read --temp and refuse it outside the range the kit states
proc ::pointbias::command::temperature {settings device} {
    variable model_files
    set text [optional $settings temp 27]
    set temp [::pointbias::spice::value $text]
    set range [::pointbias::card::temperature_range [dict get $model_files $device]]
    dict with range {}
    if {$temp < $low || $temp > $high} {
        limit [format "--temp %g C is outside %g to %g C, the range stated in %s" \
            $temp $low $high $source]
    }
    return $temp
}

# read --freq or --spacing and refuse one that is not positive
#
# A value written with SPICE's milli suffix, m or M, is refused as well,
# since 40M is read as 40 mHz.
proc ::pointbias::command::frequency {name text} {
    variable least_tone
    set value [::pointbias::spice::value $text]
    set milli [regexp -nocase {^(.*[0-9.])m$} [string trim $text] -> digits]
    set hint [expr {$milli ? "write ${digits}meg, since M is milli in SPICE"
                           : "give it in Hz with its scale, as 2.4g or 40meg"}]
    if {$value <= 0} {
        limit "--$name $text must be positive"
    }
    if {$name eq "freq" && $value < $least_tone} {
        limit [format "--freq %g Hz is below %g MHz; %s" $value [expr {$least_tone / 1e6}] $hint]
    }
    if {$milli} {
        limit [format "--%s %g Hz is written with M, which is milli in SPICE; write %smeg" \
            $name $value $digits]
    }
    return $value
}

# read the emitter count
proc ::pointbias::command::emitters {text} {
    if {![regexp {^[0-9]+$} $text]} {
        error "--nx takes a whole number of emitters, got '$text'" {} {POINTBIAS USAGE}
    }
    return [scan $text %d]
}

proc ::pointbias::command::progress {message} {
    puts stderr "pointbias: $message"
    flush stderr
}

proc ::pointbias::command::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# print a dict, numbers as figures and names as they are
proc ::pointbias::command::figures {values} {
    dict for {name value} $values {
        if {[string is double -strict $value]} {
            figure $name $value
        } else {
            puts "$name = $value"
        }
    }
}

# pointbias card
proc ::pointbias::command::card {arguments} {
    set settings [options $arguments {nx corner temp selft} {}]
    set nx [emitters [required $settings nx]]
    set corner [optional $settings corner typ]
    set temp [temperature $settings npn13G2]
    set extra {}
    if {[dict exists $settings selft]} {
        lappend extra -selft [dict get $settings selft]
    }
    progress "reading npn13G2 Nx = $nx at corner $corner, $temp C"
    figures [::pointbias::card::hbt -nx $nx -corner $corner -temp $temp {*}$extra]
}

# pointbias resistor
proc ::pointbias::command::resistor {arguments} {
    set settings [options $arguments {type w l corner temp} {}]
    set type [required $settings type]
    set w [::pointbias::spice::value [required $settings w]]
    set l [::pointbias::spice::value [required $settings l]]
    set corner [optional $settings corner typ]
    set temp [temperature $settings resistor]

    # The size is checked here and not in card::resistor, whose callers
    # evaluate shorter bodies on purpose. The length search of emit passes
    # through them, and tests/card.test reads rhigh 0.09 um wide.

    # refuse a size under the kit's PCell minimum
    set minimum [::pointbias::card::resistor_minimum $type]
    foreach {name label key} {w width minW l length minL} {
        set least [dict get $minimum $name]
        if {[set $name] < $least * (1.0 - 1e-9)} {
            limit [format "--%s %s is under the least %s %s, %g um (%s_%s in %s)" \
                $name [dict get $settings $name] $type $label [expr {$least * 1e6}] \
                $type $key [dict get $minimum source]]
        }
    }
    progress [format "evaluating %s w = %g m, l = %g m at corner %s, %g C" $type $w $l $corner $temp]
    figure r_ohm [::pointbias::card::resistor $type $w $l -corner $corner -temp $temp]
}

# pointbias predict
proc ::pointbias::command::predict {arguments} {
    variable model_files
    set settings [options $arguments {nx ic re rs rl freq pout amp corner temp vce spacing} {table}]
    set nx [emitters [required $settings nx]]
    set corner [optional $settings corner typ]
    set temp [temperature $settings npn13G2]
    set request [dict create \
        ic [::pointbias::spice::value [required $settings ic]] \
        re [::pointbias::spice::value [required $settings re]] \
        rs [::pointbias::spice::value [required $settings rs]] \
        rl [::pointbias::spice::value [required $settings rl]] \
        freq [frequency freq [required $settings freq]] \
        vce [::pointbias::spice::value [optional $settings vce 1.0]] \
        spacing [frequency spacing [optional $settings spacing 40meg]]]
    if {[dict exists $settings pout] == [dict exists $settings amp]} {
        error "give either --pout or --amp" {} {POINTBIAS USAGE}
    }
    if {[dict exists $settings pout]} {
        dict set request pout [numbers [dict get $settings pout]]
    } else {
        dict set request amp [numbers [dict get $settings amp]]
    }

    # refuse a bias whose VBE at the terminals is over the card's vbe_max
    progress "reading npn13G2 Nx = $nx at corner $corner, $temp C"
    set terms [::pointbias::card::hbt -nx $nx -corner $corner -temp $temp]
    set card_file [dict get $model_files npn13G2]
    if {![dict exists $terms vbe_max]} {
        error "the npn13G2 card in $card_file gives no vbe_max" {} {POINTBIAS CARD}
    }
    set ic [dict get $request ic]
    progress "solving the bias"
    set bias [dict get [::pointbias::gp::map $terms $ic [dict get $request vce]] bias]
    set vbe [dict get $bias vbe_external]
    if {$vbe > [dict get $terms vbe_max]} {
        limit [format "--ic %g A needs VBE = %.3f V at the terminals, above vbe_max = %g V\
            of npn13G2 in %s" $ic $vbe [dict get $terms vbe_max] $card_file]
    }

    # predict
    progress "solving the two-tone products"
    set prediction [::pointbias::twotone::predict $terms $request]

    # print the terms used
    set gp [dict get $prediction gp]
    set bias [dict get $prediction bias]
    set taylor [dict get $prediction taylor]
    set half [dict get $prediction half]
    puts "corner = $corner"
    foreach {name value} [list \
            nx $nx temp_c $temp ic_a [dict get $bias ic] vce_v [dict get $bias vce] \
            vbe_v [dict get $bias vbe_external] vbei_v [dict get $bias vbe] \
            vt_v [dict get $bias vt] qb [dict get $bias qb] \
            is_a [dict get $gp is] nf [dict get $gp nf] bf [dict get $gp bf] \
            ikf_a [dict get $gp ikf] vaf_v [dict get $gp vaf] \
            rb_ohm [dict get $gp rb] rb_bias_ohm [dict get $gp rb_bias] \
            re_model_ohm [dict get $gp re] rc_ohm [dict get $gp rc] \
            cje_f [dict get $gp cje] vje_v [dict get $gp vje] mje [dict get $gp mje] \
            cjc_f [dict get $gp cjc] vjc_v [dict get $gp vjc] mjc [dict get $gp mjc] \
            tf_s [dict get $gp tf] \
            gm_s [dict get $taylor gm] i2_a_per_v2 [dict get $taylor i2] \
            i3_a_per_v3 [dict get $taylor i3] gpi_s [dict get $taylor gpi] \
            cdep0_f [dict get $taylor cdep0] cdep1_f_per_v [dict get $taylor cdep1] \
            cdep2_f_per_v2 [dict get $taylor cdep2] \
            cbe0_f [dict get $taylor cbe0] cbe1_f_per_v [dict get $taylor cbe1] \
            cbe2_f_per_v2 [dict get $taylor cbe2] \
            rs_ohm [dict get $half rs] re_total_ohm [dict get $half emitter_resistance] \
            rb_total_ohm [dict get $half base_resistance] rl_ohm [dict get $half rl] \
            f1_hz [dict get $prediction f1] f2_hz [dict get $prediction f2]] {
        figure $name $value
    }

    # print one result, or one line a drive
    set results [dict get $prediction results]
    if {[llength $results] == 1} {
        set result [lindex $results 0]
        foreach name {imd3_dbc gain_db pout_dbm amp_v lower_dbc upper_dbc overdrive} {
            figure $name [dict get $result $name]
        }
    } else {
        puts [format "# %-10s %-12s %-10s %-10s %s" pout_dbm amp_v imd3_dbc gain_db overdrive]
        foreach result $results {
            puts [format "%-12.3f %-12.5g %-10.2f %-10.2f %.3f" [dict get $result pout_dbm] \
                [dict get $result amp_v] [dict get $result imd3_dbc] [dict get $result gain_db] \
                [dict get $result overdrive]]
        }
    }

    # warn of each level whose signal current is over the bias current
    if {[dict exists $request pout]} {
        set name pout_dbm
        set levels [dict get $request pout]
    } else {
        set name amp_v
        set levels [dict get $request amp]
    }
    foreach result $results level $levels {
        if {[dict get $result overdrive] > 1.0} {
            puts stderr [format "pointbias predict: warning: at %s = %g the peak signal current is\
                %.3f times IC, so the third-order series is outside its range there" \
                $name $level [dict get $result overdrive]]
        }
    }

    # print the output table on request
    if {[dict exists $settings table]} {
        foreach result $results {
            set amplitude [dict get $result amp_v]
            puts [format "# output table at amp_v = %.5g" $amplitude]
            puts [format "# %-10s %-14s %-12s" product frequency_hz amplitude_v]
            foreach row [::pointbias::twotone::table $half \
                    [dict get $prediction f1] [dict get $prediction f2] $amplitude] {
                lassign $row product frequency value
                puts [format "%-12s %-14.6g %-12.5g" $product $frequency \
                    [::pointbias::twotone::magnitude $value]]
            }
        }
    }
}

# pointbias null
proc ::pointbias::command::null {arguments} {
    set settings [options $arguments {nx re vce corner temp folder} {sweep}]
    set nx [emitters [required $settings nx]]
    set re [::pointbias::spice::value [required $settings re]]
    set vce [::pointbias::spice::value [optional $settings vce 1.0]]
    set corner [optional $settings corner typ]
    set temp [temperature $settings npn13G2]
    set folder [optional $settings folder [file join build null]]

    # estimate
    progress "reading npn13G2 Nx = $nx at corner $corner, $temp C"
    set card [::pointbias::card::hbt -nx $nx -corner $corner -temp $temp]
    progress "searching the null of d3I/dV3 with $re ohm at VCE = $vce V"
    set estimate [::pointbias::null::estimate $card $re $vce]
    figures $estimate

    # run both bias sweeps on request
    if {![dict exists $settings sweep]} {
        return
    }
    foreach selft {0 1} tool {i0 i0_electrothermal} {
        set run [file join $folder selft$selft]
        set sweep [::pointbias::bench::null_sweep $run [dict create \
            nx $nx re $re vce $vce selft $selft corner $corner temp $temp]]
        set simulated [dict get $sweep i0_a]
        figure i0_sweep_selft${selft}_a $simulated
        figure ${tool}_residual [expr {[dict get $estimate ${tool}_a] / $simulated - 1.0}]
    }
}

# the first part of a path that is a file and not a folder
proc ::pointbias::command::blocking_file {path} {
    set above [file dirname $path]
    if {$above ne $path} {
        set blocking [blocking_file $above]
        if {$blocking ne ""} {
            return $blocking
        }
    }
    if {[file exists $path] && ![file isdirectory $path]} {
        return $path
    }
    return ""
}

# make a folder and refuse one that cannot be written
proc ::pointbias::command::writable_folder {name folder} {
    if {[file exists $folder] && ![file isdirectory $folder]} {
        limit "--$name $folder is a file, not a folder"
    }
    set blocking [blocking_file $folder]
    if {$blocking ne ""} {
        limit "--$name $folder cannot be made, since $blocking is a file"
    }
    if {[catch {file mkdir $folder} message]} {
        limit "--$name $folder cannot be made: $message"
    }
    set probe [file join $folder .pointbias-probe-[pid]]
    if {[catch {close [open $probe w]} message]} {
        limit "--$name $folder cannot be written: $message"
    }
    file delete $probe
}

# refuse a file that cannot be written, leaving it as it is
proc ::pointbias::command::writable_file {name path} {
    if {[file isdirectory $path]} {
        limit "--$name $path is a folder, not a file"
    }
    set blocking [blocking_file [file dirname $path]]
    if {$blocking ne ""} {
        limit "--$name $path cannot be written, since $blocking is a file"
    }
    if {[catch {file mkdir [file dirname $path]} message]} {
        limit "--$name $path cannot be written: $message"
    }

    # open an existing file to append nothing, and a new one to delete it
    set existed [file exists $path]
    if {[catch {close [open $path a]} message]} {
        limit "--$name $path cannot be written: $message"
    }
    if {!$existed} {
        file delete $path
    }
}

# pointbias sensitivity
proc ::pointbias::command::sensitivity {arguments} {
    set settings [options $arguments {folder output jobs} {}]
    set folder [optional $settings folder [file join build sensitivity]]
    set output [optional $settings output [file join doc sensitivity.md]]
    set jobs [optional $settings jobs ""]
    if {$jobs ne "" && (![regexp {^[0-9]+$} $jobs] || $jobs < 1)} {
        error "--jobs takes a whole number of 1 or more, got '$jobs'" {} {POINTBIAS USAGE}
    }

    # check both places before the runs
    writable_folder folder $folder
    writable_file output $output

    # The page names the command without --folder, --output and --jobs,
    # which do not change it, so that a run elsewhere can be compared with it.
    set result [::pointbias::sensitivity::sweep $folder $jobs]
    set text [::pointbias::sensitivity::report $result "bin/pointbias sensitivity"]
    ::pointbias::sensitivity::write_text $output $text
    progress "wrote $output"

    # print the most sensitive terms
    foreach item [::pointbias::sensitivity::picks $result] {
        lassign $item label figure pick
        puts "most_sensitive_${figure}_$label = [dict get $pick name]"
        figure ${figure}_change_${label}_db [dict get $pick ${figure}_db_$label]
    }
}

# pointbias emit
proc ::pointbias::command::emit {arguments} {
    if {[llength $arguments] == 0 || [string match --* [lindex $arguments 0]]} {
        error "emit needs a sizing file" {} {POINTBIAS USAGE}
    }
    set arguments [lassign $arguments sizing]
    set settings [options $arguments {folder} {}]
    set folder [optional $settings folder .]

    # write the files and print the derived sizes
    set derived [::pointbias::emit::write $sizing $folder]
    foreach file [::pointbias::emit::files] {
        progress "wrote [file join $folder $file]"
    }
    figures $derived
}

# pointbias size
proc ::pointbias::command::size {arguments} {
    if {[llength $arguments] == 0 || [string match --* [lindex $arguments 0]]} {
        error "size needs a target file" {} {POINTBIAS USAGE}
    }
    set arguments [lassign $arguments path]
    set settings [options $arguments {output report folder jobs} {}]
    set folder [optional $settings folder [file join build sizing]]
    set jobs [optional $settings jobs ""]
    if {$jobs eq ""} {
        set jobs [::pointbias::spice::cores]
    } elseif {![regexp {^[0-9]+$} $jobs] || $jobs < 1} {
        error "--jobs takes a whole number of 1 or more, got '$jobs'" {} {POINTBIAS USAGE}
    }

    # check the target and every place before the runs
    set target [::pointbias::sizing::read_target $path]
    writable_folder folder $folder
    foreach name {output report} {
        if {[dict exists $settings $name]} {
            writable_file $name [dict get $settings $name]
        }
    }

    # search, confirm and write
    set result [::pointbias::sizing::size $target $folder $jobs ::pointbias::command::candidate]
    set pick [dict get $result pick]
    set text [::pointbias::sizing::sizing_text [::pointbias::sizing::candidate_sizing $target $pick] $path]
    if {[dict exists $settings output]} {
        ::pointbias::sensitivity::write_text [dict get $settings output] $text
        progress "wrote [dict get $settings output]"
    } else {
        puts -nonewline $text
    }

    # The page names the command without --folder and --jobs, which do not
    # change it.
    if {[dict exists $settings report]} {
        set command "bin/pointbias size $path"
        if {[dict exists $settings output]} {
            append command " --output [dict get $settings output]"
        }
        append command " --report [dict get $settings report]"
        set page [::pointbias::sizing::report $target $result $command]
        ::pointbias::sensitivity::write_text [dict get $settings report] $page
        progress "wrote [dict get $settings report]"
    }

    # print the pick's worst simulated figures
    if {[dict exists $settings output]} {
        dict for {row entry} [dict get $pick simulated verdict] {
            figure ${row}_[dict get $entry corner] [dict get $entry value]
        }
    }
}

# report one centred candidate
proc ::pointbias::command::candidate {candidate} {
    lassign [::pointbias::sizing::Spare [dict get $candidate verdict]] row spare
    progress [format "%d x Nx %d at %.3f mA, %.2f ohm, %.0f ohm: %s, %s %+.2f" \
        [dict get $candidate input_count] [dict get $candidate input_nx] \
        [expr {1e3 * [dict get $candidate collector_current]}] [dict get $candidate degeneration_ohm] \
        [dict get $candidate load_ohm_typical] \
        [expr {[dict get $candidate met] ? "meets every row" : "misses"}] $row $spare]
}

# run one command and return the exit status
proc ::pointbias::command::main {arguments} {
    variable usage
    set arguments [lassign $arguments verb]
    if {$verb ni {card resistor predict null sensitivity emit size}} {
        puts stderr $usage
        return 2
    }
    if {[catch {$verb $arguments} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POINTBIAS" && [lindex $code 1] eq "USAGE"} {
            puts stderr "pointbias $verb: $message"
            puts stderr $usage
            return 2
        }
        if {[lindex $code 0] ne "POINTBIAS"} {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "pointbias $verb: error: $message"
        return 1
    }
    return 0
}
