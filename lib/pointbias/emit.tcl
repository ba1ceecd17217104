# Driver schematics and benches

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::card 0.1
package require pointbias::xschem 0.1
package provide pointbias::emit 0.1

namespace eval ::pointbias::emit {
    namespace export read_sizing derive cells bench files write

    # the repository, against which the sizing file is named
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Resistor lengths are rounded to the layout grid of 5 nm.
    variable grid 5e-9

    # A finger count may miss a whole number by this much, for rounding.
    variable rounding 1e-6

    # every number of the sizing file, by section, with its kind
    # A count is a whole number of 1 or more, nx a whole number from 1 to 10
    # (the npn13G2 model's range), and a value a positive number.
    variable schema {
        {} {ibias value}
        core {input_count count input_nx nx cascode_nx nx dummy_nx nx collector_current value
              degeneration_count count degeneration_w value degeneration_l value
              degeneration_extracted value load_w value load_l value}
        match {resistance value w value}
        replica {nx nx cascode_nx nx resistor_w value}
        follower {nx nx feed_nx nx pull_down value}
        vcas {voltage value stack_current value stack_nx nx resistor_w value resistor_l value
              follower_nx nx pull_down value pull_down_w value}
        mirror {nmos_w value nmos_l value nmos_reference count nmos_drop value
                pmos_w value pmos_l value pmos_reference count pmos_current value pmos_drop value
                resistor_w value}
        capacitors {w value l value follower_base count vb count vcas count}
    }

    # the kit symbols and where the kit keeps them
    variable kit_symbols {
        npn sg13g2_pr/npn13G2.sym
        rppd sg13g2_pr/rppd.sym
        cap sg13g2_pr/cap_cmim.sym
        nmos sg13g2_pr/sg13_lv_nmos.sym
        pmos sg13g2_pr/sg13_lv_pmos.sym
    }

    # the cells, top last, with their ports as {name direction side}
    variable ports {
        driver_core {{VCC inout top} {GND inout bottom} {INP in left} {INN in left}
                     {VCAS in left} {OUTP out right} {OUTN out right}}
        driver_bias {{VCC inout top} {GND inout bottom} {IBIAS in left} {VB out right}
                     {VCAS out right}}
        driver {{VCC inout top} {GND inout bottom} {INP in left} {INN in left}
                {OUTP out right} {OUTN out right} {IBIAS in left}}
    }

    # the dc bench's nets for the driver's ports
    variable bench_nets {VCC vcc GND 0 INP inp INN inn OUTP outp OUTN outn IBIAS ibias}
}

# raise one line of error
proc ::pointbias::emit::Fail {message} {
    error $message {} {POINTBIAS EMIT}
}

# read the sizing file
# The file is one Tcl dict. Whole lines that begin with # are comments and
# are dropped first, so that the dict can carry labels.
proc ::pointbias::emit::read_sizing {path} {
    variable schema

    # read the file
    if {![file isfile $path] || [catch {open $path} channel]} {
        Fail "$path: sizing file not found"
    }
    set text [read $channel]
    close $channel

    # drop the comment lines
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            lappend kept $line
        }
    }
    set sizing [join $kept \n]
    if {[catch {dict size $sizing}] || [dict size $sizing] == 0} {
        Fail "$path: not one Tcl dict of names and values"
    }

    # check every number against its kind
    dict for {section names} $schema {
        foreach {name kind} $names {
            set key [expr {$section eq "" ? [list $name] : [list $section $name]}]
            set label [join $key " "]
            if {$section ne "" && ([catch {dict size [dict get $sizing $section]}]
                    || ![dict exists $sizing $section])} {
                Fail "$path: section $section is missing or not a dict"
            }
            if {![dict exists $sizing {*}$key]} {
                Fail "$path: $label is missing"
            }
            set value [dict get $sizing {*}$key]
            switch -- $kind {
                count {
                    if {![regexp {^[0-9]+$} $value] || $value < 1} {
                        Fail "$path: $label must be a whole number of 1 or more, got '$value'"
                    }
                }
                nx {
                    if {![regexp {^[0-9]+$} $value] || $value < 1 || $value > 10} {
                        Fail "$path: $label must be a whole number from 1 to 10, got '$value'"
                    }
                }
                value {
                    if {![::pointbias::spice::decimal $value] || $value <= 0} {
                        Fail "$path: $label must be a positive number, got '$value'"
                    }
                }
            }
        }
    }

    # refuse a name that the schema does not know
    dict for {name value} $sizing {
        if {[dict exists $schema $name]} {
            if {[catch {dict size $value}]} {
                Fail "$path: section $name is not a dict"
            }
            dict for {inner ignored} $value {
                if {![dict exists [dict get $schema $name] $inner]} {
                    Fail "$path: $name $inner is not a name of the sizing"
                }
            }
        } elseif {![dict exists [dict get $schema {}] $name]} {
            Fail "$path: $name is not a name of the sizing"
        }
    }
    return $sizing
}

