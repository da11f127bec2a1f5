# Stage 17: the README's figures against where they come from
# (tests/cases/readme_figures.tcl): each figure of the library as the
# command that measures it wrote it, each setting as the code or spec holds
# it, each figure of an earlier drawing or a study said so in its sentence,
# and no figure outside those. Planted beside it: a stale figure, one a
# rounding step off, a figure no fragment holds, a study without what it
# was measured on, a setting changed in the code.

source [file join [::iffy::kit::root] tests cases readme_figures.tcl]

namespace eval ::iffy::readme {
    # a figure: a number and a unit of time, capacitance, power, energy or current
    variable figure_re {(?:^|[^0-9A-Za-z_.])([0-9]+(?:\.[0-9]+)?(?:e-?[0-9]+)?) ?(?:ns|ps|fF|pF|nW|pW|fW|fJ|pJ|pA)(?![A-Za-z0-9])}
    variable libs {}
}

# --- what the SCRIPTs read ----------------------------------------------------
# the nominal slew (ns) or load (pF) of the library's grid
proc ::iffy::readme::nom {what} {
    lassign [::iffy::char::nominal_point] slew load
    return [set $what]
}
# ns, or a SPICE time ("5p"), in ps
proc ::iffy::readme::ps {t} {
    if {[regexp {^([0-9.e+-]+)p$} $t -> v]} { return $v }
    return [expr {$t * 1000.0}]
}
# the committed Liberty of CORNER, parsed once
proc ::iffy::readme::lib {corner} {
    variable libs
    if {![dict exists $libs $corner]} {
        dict set libs $corner [::iffy::liberty::read [file join [::iffy::kit::root] views $::iffy::tpl::prefix[::iffy::tpl::corner_tag $corner].lib]]
    }
    return [dict get $libs $corner]
}
# a cell's leakage_power (nW) in state WHEN of the committed Liberty
proc ::iffy::readme::leakage {corner cell when} {
    foreach g [::iffy::liberty::children [::iffy::liberty::child [lib $corner] cell $cell] leakage_power] {
        if {[::iffy::liberty::unq [::iffy::liberty::attr $g when {}]] eq $when} { return [::iffy::liberty::attr $g value] }
    }
    error "$cell has no leakage_power when $when"
}
# a figure of the committed reports/flops.md: CORNER, figure NAME, column COL
proc ::iffy::readme::flops {corner name col} {
    set r [::iffy::report::flops::parse [::iffy::kit::read_file [::iffy::report::flops::path]]]
    return [dict get $r $corner $name $col]
}

# --- the check ------------------------------------------------------------------
# TEXT with every run of white space one space
proc ::iffy::readme::flat {text} { return [regsub -all {\s+} $text " "] }

# The figures of TEXT: {{start end string} ...}
proc ::iffy::readme::figures_in {text} {
    variable figure_re
    set out {}
    foreach {- m} [regexp -all -inline -indices $figure_re $text] {
        lassign $m a b
        lappend out [list $a $b [string range $text $a $b]]
    }
    return $out
}

# VALUE as written WRITTEN: within half a step of its last written digit
proc ::iffy::readme::as_written {value written} {
    regexp {^([0-9]+)(?:\.([0-9]+))?(?:e(-?[0-9]+))?$} $written -> - dec ex
    if {$ex eq ""} { set ex 0 }
    set tol [expr {0.5 * pow(10, $ex - [string length $dec])}]
    return [expr {abs($value - $written) <= $tol * (1 + 1e-9)}]
}

