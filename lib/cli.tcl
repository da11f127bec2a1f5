# Command-line front end: argument checking, the nokit guard, exit codes.
namespace eval ::iffy::cli {
    # Exit codes. A missing or unknown kit gets a code of its own per command,
    # distinct from every pass, fail and usage code, so a script can tell
    # "not run" from "failed".
    variable EXIT_OK     0
    variable EXIT_FAIL   1
    variable EXIT_USAGE  2
    variable EXIT_TOOL   4
    variable nokit_code {drc 21 lvs 22 char 23 struct 24 lef 25 views 26 pitch 27 report 28}
    variable usage {usage: tclsh iffy.tcl drc CELL | lvs CELL | char CELL|all -corner C [-temp T]
       | struct ro -stages N -cell CELL | struct chain -stages N -cell CELL | lef merge FILE | views | pitch [FILE] | report flops|cost [FILE]}
}

proc ::iffy::cli::usage_error {msg} {
    return -code error -errorcode IFFY_USAGE $msg
}

# Refuse anything left over after a command's own arguments.
proc ::iffy::cli::no_more {cmd rest} {
    if {[llength $rest]} { usage_error "$cmd takes no more arguments: stray '[join $rest { }]'" }
}

# A whole number written in decimal ("011" is eleven: Tcl's expr would read
# a leading zero as octal, so the digits are scanned, never evaluated).
proc ::iffy::cli::decimal_int {value what} {
    if {![regexp {^[+-]?[0-9]+$} $value]} { usage_error "$what must be a whole number, not '$value'" }
    scan $value %d n
    return $n
}

# A decimal number (integer or not), read the same way.
proc ::iffy::cli::decimal_num {value what} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        usage_error "$what wants a number, not '$value'"
    }
    scan $value %f x
    return $x
}

# Parse "-key value" options against a dict of defaults.
proc ::iffy::cli::options {argv defaults} {
    set opts $defaults
    if {[llength $argv] % 2} { usage_error "options come in pairs: $argv" }
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $defaults $key]} {
            usage_error "unknown option $k (known: -[join [dict keys $defaults] { -}])"
        }
        dict set opts $key $v
    }
    return $opts
}

proc ::iffy::cli::need_cell {name} {
    if {$name eq ""} { usage_error "which cell? (known: [join [::iffy::catalog::names] {, }])" }
    ::iffy::catalog::get $name
    return $name
}

proc ::iffy::cli::main {argv} {
    variable usage; variable nokit_code
    set cmd [lindex $argv 0]
    set args [lrange $argv 1 end]
    if {![dict exists $nokit_code $cmd]} {
        puts stderr $usage
        return $::iffy::cli::EXIT_USAGE
    }
    set problem [::iffy::kit::problem]
    if {$problem ne ""} {
        puts "nokit: $problem"
        return [dict get $nokit_code $cmd]
    }
    set rc [catch {cmd_$cmd {*}$args} result opts]
    if {$rc == 0} { return $result }
    switch -- [dict get $opts -errorcode] {
        IFFY_USAGE {
            puts stderr "iffy $cmd: $result"
            return $::iffy::cli::EXIT_USAGE
        }
        IFFY_CHECK {
            # a check that could not pass (e.g. a cell built without the kit)
            puts "iffy $cmd: FAIL: $result"
            return $::iffy::cli::EXIT_FAIL
        }
    }
    puts stderr "iffy $cmd: $result"
    if {[info exists ::env(IFFY_DEBUG)]} { puts stderr [dict get $opts -errorinfo] }
    return $::iffy::cli::EXIT_TOOL
}

proc ::iffy::cli::cmd_drc {{name ""} args} {
    need_cell $name
    if {[llength $args]} { usage_error "drc takes one cell" }
    set r [::iffy::drc::cell $name]
    puts [::iffy::drc::line $r]
    foreach line [::iffy::drc::rule_lines $r] { puts "  $line" }
    return [expr {[::iffy::drc::clean $r] ? 0 : 1}]
}

proc ::iffy::cli::cmd_lvs {{name ""} args} {
    need_cell $name
    if {[llength $args]} { usage_error "lvs takes one cell" }
    if {[::iffy::catalog::is_active $name]} {
        set r [::iffy::lvs::cell $name]
    } else {
        set r [::iffy::lvs::supply $name]
    }
    puts "[expr {[dict get $r match] ? {match} : {mismatch}}]: [dict get $r verdict]"
    # an input pin of the extraction on anything but gates fails, whatever Netgen says
    set inputs [expr {[dict exists $r inputs] ? [dict get $r inputs] : {}}]
    if {[dict size $inputs]} { puts "FAIL [::iffy::lvs::input_line $name $inputs]" }
    # a port out of the library's order fails, whatever Netgen says
    set ports [dict get $r ports]
    if {[llength $ports]} { puts "FAIL [::iffy::lvs::ports_line $name $ports]" }
    return [expr {[dict get $r match] && ![dict size $inputs] && ![llength $ports] ? 0 : 1}]
}