# solve the rppd length for a resistance at a width, at typical and 27 C
proc ::pointbias::emit::Length {label resistance width} {
    variable grid

    # R(W, L) is close to linear in L, so a few secant steps settle it
    set l1 1e-6
    set l2 2e-6
    set r1 [::pointbias::card::resistor rppd $width $l1]
    set r2 [::pointbias::card::resistor rppd $width $l2]
    for {set step 0} {$step < 20} {incr step} {
        set length [expr {$l2 + ($resistance - $r2) * ($l2 - $l1) / ($r2 - $r1)}]
        if {abs($length - $l2) < 1e-12} {
            break
        }
        set l1 $l2
        set r1 $r2
        set l2 $length
        set r2 [::pointbias::card::resistor rppd $width $l2]
    }

    # round to the grid and refuse a length the kit cannot draw
    set length [expr {round($length / $grid) * $grid}]
    if {$length < 0.5e-6} {
        Fail "$label: [format %.4g $resistance] ohm needs an rppd length of\
            [format %.3f [expr {$length * 1e6}]] um at [format %.3f [expr {$width * 1e6}]] um,\
            under the 0.5 um the kit draws"
    }
    return $length
}

# a finger count that must come out whole
proc ::pointbias::emit::Fingers {label reference ratio} {
    variable rounding
    set count [expr {$reference * $ratio}]
    if {abs($count - round($count)) > $rounding || round($count) < 1} {
        Fail "$label: [format %.6g $count] fingers is not a whole number; change the reference fingers or the current"
    }
    return [expr {round($count)}]
}

# derive the sizes that the sizing file does not give
proc ::pointbias::emit::derive {sizing} {
    dict with sizing {}
    set result [dict create]

    # replica at the core's current density
    # The replica's emitter resistance is the core half's, as extracted with
    # its wiring, scaled by the emitter count.
    set emitters [expr {[dict get $core input_count] * [dict get $core input_nx]}]
    set ratio [expr {double($emitters) / [dict get $replica nx]}]
    set replica_current [expr {[dict get $core collector_current] / $ratio}]
    set replica_ohm [expr {[dict get $core degeneration_extracted] * $ratio}]
    dict set result replica_current $replica_current
    dict set result replica_ohm $replica_ohm
    dict set result replica_scale [expr {2.0 * $ratio}]
    dict set result replica_l [Length "replica resistor" $replica_ohm [dict get $replica resistor_w]]

    # match resistors
    dict set result match_l [Length "match resistor" [dict get $match resistance] [dict get $match w]]

    # mirror fingers from the bias currents
    set nmos_reference [dict get $mirror nmos_reference]
    set pmos_reference [dict get $mirror pmos_reference]
    set pmos_current [dict get $mirror pmos_current]
    dict set result nmos_feed [Fingers "nmos feed of the pmos mirror" $nmos_reference \
        [expr {$pmos_current / $ibias}]]
    dict set result nmos_pull [Fingers "follower pull-down" $nmos_reference \
        [expr {[dict get $follower pull_down] / $ibias}]]
    dict set result pmos_output [Fingers "pmos output to the replica" $pmos_reference \
        [expr {$replica_current / $pmos_current}]]
    dict set result pmos_vcas [Fingers "pmos feed of the VCAS stack" $pmos_reference \
        [expr {[dict get $vcas stack_current] / $pmos_current}]]

    # self-biased cascode resistors from their drops
    set width [dict get $mirror resistor_w]
    dict set result nmos_resistor_l [Length "nmos cascode resistor" \
        [expr {[dict get $mirror nmos_drop] / $ibias}] $width]
    dict set result pmos_resistor_l [Length "pmos cascode resistor" \
        [expr {[dict get $mirror pmos_drop] / $pmos_current}] $width]

    # VCAS follower pull-down
    dict set result vcas_pull_l [Length "VCAS pull-down resistor" \
        [expr {[dict get $vcas voltage] / [dict get $vcas pull_down]}] [dict get $vcas pull_down_w]]
    return $result
}

