# ngspice batch runs

package require Tcl 8.6
package provide pointbias::spice 0.1

namespace eval ::pointbias::spice {
    namespace export run run_parallel run_commands cores version figures wrdata program kit_root value decimal log_errors statements subckt_ports rows instance run_folder
    variable scales {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
}

# check for a plain decimal number, never inf, nan or hex
proc ::pointbias::spice::decimal {text} {
    return [regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
}

# read one finite decimal of a measured file, or raise the caller's code
proc ::pointbias::spice::finite {where label text code} {
    if {![decimal $text]} {
        error "$where: $label is '$text', not a number" {} $code
    }

    # Refuse a decimal too large for a double, which Tcl reads as Inf.
    set value [expr {double($text)}]
    if {!($value > -Inf && $value < Inf)} {
        error "$where: $label is '$text', not a finite number" {} $code
    }
    return $value
}

# check that a bench's run folder exists, or raise the caller's code
proc ::pointbias::spice::run_folder {folder code} {
    if {![file exists $folder]} {
        error "$folder: run folder not found" {} $code
    }
    if {![file isdirectory $folder]} {
        error "$folder: not a folder" {} $code
    }
}

# check an instance name of a device list, or raise the caller's code
#
# Seen is the name of the caller's dict from each name, lower case, to its
# line. A name with = in it is refused, because the sign-off tool takes
# every 'name = number' line of a log as a figure. Names are compared
# without case, as SPICE does.
proc ::pointbias::spice::instance {where name seen number code} {
    upvar 1 $seen lines
    if {[string first = $name] >= 0} {
        error "$where: instance name '$name' holds '=', which the log would read as a figure" {} $code
    }
    set key [string tolower $name]
    if {[dict exists $lines $key]} {
        error "$where: instance $name is on line [dict get $lines $key] already" {} $code
    }
    dict set lines $key $number
}

# read a measured file into lines, or raise the caller's code
proc ::pointbias::spice::lines {path what code} {
    if {![file exists $path]} {
        error "$path: $what file not found" {} $code
    }
    if {![file isfile $path]} {
        error "$path: not a file" {} $code
    }
    if {[catch {open $path r} channel options]} {
        error "$path: cannot be read ([lindex [dict get $options -errorcode] end])" {} $code
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# the first line of a file that holds a field, as {number fields}
proc ::pointbias::spice::header {path lines code} {
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            return [list $number $fields]
        }
    }
    error "$path: the file is empty" {} $code
}

# the rows after a header, as {number fields}, each with count fields
# shape names the row in the error, such as 'FREQUENCY REAL IMAGINARY', in
# place of the count of numbers.
proc ::pointbias::spice::rows {path lines header_line count code {shape ""}} {
    set rows {}
    set number $header_line
    foreach line [lrange $lines $header_line end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $count} {
            if {$shape ne ""} {
                error "$path line $number: expected the row '$shape', got '[join $fields]'" {} $code
            }
            error "$path line $number: expected $count numbers, got [llength $fields]" {} $code
        }
        lappend rows [list $number $fields]
    }
    return $rows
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

# version name of the ngspice on PATH, such as ngspice-45
proc ::pointbias::spice::version {} {
    set text [exec [program ngspice] -v]
    if {![regexp {\m(ngspice-[0-9][0-9A-Za-z.+-]*)} $text -> name]} {
        error "ngspice -v printed no version: [string range $text 0 200]" {} {POINTBIAS SPICE}
    }
    return $name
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
        if {![decimal $value]} {
            error "$log line $number: value '$value' of $name is not a number" {} {POINTBIAS SPICE}
        }
        finite "$log line $number" "value of $name" $value {POINTBIAS SPICE}
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "$log: the run printed no 'name = value' line" {} {POINTBIAS SPICE}
    }
    return $result
}

# read the statements of a netlist, continuation lines joined
#
# Returns a list of line number and text, one a statement, with comment and
# blank lines left out. The line number is that of the statement's first line.
proc ::pointbias::spice::statements {path} {
    if {![file isfile $path]} {
        error "$path: netlist not found" {} {POINTBIAS SPICE}
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set statements {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]

        # skip comments and blank lines
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }

        # join a continuation to its statement
        if {[string index $text 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path line $number: expected a statement before the continuation line" \
                    {} {POINTBIAS SPICE}
            }
            lassign [lindex $statements end] first joined
            lset statements end [list $first "$joined [string range $text 1 end]"]
            continue
        }
        lappend statements [list $number $text]
    }
    return $statements
}

# read the ports of the one .subckt NAME of a netlist, or raise the caller's code
proc ::pointbias::spice::subckt_ports {path name code} {
    if {![file isfile $path]} {
        error "$path: netlist not found" {} $code
    }

    # collect the ports of each definition
    set found {}
    foreach statement [statements $path] {
        set fields [regexp -all -inline {\S+} [lindex $statement 1]]
        if {![string equal -nocase [lindex $fields 0] .subckt]
                || ![string equal -nocase [lindex $fields 1] $name]} {
            continue
        }
        set names {}
        foreach field [lrange $fields 2 end] {
            if {[string match *=* $field] || [string equal -nocase $field params:]} {
                break
            }
            lappend names $field
        }
        lappend found $names
    }

    # require exactly one
    if {[llength $found] == 0} {
        error "$path: no .subckt $name" {} $code
    }
    if {[llength $found] > 1} {
        error "$path: .subckt $name is defined [llength $found] times, expected once" {} $code
    }
    return [lindex $found 0]
}

