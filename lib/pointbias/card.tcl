# Kit model cards

package require Tcl 8.6
package require pointbias::spice 0.1
package provide pointbias::card 0.1

namespace eval ::pointbias::card {
    namespace export hbt resistor library parse evaluate parameters model r3_cmc \
        stated_temperature temperature_range resistor_minimum

    variable corners {typ bcs wcs}
    variable resistors {rppd rsil rhigh}

    # SPICE scale suffixes as powers of ten, longest first
    variable suffixes {meg 6 f -15 p -12 n -9 u -6 m -3 k 3 g 9 t 12}

    # r3_cmc terms that set the zero-bias resistance, with the model's defaults
    variable r3_terms {
        tnom 27.0 scale 1.0 shrink 0.0 tminclip -100.0 tmaxclip 500.0
        rsh 100.0 xw 0.0 nwxw 0.0 wexw 0.0 fdrw 1.0 fdxwinf 0.0 xl 0.0 xlw 0.0
        dfinf 0.01 dfw 0.0 dfl 0.0 dfwl 0.0 sw_dfgeo 1.0
        dp 2.0 dpw 0.0 dpwe 0.5 dpl 0.0 dple 2.0 dpwl 0.0 tc1dp 0.0 tc2dp 0.0
        rc 0.0 rcw 0.0
        tc1 0.0 tc2 0.0 tc1l 0.0 tc2l 0.0 tc1w 0.0 tc2w 0.0 tc1wl 0.0 tc2wl 0.0
        tc1rc 0.0 tc2rc 0.0 sw_lin 0.0
        sw_accpo 0.0 sw_mman 0.0 nsig_rsh 0.0 nsig_w 0.0 nsig_l 0.0 ats 0.0 atsl 0.0
    }

    # r3_cmc terms that the function supports only at their default
    variable r3_fixed {sw_accpo sw_mman nsig_rsh nsig_w nsig_l ats atsl}

    # r3_cmc terms that do not act at zero bias
    #
    # Velocity saturation, the parasitic diodes and capacitances, noise and
    # self-heating all vanish as the voltage across the body goes to zero.
    # The statistical terms act only through nsig_* or sw_mman, which are
    # held at zero above.
    variable r3_neutral {
        level version subversion revision type rthresh imax tmin tmax
        lmin lmax wmin wmax jmax vmax
        ecrit ecorn du sw_vsatt xvsat nst grpo dxlsat
        fc isa na ca cja pa ma aja isp np cp cjp pp mp ajp vbv ibv nbv
        ea xis tc1vbv tc2vbv tc1nbv
        kfn afn bfn sw_fngeo tc1kfn sw_noise
        sw_et tegth gth0 gthp gtha gthc cth0 cthp ctha cthc
        sig_rsh sig_w sig_l smm_rsh smm_w smm_l sw_mmgeo
    }

    # r3_cmc instance terms, with the model's defaults
    variable r3_instance {
        w 1e-6 l 1e-6 wd 0.0 c1 0.0 c2 0.0 trise 0.0 m 1.0
        a1 0.0 p1 0.0 a2 0.0 p2 0.0 nsmm_rsh 0.0 nsmm_w 0.0 nsmm_l 0.0
        sw_noise 1.0 sw_et 1.0 sw_lin 0.0 sw_mman 0.0
    }

    # parsed sections and the files they read
    variable parsed {}
    variable read {}

    # evaluation state of one model
    variable definitions {}
    variable values {}
    variable pending {}
    variable temper 27.0
}

# raise a card error in the caller
proc ::pointbias::card::Fail {message} {
    return -level 2 -code error -errorcode {POINTBIAS CARD} $message
}