# write a size in metres as the schematics do, such as 17.6e-6
proc ::pointbias::emit::Size {value} {
    set text [format %.4f [expr {$value * 1e6}]]
    set text [string trimright [string trimright $text 0] .]
    return "${text}e-6"
}

# instance makers, with the properties in the kit templates' order
proc ::pointbias::emit::Npn {name nx collector base emitter} {
    return [dict create symbol npn name $name \
        properties [list model npn13G2 spiceprefix X Nx $nx] \
        pins [list C $collector B $base E $emitter S GND]]
}

proc ::pointbias::emit::Rppd {name width length plus minus} {
    return [dict create symbol rppd name $name \
        properties [list w [Size $width] l [Size $length] model rppd body GND spiceprefix X b 0 m 1] \
        pins [list P $plus M $minus]]
}

proc ::pointbias::emit::Cap {name width length top} {
    return [dict create symbol cap name $name \
        properties [list model cap_cmim w [Size $width] l [Size $length] m 1 spiceprefix X] \
        pins [list c0 $top c1 GND]]
}

proc ::pointbias::emit::Mos {type name finger length fingers drain gate source bulk} {
    return [dict create symbol $type name $name \
        properties [list l [Size $length] w [Size [expr {$finger * $fingers}]] ng $fingers m 1 \
            model sg13_lv_$type spiceprefix X] \
        pins [list D $drain G $gate S $source B $bulk]]
}

proc ::pointbias::emit::Cell {name symbol pins} {
    return [dict create symbol $symbol name $name properties {} pins $pins cell $symbol]
}

# the core cell
proc ::pointbias::emit::Core {sizing} {
    set core [dict get $sizing core]
    set count [dict get $core input_count]
    set segments [dict get $core degeneration_count]
    set letters [split abcdefghijklmnopqrstuvwxyz ""]
    if {$segments > [llength $letters]} {
        Fail "core degeneration_count must be at most [llength $letters], got $segments"
    }
    set rows {}
    foreach {half base output} {p INP OUTP n INN OUTN} {
        set title "[string toupper $half] half"
        set devices [list \
            [Rppd Rload_$half [dict get $core load_w] [dict get $core load_l] VCC $output] \
            [Npn Q2_$half [dict get $core cascode_nx] $output VCAS cascode_$half]]
        for {set device 1} {$device <= $count} {incr device} {
            lappend devices [Npn Q1_$half$device [dict get $core input_nx] cascode_$half $base \
                emitter_$half$device]
        }
        for {set device 1} {$device <= $count} {incr device} {
            foreach letter [lrange $letters 0 $segments-1] {
                lappend devices [Rppd Rdegeneration_$half$device$letter [dict get $core degeneration_w] \
                    [dict get $core degeneration_l] emitter_$half$device GND]
            }
        }
        lappend rows [list $title $devices]
    }
    lappend rows [list "input row end dummies" [list \
        [Npn Qdummy_left [dict get $core dummy_nx] GND GND GND] \
        [Npn Qdummy_right [dict get $core dummy_nx] GND GND GND]]]
    return $rows
}

