# ngspice batch runs

package require Tcl 8.6
package provide pointbias::spice 0.1

namespace eval ::pointbias::spice {
    namespace export run figures wrdata program kit_root value decimal
    variable scales {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
}

# check for a plain decimal number, never inf, nan or hex
proc ::pointbias::spice::decimal {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# read a number in SPICE notation, such as 2.4g or 25n
proc ::pointbias::spice::value {text} {
    variable scales

    # split the digits, the exponent and the scale
    set text [string trim $text]
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:[eE]([+-]?[0-9]+))?(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> digits exponent scale]} {
        error "'$text' is not a number in SPICE notation" {} {POINTBIAS SPICE}
    }

    # Adding the scale to the exponent keeps 25n exact, where 25 * 1e-9
    # would round.
    if {$exponent eq ""} {
        set exponent 0
    }
    if {$scale ne ""} {
        set exponent [expr {[scan $exponent %d] + [dict get $scales [string tolower $scale]]}]
    }
    return [expr {double("${digits}e$exponent")}]
}

# find a program on PATH
proc ::pointbias::spice::program {name} {
    set path [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}]
    foreach directory [split $path :] {
        if {$directory eq ""} {
            continue
        }
        set candidate [file join $directory $name]
        if {[file isfile $candidate] && [file executable $candidate]} {
            return $candidate
        }
    }
    error "$name not found on PATH" {} {POINTBIAS SPICE}
}

# locate a kit under PDK_ROOT
proc ::pointbias::spice::kit_root {{kit ihp-sg13g2}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; set it to the folder that holds $kit" {} {POINTBIAS SPICE}
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "unknown kit '$kit': $root is not a folder" {} {POINTBIAS SPICE}
    }
    return $root
}

# read the name = value lines of a log
proc ::pointbias::spice::figures {log} {
    if {![file isfile $log]} {
        error "$log: log not found" {} {POINTBIAS SPICE}
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$log line $number: value '$value' of $name is not a number" {} {POINTBIAS SPICE}
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "$log: the run printed no 'name = value' line" {} {POINTBIAS SPICE}
    }
    return $result
}

# two columns of numbers written by wrdata
proc ::pointbias::spice::wrdata {path what} {
    # open the file
    if {![file isfile $path]} {
        error "$path: wrdata file not found" {} {POINTBIAS SPICE}
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # read one sample a line
    set samples {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 || ![::pointbias::spice::decimal [lindex $fields 0]]
                || ![::pointbias::spice::decimal [lindex $fields 1]]} {
            error "$path line $line_number: expected $what, got '[string trim $line]'" \
                {} {POINTBIAS SPICE}
        }
        lappend samples [list [expr {double([lindex $fields 0])}] \
            [expr {double([lindex $fields 1])}]]
    }
    if {[llength $samples] == 0} {
        error "$path: no samples" {} {POINTBIAS SPICE}
    }
    return $samples
}

# write a deck into an empty run folder and simulate it
#
# The folder is emptied first so that no old log is read. Extra files are a
# dict of name and text, written beside the deck.
proc ::pointbias::spice::run {folder deck {files {}}} {
    set ngspice [program ngspice]
    set init [file join [kit_root] libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "$init not found" {} {POINTBIAS SPICE}
    }

    # fill the run folder
    file delete -force $folder
    file mkdir $folder
    file copy $init $folder
    dict set files deck.cir $deck
    dict for {name text} $files {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }

    # run on one thread; a failing run names its log
    set log [file join $folder ngspice.log]
    set status [catch {
        exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
            sh -c {cd "$1" && exec "$2" -b deck.cir} sh $folder $ngspice \
            >& $log
    } message options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2], see $log" {} {POINTBIAS SPICE}
        }
        return -options $options $message
    }

    # ngspice can exit 0 after an error in the control block
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y} $line]} {
            error "ngspice reported '[string trim $line]', see $log" {} {POINTBIAS SPICE}
        }
    }
    return [figures $log]
}