# split an expression into tokens
proc ::pointbias::card::Tokens {text} {
    variable suffixes
    set text [string tolower $text]
    set tokens {}
    set position 0
    set length [string length $text]

    while {$position < $length} {
        set rest [string range $text $position end]

        # skip blanks
        if {[regexp {^\s+} $rest blank]} {
            incr position [string length $blank]
            continue
        }

        # read a number and its scale suffix
        if {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)(?:e([+-]?[0-9]+))?} $rest number digits exponent]} {
            set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
            set after [string range $rest [string length $number] end]
            foreach {suffix power} $suffixes {
                if {[string match $suffix* $after]} {
                    incr exponent $power
                    append number $suffix
                    break
                }
            }

            # Trailing letters are refused, although ngspice ignores them,
            # so that a mistyped number fails instead of reading short.
            set after [string range $rest [string length $number] end]
            if {[regexp {^[a-z0-9_.]} $after]} {
                error "cannot read the number at '[string range $rest 0 15]'" {} {POINTBIAS EXPRESSION}
            }
            lappend tokens [list number [expr {double("${digits}e$exponent")}] $number]
            incr position [string length $number]
            continue
        }

        # read a name
        if {[regexp {^[a-z_][a-z0-9_]*} $rest name]} {
            if {[regexp {^\s*\(} [string range $rest [string length $name] end]]} {
                error "function call '${name}(' is not supported" {} {POINTBIAS EXPRESSION}
            }
            lappend tokens [list name $name]
            incr position [string length $name]
            continue
        }

        # read an operator, two characters before one
        if {[regexp {^(?:\*\*|<=|>=|==|!=|[-+*/^()<>])} $rest operator]} {
            incr position [string length $operator]
            if {$operator eq "^"} {
                set operator **
            }
            lappend tokens [list operator $operator]
            continue
        }

        error "unexpected character '[string index $rest 0]'" {} {POINTBIAS EXPRESSION}
    }
    return $tokens
}

# format a value as a Tcl double literal
proc ::pointbias::card::Literal {value} {
    set text [format %.17g $value]
    if {[string is integer -strict $text]} {
        append text .0
    }
    return ($text)
}

# translate an expression into a Tcl expression of double literals
#
# The precedence follows ngspice, where -2**2 is -4 and 2**3**2 is 64,
# unlike Tcl (both run in ngspice-45). Every number and every value of a
# name becomes a double literal, so that 4/8 is 0.5 and not Tcl's 0.
proc ::pointbias::card::Translate {text resolver} {
    variable tokens [Tokens $text]
    variable index 0
    variable lookup $resolver
    if {[llength $tokens] == 0} {
        error "empty expression" {} {POINTBIAS EXPRESSION}
    }
    set result [Comparison]
    if {$index < [llength $tokens]} {
        error "unexpected '[lindex $tokens $index end]'" {} {POINTBIAS EXPRESSION}
    }
    return $result
}

# the next token
proc ::pointbias::card::Peek {} {
    variable tokens
    variable index
    return [lindex $tokens $index]
}

# one level of left-grouping binary operators
proc ::pointbias::card::Binary {operators next} {
    variable index
    set left [$next]
    while {[lindex [Peek] 0] eq "operator" && [lindex [Peek] 1] in $operators} {
        set operator [lindex [Peek] 1]
        incr index
        set left "($left $operator [$next])"
    }
    return $left
}

# comparisons, the loosest binding
proc ::pointbias::card::Comparison {} {
    return [Binary {< > <= >= == !=} Sum]
}

# sums and differences
proc ::pointbias::card::Sum {} {
    return [Binary {+ -} Product]
}

# products and quotients
proc ::pointbias::card::Product {} {
    return [Binary {* /} Unary]
}

# a sign before a power
proc ::pointbias::card::Unary {} {
    variable index
    if {[lindex [Peek] 0] eq "operator" && [lindex [Peek] 1] in {+ -}} {
        set operator [lindex [Peek] 1]
        incr index
        return "($operator[Unary])"
    }
    return [Power]
}

# powers group from the left, and an exponent may carry a sign
proc ::pointbias::card::Power {} {
    variable index
    set left [Primary]
    while {[Peek] eq {operator **}} {
        incr index
        set left "($left ** [Signed])"
    }
    return $left
}

# an exponent with its signs
proc ::pointbias::card::Signed {} {
    variable index
    if {[lindex [Peek] 0] eq "operator" && [lindex [Peek] 1] in {+ -}} {
        set operator [lindex [Peek] 1]
        incr index
        return "($operator[Signed])"
    }
    return [Primary]
}

# a number, a name or a group
proc ::pointbias::card::Primary {} {
    variable tokens
    variable index
    variable lookup
    if {$index >= [llength $tokens]} {
        error "expression ends early" {} {POINTBIAS EXPRESSION}
    }
    lassign [Peek] kind value text
    incr index
    switch -- $kind {
        number {
            return [Literal $value]
        }
        name {
            # A name can hold an expression of its own, whose translation
            # reuses this parser, so keep the state across the lookup.
            set state [list $tokens $index $lookup]
            set result [{*}$lookup $value]
            lassign $state tokens index lookup
            return [Literal $result]
        }
    }
    if {$value eq "("} {
        set inner [Comparison]
        if {[Peek] ne {operator )}} {
            error "missing ')'" {} {POINTBIAS EXPRESSION}
        }
        incr index
        return $inner
    }
    error "unexpected '$value'" {} {POINTBIAS EXPRESSION}
}