# the bias cell
proc ::pointbias::emit::Bias {sizing derived} {
    dict with sizing {}
    set nmos_width [dict get $mirror nmos_w]
    set nmos_length [dict get $mirror nmos_l]
    set pmos_width [dict get $mirror pmos_w]
    set pmos_length [dict get $mirror pmos_l]
    set resistor_width [dict get $mirror resistor_w]
    set rows {}

    # nmos mirror, a self-biased cascode from IBIAS
    # The cascodes' gates sit on IBIAS and the lower devices' gates under the
    # resistor, whose drop keeps the lower devices saturated.
    set reference [dict get $mirror nmos_reference]
    lappend rows [list "nmos mirror from IBIAS" [list \
        [Rppd Rnmos_cascode $resistor_width [dict get $derived nmos_resistor_l] IBIAS nmos_gate] \
        [Mos nmos Mnmos_reference_cascode $nmos_width $nmos_length $reference nmos_gate IBIAS nmos_reference_middle GND] \
        [Mos nmos Mnmos_reference $nmos_width $nmos_length $reference nmos_reference_middle nmos_gate GND GND] \
        [Mos nmos Mnmos_feed_cascode $nmos_width $nmos_length [dict get $derived nmos_feed] pmos_cascode_gate IBIAS \
            nmos_feed_middle GND] \
        [Mos nmos Mnmos_feed $nmos_width $nmos_length [dict get $derived nmos_feed] nmos_feed_middle nmos_gate GND GND] \
        [Mos nmos Mnmos_pull_cascode $nmos_width $nmos_length [dict get $derived nmos_pull] VB IBIAS nmos_pull_middle GND] \
        [Mos nmos Mnmos_pull $nmos_width $nmos_length [dict get $derived nmos_pull] nmos_pull_middle nmos_gate GND GND]]]

    # pmos mirror, stacked the same way, onto the replica and the VCAS stack
    set reference [dict get $mirror pmos_reference]
    lappend rows [list "pmos mirror to the replica" [list \
        [Mos pmos Mpmos_reference $pmos_width $pmos_length $reference pmos_reference_middle pmos_gate VCC VCC] \
        [Mos pmos Mpmos_reference_cascode $pmos_width $pmos_length $reference pmos_gate pmos_cascode_gate \
            pmos_reference_middle VCC] \
        [Rppd Rpmos_cascode $resistor_width [dict get $derived pmos_resistor_l] pmos_gate pmos_cascode_gate] \
        [Mos pmos Mpmos_output $pmos_width $pmos_length [dict get $derived pmos_output] pmos_output_middle pmos_gate VCC VCC] \
        [Mos pmos Mpmos_output_cascode $pmos_width $pmos_length [dict get $derived pmos_output] follower_base \
            pmos_cascode_gate pmos_output_middle VCC] \
        [Mos pmos Mpmos_vcas_feed $pmos_width $pmos_length [dict get $derived pmos_vcas] vcas_follower_base pmos_gate VCC VCC]]]

    # replica with its cascode, and the follower onto VB
    lappend rows [list "replica and follower" [list \
        [Npn Qreplica_cascode [dict get $replica cascode_nx] follower_base VCAS replica_collector] \
        [Npn Qreplica [dict get $replica nx] replica_collector VB replica_emitter] \
        [Rppd Rreplica [dict get $replica resistor_w] [dict get $derived replica_l] replica_emitter GND] \
        [Npn Qfollower_feed [dict get $follower feed_nx] VCC VCC follower_collector] \
        [Npn Qfollower [dict get $follower nx] follower_collector follower_base VB]]]

    # VCAS stack, two diodes and a resistor, buffered by a follower
    lappend rows [list "VCAS stack" [list \
        [Npn Qvcas_upper [dict get $vcas stack_nx] vcas_follower_base vcas_follower_base vcas_middle] \
        [Npn Qvcas_lower [dict get $vcas stack_nx] vcas_middle vcas_middle vcas_bottom] \
        [Rppd Rvcas [dict get $vcas resistor_w] [dict get $vcas resistor_l] vcas_bottom GND] \
        [Npn Qvcas_follower [dict get $vcas follower_nx] VCC vcas_follower_base VCAS] \
        [Rppd Rvcas_pull [dict get $vcas pull_down_w] [dict get $derived vcas_pull_l] VCAS GND]]]

    # loop compensation and bypass, one unit cap an instance
    set devices {}
    foreach {net count} [list follower_base [dict get $capacitors follower_base] \
            VB [dict get $capacitors vb] VCAS [dict get $capacitors vcas]] {
        for {set index 1} {$index <= $count} {incr index} {
            lappend devices [Cap C[string tolower $net]_$index [dict get $capacitors w] \
                [dict get $capacitors l] $net]
        }
    }
    lappend rows [list "compensation and bypass" $devices]
    return $rows
}