proc ::iffy::cli::cmd_char {{name ""} args} {
    set o [options $args {corner tt temp {}}]
    set corner [dict get $o corner]
    if {![dict exists $::iffy::tpl::corners $corner]} {
        usage_error "unknown corner '$corner' (known: [join [dict keys $::iffy::tpl::corners] {, }])"
    }
    set temp [dict get $o temp]
    if {$temp eq ""} { set temp [::iffy::tpl::corner $corner temp] } else { set temp [decimal_num $temp -temp] }
    if {$name eq "all"} {
        set cells [::iffy::catalog::active]
    } else {
        need_cell $name
        if {![::iffy::catalog::is_active $name]} {
            usage_error "$name has nothing to characterize (cells with transistors: [join [::iffy::catalog::active] {, }])"
        }
        set cells [list $name]
    }
    set lib [::iffy::char::library $cells $corner $temp]
    puts "wrote $lib"
    return 0
}

proc ::iffy::cli::cmd_struct {{kind ""} args} {
    switch -- $kind {
        ro {
            set o [options $args {stages 5 cell inv_2}]
            set given [dict get $o stages]
            set why "-stages must be an odd whole number >= 3 (a ring of an even count latches), not '$given'"
            if {[catch {decimal_int $given -stages} n] || $n < 3 || $n % 2 == 0} { usage_error $why }
            need_cell [dict get $o cell]
            return [::iffy::route::struct ro $n [dict get $o cell]]
        }
        chain {
            set o [options $args {stages 64 cell dfrtp_1}]
            set given [dict get $o stages]
            set why "-stages must be a whole number >= 2, not '$given'"
            if {[catch {decimal_int $given -stages} n] || $n < 2} { usage_error $why }
            need_cell [dict get $o cell]
            return [::iffy::route::struct chain $n [dict get $o cell]]
        }
        default { usage_error "struct kinds: ro, chain" }
    }
}

proc ::iffy::cli::cmd_lef {{what ""} args} {
    switch -- $what {
        merge {
            set out [lindex $args 0]
            if {$out eq ""} { usage_error "lef merge FILE" }
            no_more "lef merge FILE" [lrange $args 1 end]
            ::iffy::lef::merge $out
            return 0
        }
        default { usage_error "lef merge FILE" }
    }
}

proc ::iffy::cli::cmd_views {args} {
    no_more views $args
    ::iffy::views::write_all
    return 0
}

# The tap-pitch tightness row and its report (reports/tap_pitch.md)
proc ::iffy::cli::cmd_pitch {{out ""} args} {
    no_more "pitch \[FILE\]" $args
    if {[string match -* $out]} { usage_error "pitch takes a file name, not the option '$out'" }
    if {$out eq ""} { set out [file join [::iffy::kit::root] reports tap_pitch.md] }
    set t [::iffy::rowcheck::tightness]
    ::iffy::kit::write_file $out [::iffy::rowcheck::report_text $t]
    puts "wrote $out"
    set at [dict get $t at_pitch]
    return [expr {[dict get $at fast] == 0 && [dict get $at full] == 0 ? 0 : 1}]
}

# The flip-flops beside the kit's (reports/flops.md): a comparison, not a gate
proc ::iffy::cli::cmd_report {{what ""} args} {
    switch -- $what {
        flops {
            set out [lindex $args 0]
            no_more "report flops \[FILE\]" [lrange $args 1 end]
            if {[string match -* $out]} { usage_error "report flops takes a file name, not the option '$out'" }
            if {$out eq ""} { set out [::iffy::report::flops::path] }
            set G [::iffy::report::flops::write $out]
            puts [format "wrote %s (%.1f s of simulation)" $out [dict get $G seconds]]
            return 0
        }
        cost {
            set out [lindex $args 0]
            no_more "report cost \[FILE\]" [lrange $args 1 end]
            if {[string match -* $out]} { usage_error "report cost takes a file name, not the option '$out'" }
            if {$out eq ""} { set out [::iffy::report::cost::path] }
            ::iffy::report::cost::write $out
            puts "wrote $out"
            return 0
        }
        default { usage_error "report kinds: flops, cost" }
    }
}