# evaluate a translated expression and hold it to a finite double
proc ::pointbias::card::Value {text resolver} {
    set translated [Translate $text $resolver]
    if {[catch {expr $translated} result]} {
        error $result {} {POINTBIAS EXPRESSION}
    }
    set result [expr {double($result)}]
    if {[string match -nocase *inf* $result] || [string match -nocase *nan* $result]} {
        error "evaluates to $result" {} {POINTBIAS EXPRESSION}
    }
    return $result
}

# look a name up in a dict
proc ::pointbias::card::Known {values name} {
    if {![dict exists $values $name]} {
        error "unknown name '$name'" {} {POINTBIAS EXPRESSION}
    }
    return [dict get $values $name]
}

# evaluate an expression with a dict of known names
proc ::pointbias::card::evaluate {text {values {}}} {
    set known [dict create]
    dict for {name value} $values {
        dict set known [string tolower $name] $value
    }
    if {[catch {Value $text [list [namespace current]::Known $known]} result]} {
        Fail "expression '$text': $result"
    }
    return $result
}

# path of a corner library in a kit
proc ::pointbias::card::library {name {kit ihp-sg13g2}} {
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $kit]} {
        Fail "unknown kit '$kit'"
    }
    if {[catch {::pointbias::spice::kit_root $kit} root]} {
        Fail $root
    }
    set path [file join $root libs.tech ngspice models $name]
    if {![file isfile $path]} {
        Fail "$path: library not found"
    }
    return $path
}