# the top cell
proc ::pointbias::emit::Top {sizing derived} {
    set match [dict get $sizing match]
    return [list \
        [list "core and bias" [list \
            [Cell xcore driver_core {VCC VCC GND GND INP INP INN INN VCAS VCAS OUTP OUTP OUTN OUTN}] \
            [Cell xbias driver_bias {VCC VCC GND GND IBIAS IBIAS VB VB VCAS VCAS}]]] \
        [list "input match" [list \
            [Rppd Rmatch_p [dict get $match w] [dict get $derived match_l] INP VB] \
            [Rppd Rmatch_n [dict get $match w] [dict get $derived match_l] INN VB]]]]
}

# every cell's rows, top last
proc ::pointbias::emit::cells {sizing derived} {
    return [dict create driver_core [Core $sizing] driver_bias [Bias $sizing $derived] \
        driver [Top $sizing $derived]]
}

# walk the hierarchy to each kit device, with its terminals as bench nodes
# Returns a list of {path symbol pins}, where pins map each pin to a node
# of the bench, 0 for ground.
proc ::pointbias::emit::Flatten {cells cell nets prefix path} {
    set result {}
    foreach row [dict get $cells $cell] {
        foreach instance [lindex $row 1] {
            set name [dict get $instance name]
            set nodes [dict create]
            dict for {pin net} [dict get $instance pins] {
                if {[dict exists $nets $net]} {
                    dict set nodes $pin [dict get $nets $net]
                } elseif {[string toupper $net] eq "GND"} {
                    dict set nodes $pin 0
                } else {
                    dict set nodes $pin [string tolower $prefix.$net]
                }
            }
            if {[dict exists $instance cell]} {
                lappend result {*}[Flatten $cells [dict get $instance cell] $nodes \
                    $prefix.[string tolower $name] [concat $path [list $name]]]
            } else {
                lappend result [list [join [concat $path [list X$name]] .] \
                    [dict get $instance symbol] $nodes]
            }
        }
    }
    return $result
}

