# Driver schematics and benches

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::card 0.1
package require pointbias::xschem 0.1
package provide pointbias::emit 0.1

namespace eval ::pointbias::emit {
    namespace export read_sizing check_entry replica_ohm derive cells benches files write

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
        replica {nx nx cascode_nx nx resistor_w value wiring_extracted value}
        follower {nx nx feed_nx nx pull_down value}
        vcas {voltage value stack_current value stack_nx nx resistor_w value resistor_l value
              follower_nx nx pull_down value pull_down_w value}
        mirror {nmos_w value nmos_l value nmos_reference count nmos_drop value
                pmos_w value pmos_l value pmos_reference count pmos_current value pmos_drop value
                resistor_w value}
        capacitors {w value l value follower_base count vb count vcas count vcc count}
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
                     {VCAS out right} {FB out right} {FOLLOW in right}}
        driver {{VCC inout top} {GND inout bottom} {INP in left} {INN in left}
                {OUTP out right} {OUTN out right} {IBIAS in left}}
    }

    # the benches' nets for the driver's ports
    variable bench_nets {VCC vcc GND 0 INP inp INN inn OUTP outp OUTN outn IBIAS ibias}

    # the benches, each with its writer and its file under bench/
    variable benches {
        dc {Dc dc.cir} loop {Loop loop.cir} cm {Cm cm.cir} startup {Startup startup.cir}
        ac {Ac ac.sp} noise {Noise noise.sp} twotone {Twotone twotone.sp} p1db {P1db p1db.sp}
        twotone_ideal_vb {Twotone_ideal_vb twotone_ideal_vb.sp}
    }

    # the start-up ramp in ns, and the transient's stop and longest step in s
    # The deck takes the ramp from the parameter ramp_ns, so that a study can
    # run another ramp with signoff sim --at ramp_ns=10. The step is a
    # fiftieth of the ramp, and at most 1 ns.
    variable ramp {100 3e-6 1e-9}

    # two-tone grid, as tones in Hz, the beat in s, points a beat and beats
    # of settling before the final beat
    # One beat of the 40 MHz spacing holds 60 and 61 cycles of the tones, so
    # both tones and both third-order products fall on bins. With the real
    # bias network at typical, the tones moved 0.004 dB and the products
    # 0.3 dB from the first beat to the second, and at most 0.001 dB from
    # the second to the third.
    variable twotone {tones {2.40e9 2.44e9} beat 25e-9 points 8192 settling 2}

    # single-tone grid, as the tone in Hz, points a period, periods a window
    # and the start of the settling window in s
    variable p1db {tone 2.4e9 points 64 periods 24 start 20e-9}

    # drive search of the p1db bench, as output levels at the small-signal
    # gain in dBm, the coarse step, the fine spacing and the step limit
    variable p1db_search {reference -20 start 0 coarse 3 coarse_count 8 fine 0.09 gap 0.099 limit 24}
}

# raise one line of error
proc ::pointbias::emit::Fail {message} {
    error $message {} {POINTBIAS EMIT}
}