# two columns of numbers written by wrdata
proc ::pointbias::spice::wrdata {path what} {
    # open the file
    set lines [lines $path wrdata {POINTBIAS SPICE}]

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

# write a deck into an empty run folder
#
# The folder is emptied first so that no old log is read. Extra files are a
# dict of name and text, written beside the deck.
proc ::pointbias::spice::fill {folder deck {files {}}} {
    set init [file join [kit_root] libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "$init not found" {} {POINTBIAS SPICE}
    }
    file delete -force $folder
    file mkdir $folder
    file copy $init $folder

    # hold ngspice to one thread
    # ngspice-45 starts two OpenMP threads and does not read OMP_NUM_THREADS,
    # so the copied .spiceinit sets its own count.
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "\n* one thread a run, set by pointbias\nset num_threads = 1"
    close $channel
    dict set files deck.cir $deck
    dict for {name text} $files {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
}

# command line of one batch run on one thread
# ngspice buffers its standard output and not its errors, so in one file a
# note such as 'Starting dynamic gmin stepping' can land inside a figure's
# line. The output goes to ngspice.log and the errors to ngspice.err.
proc ::pointbias::spice::command {folder} {
    return [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        sh -c {cd "$1" && exec "$2" -b deck.cir > ngspice.log 2> ngspice.err} \
        sh $folder [program ngspice]]
}

# turn a run's exit into figures or an error
#
# ngspice can exit 0 after an error in the control block, so the log is
# searched for error lines as well.
proc ::pointbias::spice::outcome {folder status message options} {
    set log [file join $folder ngspice.log]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2], see $log" {} {POINTBIAS SPICE}
        }
        return -options $options $message
    }
    if {![file isfile $log]} {
        error "$log: log not found" {} {POINTBIAS SPICE}
    }
    set errors [log_errors $folder]
    if {[llength $errors] > 0} {
        error "ngspice reported '[lindex $errors 0]', see $log" {} {POINTBIAS SPICE}
    }
    return [figures $log]
}

# collect the error lines of a run's output and errors
# A run with neither file has none, and the caller reports the missing log.
proc ::pointbias::spice::log_errors {folder} {
    set errors {}
    foreach name {ngspice.log ngspice.err} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            continue
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error\y} $line]} {
                lappend errors [string trim $line]
            }
        }
    }
    return $errors
}

# write a deck into an empty run folder and simulate it
proc ::pointbias::spice::run {folder deck {files {}}} {
    set command [command $folder]
    fill $folder $deck $files
    set status [catch {exec {*}$command} message options]
    return [outcome $folder $status $message $options]
}

# number of cores of this machine
proc ::pointbias::spice::cores {} {
    set text [exec [program nproc]]
    if {![regexp {^[0-9]+$} $text] || $text < 1} {
        error "nproc printed '$text', not a number of cores" {} {POINTBIAS SPICE}
    }
    return $text
}

# run command lines side by side, at most workers at a time
#
# Each command writes its own output where it needs it, since its standard
# output is read and dropped. Returns one list a command, in the order of
# the commands, of the catch status, message and options of closing its
# pipe, so a failed command does not stop the others.
proc ::pointbias::spice::run_commands {commands workers} {
    variable ended
    if {![regexp {^[0-9]+$} $workers] || $workers < 1} {
        error "workers must be a whole number of 1 or more, got '$workers'" {} {POINTBIAS SPICE}
    }
    set count [llength $commands]
    set outcomes [lrepeat $count {}]
    set running [dict create]
    set next 0
    set ended {}

    while {$next < $count || [dict size $running] > 0} {
        # start commands while a worker is free
        while {$next < $count && [dict size $running] < $workers} {
            if {[catch {open |[lindex $commands $next] r} channel options]} {
                lset outcomes $next [list 1 $channel $options]
            } else {
                fconfigure $channel -blocking 0
                fileevent $channel readable [list ::pointbias::spice::Ended $channel]
                dict set running $channel $next
            }
            incr next
        }
        if {[dict size $running] == 0} {
            continue
        }

        # collect every command that has ended
        vwait ::pointbias::spice::ended
        foreach channel $ended {
            set index [dict get $running $channel]
            dict unset running $channel
            fconfigure $channel -blocking 1
            set status [catch {close $channel} message options]
            lset outcomes $index [list $status $message $options]
        }
        set ended {}
    }
    return $outcomes
}

# run decks side by side, at most workers at a time
#
# Each job is a list of folder, deck and files as run takes them. Returns
# one list of catch code and result a job, in the order of the jobs, so a
# failed run does not stop the others.
proc ::pointbias::spice::run_parallel {jobs workers} {
    if {![regexp {^[0-9]+$} $workers] || $workers < 1} {
        error "workers must be a whole number of 1 or more, got '$workers'" {} {POINTBIAS SPICE}
    }

    # fill every run folder, and keep a failure as that job's outcome
    set outcomes {}
    set commands {}
    set started {}
    foreach job $jobs {
        lassign $job folder deck files
        if {[catch {
            set command [command $folder]
            fill $folder $deck $files
        } message]} {
            lappend outcomes [list 1 $message]
            continue
        }
        lappend outcomes {}
        lappend commands $command
        lappend started [list [expr {[llength $outcomes] - 1}] $folder]
    }

    # run them and read each run's figures
    foreach run [run_commands $commands $workers] item $started {
        lassign $run status message options
        lassign $item index folder
        set status [catch {outcome $folder $status $message $options} result]
        lset outcomes $index [list $status $result]
    }
    return $outcomes
}

# note a run whose pipe has closed
proc ::pointbias::spice::Ended {channel} {
    variable ended
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend ended $channel
    }
}