# a node's voltage in a let expression
proc ::pointbias::emit::Node {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# the dc bench
proc ::pointbias::emit::bench {sizing derived cells header} {
    variable bench_nets
    set devices [Flatten $cells driver $bench_nets xdut {}]
    set ibias [dict get $sizing ibias]

    set lines [list "driver dc operating point"]
    foreach line $header {
        lappend lines "* $line"
    }
    lappend lines "" \
        "* device under test" \
        "xdut vcc 0 inp inn outp outn ibias driver" \
        "" \
        "* supply and bias reference" \
        "* The reference current is pushed into IBIAS from ground, so that the" \
        "* VCC current is the block's alone." \
        "vcc vcc 0 \{vdd\}" \
        "ibias 0 ibias dc [format %gu [expr {$ibias * 1e6}]]" \
        "" \
        "* floating 100 ohm load" \
        "rload outp outn 100" \
        "" \
        ".control" \
        "op" \
        "" \
        "* supply current and bias nodes" \
        "let idd_ma = -i(vcc) * 1000" \
        "let vb_v = v(xdut.vb)" \
        "let vcas_v = v(xdut.vcas)" \
        {echo "idd_ma = $&idd_ma"} \
        {echo "vb_v = $&vb_v"} \
        {echo "vcas_v = $&vcas_v"} \
        "" \
        "* core current against the replica's, scaled by the emitter count" \
        "let core_ma = (@q.xdut.xcore.xq2_p.qnpn13g2\[ic\] + @q.xdut.xcore.xq2_n.qnpn13g2\[ic\]) * 1000" \
        [format "let replica_scaled_ma = @q.xdut.xbias.xqreplica_cascode.qnpn13g2\[ic\] * %s * 1000" \
            [format %g [dict get $derived replica_scale]]] \
        "let tracking_pct = 100 * (core_ma / replica_scaled_ma - 1)" \
        {echo "core_ma = $&core_ma"} \
        {echo "replica_scaled_ma = $&replica_scaled_ma"} \
        {echo "tracking_pct = $&tracking_pct"} \
        "" \
        "* terminal voltages of every npn13G2 and sg13_lv device" \
        "* pointbias::stress reads this file and picks the largest."

    # count the devices of each kind
    set counts [dict create npn 0 lv 0]
    foreach device $devices {
        switch -- [lindex $device 1] {
            npn {dict incr counts npn}
            nmos - pmos {dict incr counts lv}
        }
    }
    lappend lines "echo \"devices [dict get $counts npn] [dict get $counts lv]\" > operating_point.txt"

    # write one line a device
    set vector 0
    foreach device $devices {
        lassign $device path symbol nodes
        switch -- $symbol {
            npn {set terminals {C B E}; set kind npn}
            nmos - pmos {set terminals {D G S B}; set kind lv}
            default {continue}
        }
        set names {}
        foreach terminal $terminals {
            set name t[incr vector]
            lappend lines "let $name = [Node [dict get $nodes $terminal]]"
            lappend names "\$&$name"
        }
        lappend lines "echo \"$kind $path [join $names { }]\" >> operating_point.txt"
    }
    lappend lines ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# the header of every written file
proc ::pointbias::emit::Header {name} {
    return [list "written by pointbias emit from $name" \
        "Edit the sizing file and run bin/pointbias emit $name again, not this file."]
}

# read the pins of every symbol the cells place
proc ::pointbias::emit::Symbols {folder} {
    variable kit_symbols
    set kit [file join [::pointbias::spice::kit_root] libs.tech xschem]
    set result [dict create]
    dict for {kind path} $kit_symbols {
        dict set result $kind [::pointbias::xschem::pins [file join $kit $path]]
    }
    foreach cell {driver_core driver_bias} {
        dict set result $cell [::pointbias::xschem::pins [file join $folder design $cell $cell.sym]]
    }
    return $result
}

# the sizing file's name in the headers, against the repository
proc ::pointbias::emit::Name {path} {
    variable root
    set full [file normalize $path]
    set parts [file split $full]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return [file tail $full]
}

# write a file only through a whole new copy
proc ::pointbias::emit::Save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

# the files that emit writes, relative to its folder
proc ::pointbias::emit::files {} {
    return {design/driver_core/driver_core.sym design/driver_core/driver_core.sch
            design/driver_bias/driver_bias.sym design/driver_bias/driver_bias.sch
            design/driver/driver.sym design/driver/driver.sch bench/dc.cir}
}

# read a sizing file and write the schematics, symbols and benches
proc ::pointbias::emit::write {path folder} {
    variable kit_symbols
    variable ports
    set sizing [read_sizing $path]
    if {[catch {derive $sizing} derived options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "POINTBIAS"} {
            Fail "$path: $derived"
        }
        return -options $options $derived
    }
    set header [Header [Name $path]]
    set cells [cells $sizing $derived]

    # symbols first, since the schematics above them read their pins
    dict for {cell list} $ports {
        Save [file join $folder design $cell $cell.sym] [::pointbias::xschem::symbol $header $list]
    }
    set symbols [Symbols $folder]

    # schematics with kit symbols by their library path
    dict for {cell rows} $cells {
        set placed {}
        foreach row $rows {
            lassign $row title instances
            set list {}
            foreach instance $instances {
                set kind [dict get $instance symbol]
                if {[dict exists $kit_symbols $kind]} {
                    set file [dict get $kit_symbols $kind]
                } else {
                    set file $kind/$kind.sym
                }
                dict set instance symbol $file
                lappend list $instance
                dict set symbols $file [dict get $symbols $kind]
            }
            lappend placed [list $title $list]
        }
        Save [file join $folder design $cell $cell.sch] \
            [::pointbias::xschem::schematic $header [dict get $ports $cell] $placed $symbols]
    }

    # bench
    Save [file join $folder bench dc.cir] [bench $sizing $derived $cells $header]
    return $derived
}