# check one number of a file against its kind
# A count is a whole number of 1 or more, nx a whole number from 1 to 10
# and a value a positive number. The target file of pointbias size shares
# these kinds.
proc ::pointbias::emit::check_entry {path label kind value} {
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
        default {
            Fail "$label: unknown kind '$kind'"
        }
    }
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
            check_entry $path $label $kind [dict get $sizing {*}$key]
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
    # A resistance under the rppd's heads alone gives a length under zero,
    # which the card refuses, so the steps stop there and the length is
    # refused below.
    set l1 1e-6
    set l2 2e-6
    set r1 [::pointbias::card::resistor rppd $width $l1]
    set r2 [::pointbias::card::resistor rppd $width $l2]
    for {set step 0} {$step < 20} {incr step} {
        set length [expr {$l2 + ($resistance - $r2) * ($l2 - $l1) / ($r2 - $r1)}]
        if {abs($length - $l2) < 1e-12 || $length <= 0} {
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

# the replica's emitter resistance
# It is the core half's degeneration with its wiring, scaled by the emitter
# count. Core and replica are the sizing's sections.
proc ::pointbias::emit::replica_ohm {core replica} {
    set emitters [expr {[dict get $core input_count] * [dict get $core input_nx]}]
    return [expr {[dict get $core degeneration_extracted] * double($emitters) / [dict get $replica nx]}]
}

# derive the sizes that the sizing file does not give
proc ::pointbias::emit::derive {sizing} {
    dict with sizing {}
    set result [dict create]

    # replica at the core's current density
    set emitters [expr {[dict get $core input_count] * [dict get $core input_nx]}]
    set ratio [expr {double($emitters) / [dict get $replica nx]}]
    set replica_current [expr {[dict get $core collector_current] / $ratio}]
    set replica_ohm [replica_ohm $core $replica]
    dict set result replica_current $replica_current
    dict set result replica_ohm $replica_ohm
    dict set result replica_scale [expr {2.0 * $ratio}]

    # draw the replica's resistor short by its wiring
    set wiring [dict get $replica wiring_extracted]
    if {$wiring >= $replica_ohm} {
        Fail "replica wiring_extracted: [format %.4g $wiring] ohm must lie under the\
            [format %.4g $replica_ohm] ohm of the replica's emitter"
    }
    set drawn [expr {$replica_ohm - $wiring}]
    dict set result replica_drawn_ohm $drawn
    dict set result replica_l [Length "replica resistor" $drawn [dict get $replica resistor_w]]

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

# unit caps on one net, one instance each, named by the sizing's key
proc ::pointbias::emit::Caps {capacitors net key} {
    set devices {}
    for {set index 1} {$index <= [dict get $capacitors $key]} {incr index} {
        lappend devices [Cap C${key}_$index [dict get $capacitors w] \
            [dict get $capacitors l] $net]
    }
    return $devices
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
        [Mos pmos Mpmos_output_cascode $pmos_width $pmos_length [dict get $derived pmos_output] FB \
            pmos_cascode_gate pmos_output_middle VCC] \
        [Mos pmos Mpmos_vcas_feed $pmos_width $pmos_length [dict get $derived pmos_vcas] vcas_follower_base pmos_gate VCC VCC]]]

    # replica with its cascode, and the follower onto VB
    # The replica's collector FB and the follower's base FOLLOW are two pins,
    # which the driver joins, so that the loop bench can break the loop at
    # the cell's boundary and run on the cell's extraction.
    lappend rows [list "replica and follower" [list \
        [Npn Qreplica_cascode [dict get $replica cascode_nx] FB VCAS replica_collector] \
        [Npn Qreplica [dict get $replica nx] replica_collector VB replica_emitter] \
        [Rppd Rreplica [dict get $replica resistor_w] [dict get $derived replica_l] replica_emitter GND] \
        [Npn Qfollower_feed [dict get $follower feed_nx] VCC VCC follower_collector] \
        [Npn Qfollower [dict get $follower nx] follower_collector FOLLOW VB]]]

    # VCAS stack, two diodes and a resistor, buffered by a follower
    lappend rows [list "VCAS stack" [list \
        [Npn Qvcas_upper [dict get $vcas stack_nx] vcas_follower_base vcas_follower_base vcas_middle] \
        [Npn Qvcas_lower [dict get $vcas stack_nx] vcas_middle vcas_middle vcas_bottom] \
        [Rppd Rvcas [dict get $vcas resistor_w] [dict get $vcas resistor_l] vcas_bottom GND] \
        [Npn Qvcas_follower [dict get $vcas follower_nx] VCC vcas_follower_base VCAS] \
        [Rppd Rvcas_pull [dict get $vcas pull_down_w] [dict get $derived vcas_pull_l] VCAS GND]]]

    # loop compensation and bypass
    set devices {}
    foreach {net key} {FB follower_base VB vb VCAS vcas} {
        lappend devices {*}[Caps $capacitors $net $key]
    }
    lappend rows [list "compensation and bypass" $devices]
    return $rows
}

# the top cell
proc ::pointbias::emit::Top {sizing derived} {
    set match [dict get $sizing match]

    # join the bias cell's FB and FOLLOW on follower_base
    return [list \
        [list "core and bias" [list \
            [Cell xcore driver_core {VCC VCC GND GND INP INP INN INN VCAS VCAS OUTP OUTP OUTN OUTN}] \
            [Cell xbias driver_bias {VCC VCC GND GND IBIAS IBIAS VB VB VCAS VCAS FB follower_base
                FOLLOW follower_base}]]] \
        [list "input match" [list \
            [Rppd Rmatch_p [dict get $match w] [dict get $derived match_l] INP VB] \
            [Rppd Rmatch_n [dict get $match w] [dict get $derived match_l] INN VB]]] \
        [list "supply decoupling" [Caps [dict get $sizing capacitors] VCC vcc]]]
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

# the title line and header of a bench
proc ::pointbias::emit::Title {title header} {
    set lines [list $title]
    foreach line $header {
        lappend lines "* $line"
    }
    return $lines
}

# the reference current into IBIAS
proc ::pointbias::emit::Reference {sizing} {
    return "ibias 0 ibias dc [format %gu [expr {[dict get $sizing ibias] * 1e6}]]"
}

# the core's current, as the sum of both cascodes' collectors
proc ::pointbias::emit::Core_current {} {
    return "(@q.xdut.xcore.xq2_p.qnpn13g2\[ic\] + @q.xdut.xcore.xq2_n.qnpn13g2\[ic\])"
}

# the lines that write vectors with one scale column and a header of names
proc ::pointbias::emit::Write_data {file vectors} {
    return [list "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $file [join $vectors { }]"]
}

# the dc bench
proc ::pointbias::emit::Dc {sizing derived cells header} {
    variable bench_nets
    set devices [Flatten $cells driver $bench_nets xdut {}]

    set lines [Title "driver dc operating point" $header]
    lappend lines "" \
        "* device under test" \
        "xdut vcc 0 inp inn outp outn ibias driver" \
        "" \
        "* supply and bias reference" \
        "* The reference current is pushed into IBIAS from ground, so that the" \
        "* VCC current is the block's alone." \
        "vcc vcc 0 \{vdd\}" \
        [Reference $sizing] \
        "" \
        "* floating 100 ohm load" \
        "rload outp outn 100" \
        "" \
        ".control" \
        {*}[Threads] \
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
        "let core_ma = [Core_current] * 1000" \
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

# one instance as a SPICE line, as the xschem netlist writes it
proc ::pointbias::emit::Line {instance ports} {
    set name [dict get $instance name]
    set properties [dict get $instance properties]
    set pins [dict get $instance pins]
    if {[dict exists $instance cell]} {
        set nets {}
        foreach port [dict get $ports [dict get $instance cell]] {
            lappend nets [dict get $pins [lindex $port 0]]
        }
        return "$name [join $nets { }] [dict get $instance cell]"
    }
    dict with properties {}
    switch -- [dict get $instance symbol] {
        npn {
            return "X$name [dict get $pins C] [dict get $pins B] [dict get $pins E] [dict get $pins S]\
                $model Nx=$Nx"
        }
        rppd {
            return "X$name [dict get $pins P] [dict get $pins M] $body $model w=$w l=$l m=$m b=$b"
        }
        cap {
            return "X$name [dict get $pins c0] [dict get $pins c1] $model w=$w l=$l m=$m"
        }
        nmos - pmos {
            return "X$name [dict get $pins D] [dict get $pins G] [dict get $pins S] [dict get $pins B]\
                $model w=$w l=$l ng=$ng m=$m"
        }
    }
    Fail "[dict get $instance symbol] has no SPICE line"
}

# one cell's rows as a subcircuit
proc ::pointbias::emit::Subcircuit {name ports rows cell_ports} {
    set names {}
    foreach port $ports {
        lappend names [lindex $port 0]
    }
    set lines [list ".subckt $name [join $names { }]"]
    foreach row $rows {
        lassign $row title instances
        lappend lines "* $title"
        foreach instance $instances {
            lappend lines [Line $instance $cell_ports]
        }
    }
    lappend lines ".ends"
    return $lines
}

# the top cell with the bias cell's FB and FOLLOW on pins of their own
proc ::pointbias::emit::Broken {cells} {
    variable ports

    # split FB from FOLLOW at the bias cell
    set top {}
    foreach row [dict get $cells driver] {
        lassign $row title instances
        set list {}
        foreach instance $instances {
            if {[dict exists $instance cell] && [dict get $instance cell] eq "driver_bias"} {
                dict set instance pins FB follower_base
                dict set instance pins FOLLOW follower_input
            }
            lappend list $instance
        }
        lappend top [list $title $list]
    }

    # add the two nets to the top's ports
    set cell_ports [dict replace $ports driver_loop [concat [dict get $ports driver] \
        {{follower_base inout right} {follower_input inout right}}]]
    return [dict create top $top ports $cell_ports]
}

# the lines that hold a run to one thread
# ngspice-45 starts two OpenMP threads and does not read OMP_NUM_THREADS.
proc ::pointbias::emit::Threads {} {
    return [list "* one thread a run" "set num_threads = 1" ""]
}

# the replica loop bench
proc ::pointbias::emit::Loop {sizing derived cells header} {
    set broken [Broken $cells]
    set cell_ports [dict get $broken ports]

    set lines [Title "driver replica loop gain" $header]
    lappend lines "" \
        "* driver with the bias cell's FB and FOLLOW apart" \
        "* The bias cell is placed by its own name, so that signoff can put its" \
        "* extraction in its place. tests/emit.test holds this copy to the" \
        "* driver's netlist." \
        {*}[Subcircuit driver_loop [dict get $cell_ports driver_loop] \
            [dict get $broken top] $cell_ports] \
        "" \
        "* device under test" \
        "xdut vcc 0 inp inn outp outn ibias follower_base follower_input driver_loop" \
        "" \
        "* supply and bias reference" \
        "vcc vcc 0 \{vdd\}" \
        [Reference $sizing] \
        "" \
        "* floating 100 ohm source and load" \
        "rsource inp inn 100" \
        "rload outp outn 100" \
        "" \
        "* loop break at the follower's base" \
        "* The inductor closes the loop at dc and opens it from 1 kHz up, and the" \
        "* capacitor puts the injected signal on the follower's base alone." \
        "lbreak follower_base follower_input 1g" \
        "cbreak follower_input injection 1" \
        "vinjection injection 0 dc 0 ac 1" \
        "" \
        "* test current into the replica's collector node, off for the loop gain" \
        "inode 0 follower_base dc 0 ac 0" \
        "" \
        ".control" \
        {*}[Threads] \
        "* operating point of the loop's devices" \
        "op" \
        "let vb_v = v(xdut.vb)" \
        "let replica_ma = @q.xdut.xbias.xqreplica.qnpn13g2\[ic\] * 1000" \
        "let follower_ma = @q.xdut.xbias.xqfollower.qnpn13g2\[ic\] * 1000" \
        {echo "vb_v = $&vb_v"} \
        {echo "replica_ma = $&replica_ma"} \
        {echo "follower_ma = $&follower_ma"} \
        "" \
        "* loop gain, returned over injected" \
        "* pointbias::loop reads this file and finds the crossings." \
        "ac dec 50 1k 20g" \
        "let t = -v(follower_base) / v(follower_input)" \
        {*}[Write_data loop_gain.txt t] \
        "" \
        "* resistance of the replica's collector node, with the loop open" \
        "alter @vinjection\[acmag\] = 0" \
        "alter @inode\[acmag\] = 1" \
        "ac lin 1 1k 1k" \
        "let collector_node_kohm = mag(v(follower_base)) / 1000" \
        {echo "collector_node_kohm = $&collector_node_kohm"} \
        ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# the common-mode stability bench
proc ::pointbias::emit::Cm {sizing derived cells header} {
    set lines [Title "driver common-mode stability" $header]
    lappend lines "" \
        "* device under test" \
        "xdut vcc 0 inp inn outp outn ibias driver" \
        "" \
        "* supply through 1 nH and 0.2 ohm, and bias reference" \
        "* The series impedance stands for the bond wire, so that the block's own" \
        "* decoupling holds VCC at high frequency." \
        "vsupply supply 0 \{vdd\}" \
        "rsupply supply supply_wire 0.2" \
        "lsupply supply_wire vcc 1n" \
        [Reference $sizing] \
        "" \
        "* four 50 ohm ports, ac coupled" \
        "* The two ports of a pair form a 25 ohm common-mode port and a 100 ohm" \
        "* differential one. The blocking capacitors keep the ports off the bias."
    set index 0
    foreach node {inp inn outp outn} {
        incr index
        lappend lines "cport$index $node port$index 1" \
            "vport$index port$index 0 dc 0 ac 1 portnum $index z0 50"
    }
    set vectors {}
    for {set row 1} {$row <= 4} {incr row} {
        for {set column 1} {$column <= 4} {incr column} {
            lappend vectors S_${row}_$column
        }
    }
    lappend lines "" \
        ".control" \
        {*}[Threads] \
        "* four-port S-parameters" \
        "* pointbias::stability reads this file and forms the common-mode two-port." \
        "sp dec 50 100meg 20g" \
        {*}[Write_data cm_sparameters.txt $vectors] \
        ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# the device under test on an ideal supply, with its bias reference
proc ::pointbias::emit::Supplied {sizing} {
    return [list "* device under test" "xdut vcc 0 inp inn outp outn ibias driver" "" \
        "* supply and bias reference" "vcc vcc 0 \{vdd\}" [Reference $sizing]]
}

# the small-signal bench
proc ::pointbias::emit::Ac {sizing derived cells header} {
    set vectors {S_1_1 S_1_2 S_2_1 S_2_2}
    set lines [Title "driver small-signal S-parameters" $header]
    lappend lines "" {*}[Supplied $sizing] \
        "" \
        "* two floating 100 ohm ports" \
        "* Each port lies between the pins of a pair, as an ideal balun would, so" \
        "* it drives and reads the differential mode alone. The cm bench holds the" \
        "* common mode." \
        "vport1 inp inn dc 0 ac 1 portnum 1 z0 100" \
        "vport2 outp outn dc 0 ac 1 portnum 2 z0 100" \
        "" \
        ".control" \
        {*}[Threads] \
        "* S-parameters from 0.1 to 20 GHz" \
        "* A decade sweep to 20g stops at 19.95 GHz, so this one runs on to" \
        "* 20.9 GHz. pointbias::ac takes the least mu from 0.1 to 20 GHz over this" \
        "* sweep and the next." \
        "sp dec 100 100meg 21g" \
        {*}[Write_data ac_wide.txt $vectors] \
        "let wide_points = length(frequency)" \
        {echo "wide_points = $&wide_points"} \
        "" \
        "* S-parameters over the input band in 10 MHz steps" \
        "* The step puts a point on 2.4 GHz exactly." \
        "sp lin 151 1.5g 3g" \
        {*}[Write_data ac_band.txt $vectors] \
        "let band_points = length(frequency)" \
        {echo "band_points = $&band_points"} \
        ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# the noise bench
proc ::pointbias::emit::Noise {sizing derived cells header} {
    set lines [Title "driver noise figure" $header]
    lappend lines "" {*}[Supplied $sizing] \
        "" \
        "* floating 100 ohm source and load, both noiseless" \
        "* pointbias::noise adds the source's noise at 290 K itself, so the" \
        "* figure does not follow the corner's temperature. The load's noise is" \
        "* no part of the block's." \
        "vsource source inn dc 0 ac 1" \
        "rsource source inp 100 noisy=0" \
        "rload outp outn 100 noisy=0" \
        "" \
        ".control" \
        {*}[Threads] \
        "* input-referred noise at 2.4 GHz" \
        "noise v(outp,outn) vsource lin 1 2.4g 2.4g" \
        "setplot noise1" \
        {*}[Write_data noise_spectrum.txt {inoise_spectrum onoise_spectrum}] \
        "let noise_points = length(frequency)" \
        {echo "noise_points = $&noise_points"} \
        ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# the floating 100 ohm source and load of the large-signal benches
proc ::pointbias::emit::Source_and_load {tone} {
    return [list "* floating 100 ohm source and load" "edrive source inn $tone 0 1" \
        "rsource source inp 100" "rload outp outn 100"]
}

# the search vectors of a large-signal bench, each at its start value
proc ::pointbias::emit::Search_vectors {starts {note {}}} {
    set lines [list "* search vectors" \
        "* They are made before the first analysis. A vector made after one" \
        "* belongs to its plot and is not found once the next analysis runs."]
    if {$note ne ""} {
        lappend lines "* $note"
    }
    foreach {name start} [concat {gain 0 amplitude 0 amplitude_v 0 drive_dbm 0 pout_dbm 0} $starts] {
        lappend lines "let $name = $start"
    }
    return $lines
}

# the small-signal gain of a large-signal bench, from source to load
proc ::pointbias::emit::Small_signal {title frequency} {
    return [list "* $title" \
        "ac lin 1 [Frequency $frequency] [Frequency $frequency]" \
        "let gain = abs(2 * (v(outp) - v(outn)) / (v(source) - v(inn)))" \
        "let gain_ac_db = 20 * log10(gain)" \
        {echo "gain_ac_db = $&gain_ac_db"} \
        ""]
}

# the source set to the amplitude and its drive read back, inside a loop
proc ::pointbias::emit::Drive {} {
    return [list "  alter edrive gain = \$&amplitude" \
        "" \
        "  * read the drive back, since the substitution passes six digits" \
        "  let amplitude_v = @edrive\[gain\]" \
        "  let drive_dbm = 10 * log10(amplitude_v^2 / 0.8)"]
}

# the two-tone bench
proc ::pointbias::emit::Twotone {sizing derived cells header} {
    return [Two_tones [Title "driver two-tone intermodulation" $header] [Supplied $sizing] {}]
}

# the two-tone study with VB and VCAS held by ideal sources
# The bias cell is left out of the driver's top cell, and two sources hold
# VB and VCAS at the rest voltages of a whole driver beside it, which is
# not driven.
proc ::pointbias::emit::Twotone_ideal_vb {sizing derived cells header} {
    variable ports
    set placed {}
    foreach row [Top $sizing $derived] {
        foreach instance [lindex $row 1] {
            if {[dict get $instance name] ne "xbias"} {
                lappend placed [Line $instance $ports]
            }
        }
    }
    set circuit [list "* the driver's top cell without its bias cell" {*}$placed \
        "" \
        "* ideal VB and VCAS, set from the reference driver" \
        "vb vb 0 dc 0" \
        "vcas vcas 0 dc 0" \
        "" \
        "* reference driver at rest, with its source and load" \
        "xreference vcc 0 reference_inp reference_inn reference_outp reference_outn ibias driver" \
        "rreference_source reference_inp reference_inn 100" \
        "rreference_load reference_outp reference_outn 100" \
        "" \
        "* supply and bias reference" \
        "vcc vcc 0 \{vdd\}" \
        [Reference $sizing]]
    set setup [list "* rest voltages of the reference driver" \
        "op" \
        "let vb_v = v(xreference.vb)" \
        "let vcas_v = v(xreference.vcas)" \
        {echo "vb_v = $&vb_v"} \
        {echo "vcas_v = $&vcas_v"} \
        "alter vb dc = \$&vb_v" \
        "alter vcas dc = \$&vcas_v" \
        ""]
    return [Two_tones [Title "driver two-tone intermodulation with an ideal VB" $header] $circuit $setup]
}

# a two-tone bench around a circuit on the nets inp, inn, outp and outn
proc ::pointbias::emit::Two_tones {title circuit setup} {
    variable twotone
    lassign [dict get $twotone tones] low high
    set beat [dict get $twotone beat]
    set points [dict get $twotone points]
    set settling [dict get $twotone settling]

    # grid in ps, exact in binary for a beat of 25 ns and 8192 points
    set step [expr {$beat * 1e12 / $points}]
    set start [expr {($settling - 1) * $beat * 1e12}]
    set stop [expr {($settling + 1) * $beat * 1e12 - $step}]
    set tran [format "tran %.15gp %.15gp %.15gp %.15gp" $step $stop $start $step]

    # bins of the tones and products
    set spacing [expr {1.0 / $beat}]
    set lower [expr {round($low / $spacing)}]
    set upper [expr {round($high / $spacing)}]
    set last [expr {$points - 1}]

    set lines $title
    lappend lines "" {*}$circuit \
        "" \
        "* output power per tone, in dBm into the 100 ohm load" \
        ".param tone_dbm = -5" \
        ".csparam target_dbm = \{tone_dbm\}" \
        "" \
        "* two unit tones" \
        "* They drive a controlled source whose gain the control block sets from" \
        "* the ac gain. An alter of the tones themselves would round their" \
        "* frequencies to six digits." \
        "vtone1 tone1 0 dc 0 ac 1 sin(0 1 [Frequency $low])" \
        "vtone2 tone2 tone1 dc 0 sin(0 1 [Frequency $high])" \
        "" \
        {*}[Source_and_load tone2] \
        "" \
        ".control" \
        {*}[Threads] \
        {*}[Search_vectors {missed_db 0 transients 0}] \
        "" \
        {*}$setup \
        {*}[Small_signal "small-signal gain at the lower tone" $low] \
        "* drive for the target at the small-signal gain" \
        "* A tone of P watts in 100 ohm has a peak of sqrt(200 P) volts, and the" \
        "* source needs 2 / gain of it." \
        "let amplitude = 2 * sqrt(0.2 * 10^(target_dbm / 10)) / gain" \
        "" \
        "* one transient, and a second at a corrected drive" \
        "* The second runs only when the tones land more than 0.25 dB from the" \
        "* target. pointbias::spectrum refers IMD3 to the target." \
        "set specwindow = none" \
        "while transients < 2" \
        {*}[Drive] \
        "  $tran" \
        "  let transients = transients + 1" \
        "" \
        "  * split the grid into the settling beat and the final beat" \
        "  linearize v(outp) v(outn)" \
        "  set beats = \$curplot" \
        "  let vout = v(outp) - v(outn)" \
        "  let settling_time = time\[0,$last\]" \
        "  let settling_vout = vout\[0,$last\]" \
        "  let final_time = time\[$points,[expr {2 * $points - 1}]\]" \
        "  let final_vout = vout\[$points,[expr {2 * $points - 1}]\]" \
        "" \
        "  * spectrum of the settling beat" \
        "  setplot new" \
        "  let time = \{\$beats\}.settling_time" \
        "  let vout = \{\$beats\}.settling_vout" \
        "  setscale time" \
        "  fft vout" \
        "  let magnitude = abs(vout)" \
        {*}[lmap line [Write_data twotone_settling.txt magnitude] {string cat "  " $line}] \
        "" \
        "  * waveform and spectrum of the final beat" \
        "  setplot new" \
        "  let time = \{\$beats\}.final_time" \
        "  let vout = \{\$beats\}.final_vout" \
        "  setscale time" \
        "" \
        "  * Write the waveform with no header, as pointbias::dft reads it." \
        "  set wr_singlescale" \
        "  unset wr_vecnames" \
        "  option numdgt=7" \
        "  wrdata twotone_wave.txt vout" \
        "  fft vout" \
        "  let magnitude = abs(vout)" \
        {*}[lmap line [Write_data twotone_spectrum.txt magnitude] {string cat "  " $line}] \
        "" \
        "  * tone power, the mean of both tones in dB" \
        [format "  let pout_dbm = 5 * log10(magnitude\[%d\]^2 * magnitude\[%d\]^2 / 0.04)" $lower $upper] \
        "  let missed_db = target_dbm - pout_dbm" \
        "  if abs(missed_db) <= 0.25" \
        "    break" \
        "  end" \
        "  let amplitude = amplitude * 10^(missed_db / 20)" \
        "end" \
        "" \
        "* drive and target" \
        {echo "drive_dbm = $&drive_dbm"} \
        {echo "transients = $&transients"} \
        {echo "target_dbm $&target_dbm" > twotone_target.txt} \
        ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# every npn13G2 of the driver, with its collector-emitter voltage
# Returns a list of {path expression}. A device with both terminals on
# ground gets a vector as long as the run's, since a bare 0 would be a
# single value.
proc ::pointbias::emit::Collectors {cells} {
    variable bench_nets
    set result {}
    foreach device [Flatten $cells driver $bench_nets xdut {}] {
        lassign $device path symbol nodes
        if {$symbol ne "npn"} {
            continue
        }
        set collector [Node [dict get $nodes C]]
        set emitter [Node [dict get $nodes E]]
        if {$collector eq "0" && $emitter eq "0"} {
            lappend result [list $path "0 * time"]
        } else {
            lappend result [list $path "$collector - $emitter"]
        }
    }
    return $result
}

# the compression bench
proc ::pointbias::emit::P1db {sizing derived cells header} {
    variable p1db
    variable p1db_search
    set tone [dict get $p1db tone]
    set points [dict get $p1db points]
    set periods [dict get $p1db periods]
    dict with p1db_search {}

    # two windows of whole periods on a uniform grid, in ps
    set step [expr {1e12 / $tone / $points}]
    set window [expr {$points * $periods}]
    set begin [expr {[dict get $p1db start] * 1e12}]
    set stop [expr {$begin + (2 * $window - 1) * $step}]
    set tran [format "tran %.12gp %.12gp %.12gp %.12gp" $step $stop $begin $step]
    set settling "0,[expr {$window - 1}]"
    set final "$window,[expr {2 * $window - 1}]"
    set devices [Collectors $cells]

    set lines [Title "driver output compression" $header]
    lappend lines "" {*}[Supplied $sizing] \
        "" \
        "* one unit tone" \
        "* It drives a controlled source whose gain the control block sets from" \
        "* the ac gain. An alter of the tone itself would round its frequency to" \
        "* six digits." \
        "vtone tone 0 dc 0 ac 1 sin(0 1 [Frequency $tone])" \
        "" \
        {*}[Source_and_load tone] \
        "" \
        ".control" \
        {*}[Threads] \
        {*}[Search_vectors [list reference_gain 0 compression 0 steps 0 coarse 0 phase 0 direction 0 \
            level $reference low_level $reference low_compression 0 high_level 0 high_compression 0 \
            bracketed 0 queued 0 next_level 0 chosen 0 fraction 0 estimate 0 done 0] \
            "A level is the output power at the small-signal gain, in dBm."] \
        "" \
        {*}[Small_signal "small-signal gain" $tone] \
        "* name every npn13G2 for pointbias::compression"
    set index 0
    foreach device $devices {
        set redirect [expr {$index == 0 ? ">" : ">>"}]
        lappend lines "echo \"npn [incr index] [lindex $device 0]\" $redirect p1db_devices.txt"
    }
    lappend lines {echo "steps" > p1db_steps.txt} \
        "" \
        "* one transient a step, from a reference step to the 1 dB point" \
        "* The reference step sits 20 dB under the coarse start and sets the" \
        "* gain against which each step's compression is taken. Coarse steps of" \
        "* 3 dB run until the compression crosses 1 dB, and pairs of fine steps" \
        "* then close in on it from the estimate." \
        "while steps < $limit" \
        "  let amplitude = 2 * sqrt(0.2 * 10^(level / 10)) / gain" \
        {*}[Drive] \
        "  $tran" \
        "  let steps = steps + 1" \
        "  linearize" \
        "" \
        "  * fundamental of each window by correlation over whole periods" \
        "  let vout = v(outp) - v(outn)" \
        "  let in_phase = vout * cos(2 * pi * [Frequency $tone] * time)" \
        "  let quadrature = vout * sin(2 * pi * [Frequency $tone] * time)" \
        "  let settling_amplitude = 2 * sqrt(mean(in_phase\[$settling\])^2 + mean(quadrature\[$settling\])^2)" \
        "  let final_amplitude = 2 * sqrt(mean(in_phase\[$final\])^2 + mean(quadrature\[$final\])^2)" \
        "  let settling_pout_dbm = 10 * log10(settling_amplitude^2 / 0.2)" \
        "  let pout_dbm = 10 * log10(final_amplitude^2 / 0.2)" \
        "" \
        "  * average VCC current of each window" \
        "  let idd = -i(vcc)" \
        "  let settling_idd_ma = 1000 * mean(idd\[$settling\])" \
        "  let idd_ma = 1000 * mean(idd\[$final\])" \
        "" \
        "  * peak collector-emitter voltage of every npn13G2 over the final window"
    set row "step \$&steps level \$&level drive_dbm \$&drive_dbm pout_dbm \$&pout_dbm\
        settling_pout_dbm \$&settling_pout_dbm idd_ma \$&idd_ma settling_idd_ma \$&settling_idd_ma"
    set index 0
    foreach device $devices {
        incr index
        lappend lines "  let vce = [lindex $device 1]" "  let vce_$index = vecmax(vce\[$final\])"
        append row " vce_$index \$&vce_$index"
    }
    lappend lines "  echo \"$row\" >> p1db_steps.txt" \
        "" \
        "  * compression against the reference step" \
        "  if steps = 1" \
        "    let reference_gain = pout_dbm - drive_dbm" \
        "  end" \
        "  let compression = reference_gain - (pout_dbm - drive_dbm)" \
        "" \
        "  * narrow the bracket around 1 dB" \
        "  if compression >= 1" \
        "    if bracketed = 0 | level < high_level" \
        "      let high_level = level" \
        "      let high_compression = compression" \
        "      let bracketed = 1" \
        "    end" \
        "  else" \
        "    if level > low_level" \
        "      let low_level = level" \
        "      let low_compression = compression" \
        "    end" \
        "  end" \
        "" \
        "  * go from the reference to the coarse start" \
        "  let chosen = 0" \
        "  if phase = 0" \
        "    let phase = 1" \
        "    let level = $start" \
        "    let chosen = 1" \
        "  end" \
        "" \
        "  * take coarse steps up, or down when the start is already compressed" \
        "  if phase = 1 & chosen = 0" \
        "    let coarse = coarse + 1" \
        "    if coarse = 1" \
        "      let direction = 1" \
        "      if compression >= 1" \
        "        let direction = -1" \
        "      end" \
        "    end" \
        "    if (direction > 0 & compression >= 1) | (direction < 0 & compression < 1)" \
        "      let phase = 2" \
        "    else" \
        "      let level = level + $coarse * direction" \
        "      let chosen = 1" \
        "      if coarse >= $coarse_count | level <= $reference" \
        "        echo \"error: no 1 dB of compression between the coarse steps, \$&compression dB at \$&drive_dbm dBm of drive after \$&steps steps\"" \
        "        quit 1" \
        "      end" \
        "    end" \
        "  end" \
        "" \
        "  * stop once the bracket is one fine step wide" \
        "  if phase = 2 & chosen = 0" \
        "    if high_level - low_level <= $gap" \
        "      let done = 1" \
        "      break" \
        "    end" \
        "" \
        "    * take the second step of a pair that still lies inside" \
        "    if queued = 1" \
        "      let queued = 0" \
        "      if next_level > low_level + 0.001 & next_level < high_level - 0.001" \
        "        let level = next_level" \
        "        let chosen = 1" \
        "      end" \
        "    end" \
        "" \
        "    * estimate the crossing and place a pair around it" \
        "    * Compression at third order grows as the drive power, so its log is" \
        "    * near linear in dB of drive and a linear estimate falls short." \
        "    if chosen = 0" \
        "      let fraction = (1 - low_compression) / (high_compression - low_compression)" \
        "      if low_compression > 0" \
        "        let fraction = ln(1 / low_compression) / ln(high_compression / low_compression)" \
        "      end" \
        "      let estimate = low_level + fraction * (high_level - low_level)" \
        [format "      let level = estimate - %g" [expr {$fine / 2}]] \
        [format "      let next_level = estimate + %g" [expr {$fine / 2}]] \
        "      let queued = 1" \
        "" \
        "      * go straight to the upper step when the lower falls outside" \
        "      if level <= low_level + 0.001" \
        "        let level = next_level" \
        "        let queued = 0" \
        "      end" \
        "    end" \
        "  end" \
        "end" \
        "" \
        "* fail a search that ran out of steps" \
        "if done = 0" \
        "  echo \"error: 1 dB of compression still lies between the levels \$&low_level and \$&high_level dBm after \$&steps steps\"" \
        "  quit 1" \
        "end" \
        {echo "steps = $&steps"} \
        ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# the start-up bench
proc ::pointbias::emit::Startup {sizing derived cells header} {
    variable bench_nets
    variable ramp
    set devices {}
    foreach device [Flatten $cells driver $bench_nets xdut {}] {
        if {[lindex $device 1] eq "npn"} {
            lappend devices $device
        }
    }
    lassign $ramp ramp_ns stop step

    set lines [Title "driver start-up" $header]
    lappend lines "" \
        "* supply ramp time in ns" \
        ".param ramp_ns = $ramp_ns" \
        ".csparam ramp_end = \{ramp_ns * 1e-9\}" \
        "" \
        "* device under test" \
        "xdut vcc 0 inp inn outp outn ibias driver" \
        "" \
        "* supply ramp and bias reference" \
        "* The operating point takes the dc value, and the transient the ramp from" \
        "* 0 V, with the reference current applied throughout." \
        "vcc vcc 0 dc \{vdd\} pwl(0 0 \{ramp_ns * 1e-9\} \{vdd\})" \
        [Reference $sizing] \
        "" \
        "* floating 100 ohm source and load" \
        "rsource inp inn 100" \
        "rload outp outn 100" \
        "" \
        ".control" \
        {*}[Threads] \
        "* operating point at the full supply" \
        "* pointbias::startup reads this file with the waveforms." \
        "op" \
        "let vb_op = v(xdut.vb)" \
        "let core_op = [Core_current]" \
        {echo "ramp_end $&ramp_end" > startup_point.txt} \
        {echo "vb $&vb_op" >> startup_point.txt} \
        {echo "core $&core_op" >> startup_point.txt}
    set index 0
    foreach device $devices {
        lappend lines "echo \"npn [incr index] [lindex $device 0]\" >> startup_point.txt"
    }
    lappend lines "" \
        "* ramp from zero" \
        "save all @q.xdut.xcore.xq2_p.qnpn13g2\[ic\] @q.xdut.xcore.xq2_n.qnpn13g2\[ic\]" \
        "let step = ramp_end / 50" \
        "if step > [format %g $step]" \
        "  let step = [format %g $step]" \
        "end" \
        "tran \$&step [Time $stop] 0 \$&step" \
        "let vcc = v(vcc)" \
        "let vb = v(xdut.vb)" \
        "let core = [Core_current]" \
        "let idd = -i(vcc)"
    set vectors {vcc vb core idd}
    set index 0
    foreach device $devices {
        set nodes [lindex $device 2]
        set name vce_[incr index]
        set collector [Node [dict get $nodes C]]
        set emitter [Node [dict get $nodes E]]

        # Give a device with both terminals on ground a vector as long as the
        # run's, since a bare 0 would be a single value.
        if {$collector eq "0" && $emitter eq "0"} {
            lappend lines "let $name = 0 * time"
        } else {
            lappend lines "let $name = $collector - $emitter"
        }
        lappend vectors $name
    }
    lappend lines {*}[Write_data startup_wave.txt $vectors] ".endc" "" ".end"
    return "[join $lines \n]\n"
}

# a time in SPICE notation, such as 1u
proc ::pointbias::emit::Time {seconds} {
    foreach {scale suffix} {1e-6 u 1e-9 n} {
        set count [expr {$seconds / $scale}]
        if {abs($count - round($count)) < 1e-9 && round($count) >= 1} {
            return "[expr {round($count)}]$suffix"
        }
    }
    return [format %g $seconds]
}

# a frequency in SPICE notation, such as 2.44g
proc ::pointbias::emit::Frequency {hertz} {
    return "[format %.9g [expr {$hertz / 1e9}]]g"
}

# every bench, by name
proc ::pointbias::emit::benches {sizing derived cells header} {
    variable benches
    set result [dict create]
    dict for {name entry} $benches {
        set writer [lindex $entry 0]
        dict set result $name [$writer $sizing $derived $cells $header]
    }
    return $result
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
    variable benches
    set result {design/driver_core/driver_core.sym design/driver_core/driver_core.sch
                design/driver_bias/driver_bias.sym design/driver_bias/driver_bias.sch
                design/driver/driver.sym design/driver/driver.sch}
    dict for {name entry} $benches {
        lappend result bench/[lindex $entry 1]
    }
    return $result
}

# read a sizing file and write the schematics, symbols and benches
proc ::pointbias::emit::write {path folder} {
    variable kit_symbols
    variable ports
    variable benches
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

    # benches
    dict for {name text} [benches $sizing $derived $cells $header] {
        Save [file join $folder bench [lindex [dict get $benches $name] 1]] $text
    }
    return $derived
}