# What is wrong with README TEXT against FIGURES (the registry's list): a
# list of problems, empty when every figure holds
proc ::iffy::readme::problems {text figures} {
    set body [flat $text]
    set gates [string first " ## Gates " $body]
    if {$gates >= 0} { set body [string range $body 0 $gates] }
    set out {}
    set covered {}
    foreach entry $figures {
        lassign $entry frag kind arg
        set frag [flat $frag]
        set at [string first $frag $body]
        if {$at < 0} { lappend out "not in the README: '$frag'"; continue }
        while {$at >= 0} {
            lappend covered [list $at [expr {$at + [string length $frag] - 1}]]
            set at [string first $frag $body [expr {$at + 1}]]
        }
        set written [lmap f [figures_in $frag] { lindex $f 2 }]
        switch -- $kind {
            library - setting {
                if {[catch {namespace eval ::iffy::readme $arg} values]} {
                    lappend out "'$frag': its source fails: $values"; continue
                }
                if {[llength $values] != [llength $written]} {
                    lappend out "'$frag' states [llength $written] figures, its source gives [llength $values]"; continue
                }
                foreach w $written v $values {
                    if {![as_written $v $w]} { lappend out "'$frag': $w where its source gives $v" }
                }
            }
            history {
                # the sentence round the fragment names what it was measured on
                set a [string first $frag $body]
                set s0 [string last ". " $body $a]
                set s1 [string first ". " $body [expr {$a + [string length $frag]}]]
                if {$s1 < 0} { set s1 [string length $body] }
                if {[string first $arg [string range $body $s0 $s1]] < 0} {
                    lappend out "'$frag': its sentence does not say it was measured on $arg"
                }
            }
            default { lappend out "'$frag': unknown kind $kind" }
        }
    }
    foreach f [figures_in $body] {
        lassign $f a b s
        set in 0
        foreach c $covered { if {$a >= [lindex $c 0] && $b <= [lindex $c 1]} { set in 1; break } }
        if {!$in} { lappend out "figure '$s' in '[string range $body [expr {$a - 40}] [expr {$b + 20}]]' has no source" }
    }
    return $out
}

proc ::iffy::readme::text {} { return [::iffy::kit::read_file [file join [::iffy::kit::root] README.md]] }

case readme_figures_hold {
    set p [::iffy::readme::problems [::iffy::readme::text] $::iffy::readme::figures]
    set n 0
    foreach e $::iffy::readme::figures { incr n [llength [::iffy::readme::figures_in [lindex $e 0]]] }
    puts "  [llength $::iffy::readme::figures] fragments, $n figures"
    assert {![llength $p]} "[llength $p] problems: [join [lrange $p 0 4] {; }]"
}

case readme_figures_planted {
    set text [::iffy::readme::text]
    set F $::iffy::readme::figures
    set clear [lsearch -inline -index 0 $F "0.203 ns against 0.202 ns at the nominal point at tt"]
    # a copy of the README with the figures in it changed to WRITTEN, and the
    # registry's fragment with them
    set changed {{written} {
        upvar text text F F clear clear
        set frag [string map [list "0.203 ns against 0.202 ns" $written] [lindex $clear 0]]
        list [string map [list [lindex $clear 0] $frag] [::iffy::readme::flat $text]] \
             [lmap e $F { expr {$e eq $clear ? [lreplace $e 0 0 $frag] : $e} }]
    }}
    # the earlier drawing's clear delays stated as the library's
    set p [::iffy::readme::problems {*}[apply $changed "0.42 ns against 0.32 ns"]]
    puts "  stale: $p"
    assert {[llength $p] == 2 && [string match "*0.42 where its source gives*" [lindex $p 0]] && [string match "*0.32 where*" [lindex $p 1]]} "both stale figures caught: $p"
    # one rounding step off
    set p [::iffy::readme::problems {*}[apply $changed "0.204 ns against 0.202 ns"]]
    puts "  a step off: $p"
    assert {[llength $p] == 1 && [string match "*0.204 where*" [lindex $p 0]]} "0.204 caught alone: $p"
    # a figure no fragment holds
    set copy [string map {"- **Characterization cost**" "- **Characterization cost** (58 ps a point)"} [::iffy::readme::flat $text]]
    set p [::iffy::readme::problems $copy $F]
    puts "  no source: $p"
    assert {[llength $p] == 1 && [string match "*figure '58' *has no source*" [lindex $p 0]]} "the new figure caught alone: $p"
    # a study without what it was measured on
    set copy [string map {"on the earlier dfrtp_1, after the clear alone" "after the clear alone"} [::iffy::readme::flat $text]]
    set p [::iffy::readme::problems $copy $F]
    puts "  no cell: $p"
    assert {[llength $p] == 1 && [string match "*2.6 ps less*does not say*" [lindex $p 0]]} "the study caught alone: $p"
    # a setting changed in the code
    set keep $::iffy::char::seq::tmax
    set ::iffy::char::seq::tmax 40p
    set p [::iffy::readme::problems $text $F]
    set ::iffy::char::seq::tmax $keep
    puts "  setting changed: $p"
    assert {[llength $p] == 1 && [string match "*50 where its source gives 40*" [lindex $p 0]]} "the setting caught alone: $p"
}