# read a file into logical lines of line number and text
proc ::pointbias::card::Lines {file} {
    variable read
    if {![file isfile $file]} {
        Fail "$file: library not found"
    }
    lappend read [file normalize $file]

    # The kit's comments hold Latin-1 bytes, so read the file as Latin-1.
    set channel [open $file]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number

        # drop comments and blank lines
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set semicolon [string first ";" $line]
        if {$semicolon >= 0} {
            set line [string trimright [string range $line 0 $semicolon-1]]
        }
        if {$line eq ""} {
            continue
        }

        # join continuation lines
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                Fail "$file line $number: continuation line with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# split a line into its leading words and its name = value pairs
proc ::pointbias::card::Assignments {text file number} {
    set matches [regexp -all -inline -indices {(?:^|\s)([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $text]
    if {[llength $matches] == 0} {
        return [list [string trim $text] {}]
    }

    set head [string trim [string range $text 0 [lindex $matches 0 0]-1]]
    set pairs {}
    set count [expr {[llength $matches] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $matches [expr {2 * $i}]] start end
        lassign [lindex $matches [expr {2 * $i + 1}]] first last
        set name [string tolower [string range $text $first $last]]

        # take the value up to the next name
        if {$i + 1 < $count} {
            set stop [expr {[lindex $matches [expr {2 * $i + 2}] 0] - 1}]
        } else {
            set stop end
        }
        set value [string trim [string range $text $end+1 $stop]]
        if {[regexp {^'(.*)'$} $value -> inner] || [regexp {^\{(.*)\}$} $value -> inner]
                || [regexp {^"(.*)"$} $value -> inner]} {
            set value [string trim $inner]
        }
        if {$value eq ""} {
            Fail "$file line $number: no value for $name"
        }
        lappend pairs $name $value
    }
    return [list $head $pairs]
}

# the lines of one .LIB section
proc ::pointbias::card::SectionLines {file section} {
    set inside 0
    set found 0
    set body {}
    foreach line [Lines $file] {
        lassign $line number text
        set words [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".lib" && [llength $words] == 2
                && [string equal -nocase [lindex $words 1] $section]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && $keyword eq ".endl"} {
            return $body
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        Fail "$file: no .LIB section '$section'"
    }
    Fail "$file: section '$section' has no .ENDL"
}

# collect the parameters, subcircuits and models of some lines
proc ::pointbias::card::Statements {cardName file lines stack} {
    upvar 1 $cardName card
    set folder [file dirname $file]
    set subckt ""
    set skipping 0

    foreach line $lines {
        lassign $line number text
        regexp {^(\S+)\s*(.*)$} $text -> keyword rest
        set keyword [string tolower $keyword]
        set words [regexp -all -inline {\S+} $rest]

        # skip .LIB sections of an included file
        if {$skipping} {
            if {$keyword eq ".endl"} {
                set skipping 0
            }
            continue
        }

        switch -- $keyword {
            .include - .inc - .lib {
                # follow an include or a section call
                if {$keyword eq ".lib" && [llength $words] == 1} {
                    set skipping 1
                    continue
                }
                set target [string trim [lindex $words 0] {'"}]
                set path [file normalize [file join $folder $target]]
                if {![file isfile $path]} {
                    Fail "$file line $number: $keyword target $target not found"
                }
                if {$path in $stack} {
                    Fail "$file line $number: $target includes itself"
                }
                if {$keyword eq ".lib"} {
                    if {[llength $words] != 2} {
                        Fail "$file line $number: .lib needs a file and a section"
                    }
                    set included [SectionLines $path [lindex $words 1]]
                } else {
                    set included [Lines $path]
                }
                Statements card $path $included [linsert $stack end $path]
            }
            .param {
                lassign [Assignments $rest $file $number] head pairs
                if {$head ne "" || [llength $pairs] == 0} {
                    Fail "$file line $number: cannot read '.param $rest'"
                }
                foreach {name value} $pairs {
                    set definition [list text $value file $file line $number]
                    if {$subckt eq ""} {
                        dict set card params $name $definition
                    } else {
                        dict set card subckts $subckt params $name $definition
                    }
                }
            }
            .subckt {
                if {$subckt ne ""} {
                    Fail "$file line $number: .subckt inside .subckt $subckt"
                }
                lassign [Assignments $rest $file $number] head pairs
                set head [regexp -all -inline {\S+} [regsub -nocase {\s*params:\s*$} $head ""]]
                set subckt [string tolower [lindex $head 0]]
                if {$subckt eq ""} {
                    Fail "$file line $number: .subckt without a name"
                }
                set params [dict create]
                foreach {name value} $pairs {
                    dict set params $name [list text $value file $file line $number]
                }
                dict set card subckts $subckt [dict create name [lindex $head 0] \
                    file $file line $number params $params models {} instances {}]
            }
            .ends {
                set subckt ""
            }
            .model {
                if {[llength $words] < 2} {
                    Fail "$file line $number: .model needs a name and a type"
                }
                set name [string tolower [lindex $words 0]]
                regexp {^\S+\s+\S+\s*(.*)$} $rest -> body
                if {[regexp {^\((.*)\)$} [string trim $body] -> inner]} {
                    set body $inner
                }
                lassign [Assignments $body $file $number] head pairs
                if {$head ne ""} {
                    Fail "$file line $number: cannot read '$head' in .model $name"
                }
                set model [dict create type [string tolower [lindex $words 1]] \
                    file $file line $number params {}]
                foreach {parameter value} $pairs {
                    dict set model params $parameter [list text $value file $file line $number]
                }
                if {$subckt eq ""} {
                    dict set card models $name $model
                } else {
                    dict set card subckts $subckt models $name $model
                }
            }
            default {
                # record the devices of a subcircuit
                if {$subckt ne "" && [string index $keyword 0] ne "."} {
                    lassign [Assignments $text $file $number] head pairs
                    set head [regexp -all -inline {\S+} [string tolower $head]]
                    set params [dict create]
                    foreach {name value} $pairs {
                        dict set params $name [list text $value file $file line $number]
                    }
                    dict set card subckts $subckt instances [lindex $head 0] \
                        [dict create nodes [lrange $head 1 end] params $params \
                             file $file line $number]
                }
            }
        }
    }
    if {$subckt ne ""} {
        Fail "$file: .subckt $subckt has no .ends"
    }
}

# read one .LIB section of a library and everything it includes
#
# A parsed section is kept while the text of every file it read is the same.
# The text is compared, not the modification time, because a patched copy
# can be rewritten within the same second.
proc ::pointbias::card::parse {file section} {
    variable parsed
    variable read
    set file [file normalize $file]
    set key [list $file [string tolower $section]]

    # reuse an unchanged parse
    if {[dict exists $parsed $key]} {
        lassign [dict get $parsed $key] card stamps
        if {[Stamps [dict keys $stamps]] eq $stamps} {
            return $card
        }
    }

    set read {}
    set card [dict create file $file section $section params {} subckts {} models {}]
    Statements card $file [SectionLines $file $section] [list $file]
    dict set parsed $key [list $card [Stamps [lsort -unique $read]]]
    return $card
}

# texts of some files
proc ::pointbias::card::Stamps {files} {
    set stamps [dict create]
    foreach file $files {
        if {[catch {open $file} channel]} {
            dict set stamps $file {absent {}}
            continue
        }
        fconfigure $channel -encoding iso8859-1
        dict set stamps $file [list present [read $channel]]
        close $channel
    }
    return $stamps
}

# value of a name seen from a scope
proc ::pointbias::card::Resolve {scope name} {
    variable definitions
    variable temper
    if {$name eq "temper"} {
        return $temper
    }
    if {$scope eq "subckt" && [dict exists $definitions subckt $name]} {
        return [Define subckt $name]
    }
    if {[dict exists $definitions global $name]} {
        return [Define global $name]
    }
    error "unknown name '$name'" {} {POINTBIAS EXPRESSION}
}

# evaluate one definition, naming it on failure
proc ::pointbias::card::Evaluate {scope name definition} {
    set status [catch {Value [dict get $definition text] [list [namespace current]::Resolve $scope]} \
                    result options]
    if {$status == 0} {
        return $result
    }
    if {[dict get $options -errorcode] eq {POINTBIAS CARD}} {
        return -options $options $result
    }
    return -code error -errorcode {POINTBIAS CARD} \
        "parameter $name = '[dict get $definition text]' in [dict get $definition file]\
         line [dict get $definition line]: $result"
}

# evaluate a definition of a scope once
proc ::pointbias::card::Define {scope name} {
    variable definitions
    variable values
    variable pending
    if {[dict exists $values $scope $name]} {
        return [dict get $values $scope $name]
    }
    if {"$scope $name" in $pending} {
        error "'$name' depends on itself" {} {POINTBIAS EXPRESSION}
    }

    lappend pending "$scope $name"
    set status [catch {Evaluate $scope $name [dict get $definitions $scope $name]} result options]
    set pending [lrange $pending 0 end-1]
    if {$status != 0} {
        return -options $options $result
    }
    dict set values $scope $name $result
    return $result
}

# evaluate a dict of definitions in a scope
proc ::pointbias::card::Evaluated {scope pairs} {
    set result [dict create]
    dict for {name definition} $pairs {
        dict set result $name [Evaluate $scope $name $definition]
    }
    return $result
}

# set up the scopes of one subcircuit with its overrides
proc ::pointbias::card::Scope {card subckt overrides temp} {
    variable definitions
    variable values
    variable pending
    variable temper

    set subckt [string tolower $subckt]
    if {![dict exists $card subckts $subckt]} {
        Fail "[dict get $card file] section [dict get $card section]: no .subckt $subckt"
    }
    set local [dict get $card subckts $subckt params]
    dict for {name value} $overrides {
        set name [string tolower $name]
        if {![dict exists $local $name]} {
            Fail "subckt $subckt in [dict get $card subckts $subckt file] has no parameter $name"
        }
        dict set local $name [list text [format %.17g $value] file "the caller's $name" line 0]
    }

    set definitions [dict create global [dict get $card params] subckt $local]
    set values [dict create]
    set pending {}
    set temper [expr {double($temp)}]
    return [dict get $card subckts $subckt]
}

# evaluated parameters of a subcircuit
proc ::pointbias::card::parameters {card subckt {overrides {}} {temp 27.0}} {
    Scope $card $subckt $overrides $temp
    set result [dict create]
    foreach name [dict keys [dict get $card subckts [string tolower $subckt] params]] {
        dict set result $name [Define subckt $name]
    }
    return $result
}

# evaluated parameters of a model inside a subcircuit
proc ::pointbias::card::model {card subckt name {overrides {}} {temp 27.0}} {
    parameters $card $subckt $overrides $temp
    set models [dict get $card subckts [string tolower $subckt] models]
    set name [string tolower $name]
    if {![dict exists $models $name]} {
        Fail "subckt $subckt in [dict get $card file] has no .model $name"
    }
    return [Evaluated subckt [dict get $models $name params]]
}

# merge an option list into its defaults
proc ::pointbias::card::Options {defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        Fail "options must come in pairs, got '$arguments'"
    }
    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            Fail "unknown option '$option'; use [join [dict keys $defaults] {, }]"
        }
        dict set options $option $value
    }
    return $options
}

# accept a decimal number
proc ::pointbias::card::Number {label value} {
    if {![::pointbias::spice::decimal $value]} {
        Fail "$label must be a number, got '$value'"
    }
    return [expr {double($value)}]
}

# accept a corner name
proc ::pointbias::card::Corner {corner} {
    variable corners
    if {$corner ni $corners} {
        Fail "unknown corner '$corner'; use [join $corners {, }]"
    }
    return $corner
}

# VBIC terms of npn13G2 at an emitter count, corner and temperature
#
# -library names a copy of cornerHBT.lib in place of the kit's.
proc ::pointbias::card::hbt {args} {
    set options [Options {-kit ihp-sg13g2 -library "" -nx 8 -corner typ -temp 27 -section "" -selft ""} $args]
    dict with options {}

    # check the options
    if {![regexp {^[0-9]+$} ${-nx}] || [scan ${-nx} %d] < 1 || [scan ${-nx} %d] > 10} {
        Fail "nx must be an integer from 1 to 10, got '${-nx}'"
    }
    set nx [scan ${-nx} %d]
    set temp [Number temp ${-temp}]
    set corner [Corner ${-corner}]
    set section ${-section}
    if {$section eq ""} {
        set section hbt_$corner
    } else {
        regsub -nocase {^hbt_} $section "" corner
    }
    set overrides [dict create nx $nx]
    if {${-selft} ne ""} {
        if {${-selft} ni {0 1}} {
            Fail "selft must be 0 or 1, got '${-selft}'"
        }
        dict set overrides selft ${-selft}
    }

    # read and evaluate the card
    set path ${-library}
    if {$path eq ""} {
        set path [library cornerHBT.lib ${-kit}]
    }
    set card [parse $path $section]
    set result [model $card npn13G2 npn13G2_NX_vbic $overrides $temp]
    foreach {name value} [list nx $nx temp $temp corner $corner section $section] {
        if {[dict exists $result $name]} {
            Fail "model npn13G2_NX_vbic has a parameter named $name"
        }
        dict set result $name $value
    }
    return $result
}

# smooth clip of the r3_cmc model between two bounds
proc ::pointbias::card::ClipBoth {value lower upper} {
    if {$value < $lower + 1.0} {
        return [expr {$lower + exp($value - $lower - 1.0)}]
    }
    if {$value > $upper - 1.0} {
        return [expr {$upper - exp($upper - $value - 1.0)}]
    }
    return $value
}

# smooth lower clip of the r3_cmc model
proc ::pointbias::card::ClipLow {value lower} {
    if {$value < $lower + 0.1} {
        return [expr {$lower + 0.1 * exp(10.0 * ($value - $lower) - 1.0)}]
    }
    return $value
}

# zero-bias resistance of an r3_cmc instance
#
# The terms follow r3_cmc.va of the kit. At zero bias the body current is
# V (1 - df sqrt(dp)) / (r0 tcr), and r0 carries the same factor
# (1 - df sqrt(dp)), so the factor cancels and the body is rsh L/W tcr.
proc ::pointbias::card::r3_cmc {model instance temp} {
    variable r3_terms
    variable r3_fixed
    variable r3_neutral
    variable r3_instance

    # take every term, refusing one the function does not know
    set term $r3_terms
    dict for {name value} $model {
        if {[dict exists $r3_terms $name]} {
            dict set term $name $value
        } elseif {$name ni $r3_neutral} {
            Fail "r3_cmc parameter $name = $value is not modelled by the resistor function"
        }
    }
    set device $r3_instance
    dict for {name value} $instance {
        if {$name in {dtemp dta}} {
            set name trise
        }
        if {![dict exists $r3_instance $name]} {
            Fail "r3_cmc instance parameter $name = $value is not modelled by the resistor function"
        }
        dict set device $name $value
    }
    foreach name {sw_lin sw_mman} {
        if {[dict exists $instance $name]} {
            dict set term $name [dict get $instance $name]
        }
    }
    foreach name $r3_fixed {
        if {[dict get $term $name] != [dict get $r3_terms $name]} {
            Fail "r3_cmc parameter $name = [dict get $term $name] is not modelled by the resistor function"
        }
    }
    dict with term {}
    set c1 [dict get $device c1]
    set c2 [dict get $device c2]
    set ends [expr {($c1 > 0) + ($c2 > 0)}]

    # convert the drawn geometry to um
    set factor [expr {(1.0 - 0.01 * $shrink) * $scale * 1.0e6}]
    set w_um [expr {[dict get $device w] * $factor}]
    set l_um [expr {[dict get $device l] * $factor}]
    set wd_um [expr {[dict get $device wd] * $factor}]
    if {$w_um <= 0 || $l_um <= 0} {
        Fail "r3_cmc width and length must be positive, got w = $w_um um, l = $l_um um"
    }

    # apply the width and length offsets
    set weff_um [expr {($w_um + $xw + $nwxw / $w_um + $fdxwinf * (1.0 - exp(-$w_um / $fdrw)))
                       / (1.0 - $wexw * $wd_um / ($l_um * $w_um))}]
    set leff_um [expr {$l_um + 0.5 * $ends * ($xl + $xlw / $w_um)}]
    if {$weff_um <= 0 || $leff_um <= 0} {
        Fail "r3_cmc effective width $weff_um um or length $leff_um um is not positive"
    }

    # take the temperature offset from tnom
    set device_c [ClipBoth [expr {$temp + [dict get $device trise]}] $tminclip $tmaxclip]
    set delta [expr {$device_c - $tnom}]

    # find the depletion factor and potential
    if {$sw_dfgeo} {
        set width $weff_um
        set length $leff_um
    } else {
        set width $w_um
        set length $l_um
    }
    set width_term [expr {1.0 / pow($width, $dpwe)}]
    set length_term [expr {1.0 / pow($length, $dple)}]
    set dp_t [expr {$dp * (1.0 + $dpw * $width_term) * (1.0 + $dpl * $length_term)
                    * (1.0 + $dpwl * $width_term * $length_term) * (1.0 + $delta * ($tc1dp + $delta * $tc2dp))}]
    set dp_t [expr {max($dp_t, 0.1)}]
    set df [expr {$sw_lin ? 0.0 : $dfinf + ($dfw * $length + $dfl * $width + $dfwl) / ($length * $width)}]
    set df [expr {max($df, 0.0)}]

    # scale the zero-bias body with temperature
    set r0 [expr {$rsh * ($leff_um / $weff_um) * (1.0 - $df * sqrt($dp_t))}]
    if {$r0 <= 1e-99} {
        Fail "r3_cmc zero-bias resistance $r0 is not positive"
    }
    set tc1e [expr {$tc1 + $tc1w / $weff_um + 0.5 * $ends * ($tc1l + $tc1wl / $weff_um) / $leff_um}]
    set tc2e [expr {$tc2 + $tc2w / $weff_um + 0.5 * $ends * ($tc2l + $tc2wl / $weff_um) / $leff_um}]
    set tcr [ClipLow [expr {1.0 + $delta * ($tc1e + $delta * $tc2e)}] 0.01]
    set conduction [expr {max(1.0 - $df * sqrt($dp_t), 1e-12)}]
    set body [expr {$r0 * $tcr / $conduction}]

    # add the end resistances
    set tcrc [ClipLow [expr {1.0 + $delta * ($tc1rc + $delta * $tc2rc)}] 0.01]
    set end1 [expr {($rc > 0 && $c1 > 0) ? ($rc + $rcw / $w_um) / $c1 : 0.0}]
    set end2 [expr {($rc > 0 && $c2 > 0) ? ($rc + $rcw / $w_um) / $c2 : 0.0}]

    # divide among the devices in parallel
    set m [dict get $device m]
    if {$m <= 0} {
        Fail "r3_cmc multiplier m = $m is not positive"
    }
    return [expr {($body + $tcrc * ($end1 + $end2)) / $m}]
}

# resistance of a kit resistor at a width, length, corner and temperature
proc ::pointbias::card::resistor {type width length args} {
    variable resistors
    set options [Options {-corner typ -temp 27 -kit ihp-sg13g2 -b 0} $args]
    dict with options {}

    # check the arguments
    if {$type ni $resistors} {
        Fail "unknown resistor type '$type'; use [join $resistors {, }]"
    }
    foreach label {width length} {
        set value [Number $label [set $label]]
        if {$value <= 0} {
            Fail "$label must be positive, got [set $label]"
        }
    }
    if {![regexp {^[0-9]+$} ${-b}]} {
        Fail "b must be a whole number of bends, got '${-b}'"
    }
    set bends [scan ${-b} %d]
    set temp [Number temp ${-temp}]
    set corner [Corner ${-corner}]

    # find the r3_cmc device of the subcircuit
    set card [parse [library cornerRES.lib ${-kit}] res_$corner]
    set overrides [dict create w $width l $length b $bends]
    parameters $card $type $overrides $temp
    set subckt [dict get $card subckts $type]
    set found {}
    dict for {name device} [dict get $subckt instances] {
        set reference [lindex [dict get $device nodes] end]
        if {[dict exists $subckt models $reference]
                && [dict get $subckt models $reference type] eq "r3_cmc"} {
            lappend found [list $name $reference]
        }
    }
    if {[llength $found] != 1} {
        Fail "subckt $type in [dict get $subckt file] holds [llength $found] r3_cmc devices, expected 1"
    }
    lassign [lindex $found 0] name reference

    # evaluate the device and its model
    set instance [Evaluated subckt [dict get $subckt instances $name params]]
    set terms [Evaluated subckt [dict get $subckt models $reference params]]
    return [r3_cmc $terms $instance $temp]
}

# narrowest temperature range that a model file states
#
# The kit states ranges in header comments, "Temp: -40 C - +125 C" in
# sg13g2_hbt_mod.lib and "Temperature range: -40C ... +125C" beside its
# diodes. A degree sign may stand before the C, in Latin-1 in some files
# and in UTF-8 in others.
# Returns {low high} in C, or nothing when the file states no range.
proc ::pointbias::card::stated_temperature {file} {
    if {![file isfile $file]} {
        Fail "$file: library not found"
    }
    set channel [open $file]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel

    set bound {([-+]?[0-9]+(?:\.[0-9]+)?)\s*[^0-9\s.+-]{0,3}C}
    set pattern "^\\*\\s*\[^:\]+:\\s*$bound\\s*(?:-|\\.\\.\\.|to)\\s*$bound$"
    set range {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # read each stated range
        if {![regexp -nocase {^\*\s*(?:temp|temperature range)\s*:} $line]} {
            continue
        }
        if {![regexp -nocase $pattern $line -> low high]} {
            Fail "$file line $number: cannot read the temperature range in '$line'"
        }
        set low [expr {double($low)}]
        set high [expr {double($high)}]
        if {$low >= $high} {
            Fail "$file line $number: the temperature range in '$line' is empty"
        }

        # keep the narrowest
        if {$range eq {}} {
            set range [list $low $high]
        } else {
            set range [list [expr {max($low, [lindex $range 0])}] [expr {min($high, [lindex $range 1])}]]
        }
    }
    return $range
}

# temperature range that the kit states for a model file
#
# Returns low, high and the source of the range. resistors_mod.lib states
# none, so a file without a range takes the narrowest range of the kit's
# model files, and the source names the files it came from.
proc ::pointbias::card::temperature_range {name {kit ihp-sg13g2}} {
    set path [library $name $kit]
    set range [stated_temperature $path]
    if {$range ne {}} {
        lassign $range low high
        return [dict create low $low high $high source $name]
    }

    # take the narrowest range of the kit's model files
    set low_file ""
    set high_file ""
    foreach file [lsort [glob -nocomplain -directory [file dirname $path] *.lib]] {
        set stated [stated_temperature $file]
        if {$stated eq {}} {
            continue
        }
        lassign $stated lower upper
        if {$low_file eq "" || $lower > $low} {
            set low $lower
            set low_file [file tail $file]
        }
        if {$high_file eq "" || $upper < $high} {
            set high $upper
            set high_file [file tail $file]
        }
    }
    if {$low_file eq ""} {
        Fail "no model file beside $path states a temperature range"
    }
    if {$low >= $high} {
        Fail "the temperature ranges of $low_file and $high_file do not overlap"
    }
    set files [lsort -unique [list $low_file $high_file]]
    return [dict create low $low high $high source "[join $files { and }], since $name states none"]
}

# least drawn width and length of a kit resistor
#
# The PCells' technology file states them as rppd_minW, rppd_minL and the
# like, in SPICE notation. The layout rules' Rhi.f allows a shorter rhigh
# body, 0.5 um, than the rhigh PCell draws, 0.96 um. The PCell's figure is
# taken, since it is the device as the kit draws it. -file names another
# technology file in place of the kit's.
proc ::pointbias::card::resistor_minimum {type args} {
    variable resistors
    set options [Options {-kit ihp-sg13g2 -file ""} $args]
    dict with options {}
    if {$type ni $resistors} {
        Fail "unknown resistor type '$type'; use [join $resistors {, }]"
    }

    # read the technology file
    set path ${-file}
    if {$path eq ""} {
        if {[catch {::pointbias::spice::kit_root ${-kit}} root]} {
            Fail $root
        }
        set path [file join $root libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    }
    if {![file isfile $path]} {
        Fail "$path: PCell technology file not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # take each minimum once
    set result [dict create source $path]
    foreach {name key} [list w ${type}_minW l ${type}_minL] {
        set found [regexp -all -inline "\"$key\"\\s*:\\s*\"(\[^\"\]*)\"" $text]
        if {[llength $found] == 0} {
            Fail "$path: no \"$key\""
        }
        if {[llength $found] > 2} {
            Fail "$path: \"$key\" is given [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {[catch {::pointbias::spice::value $value} number] || $number <= 0} {
            Fail "$path: \"$key\" is '$value', not a number"
        }
        dict set result $name $number
    }
    return $result
}
