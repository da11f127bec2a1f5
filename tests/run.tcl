# iffy-taps test runner: `tclsh tests/run.tcl [PATTERN]`.
# Test files tests/NN_topic.tcl run in NN order, cheap to expensive. Each
# declares cases with `case NAME BODY`; a body passes by returning and fails
# by raising (assert, or any error). When a file has a failure, the files
# after it do not run: expensive stages wait for the cheap ones. Ends with
#   N passed, N failed
# and exits non-zero on any failure. A case that cannot run for want of the
# kit prints `nokit` and counts as failed, never as passed (the cases that
# take the kit away themselves need it there to begin with, and put it back).
source [file join [file dirname [file normalize [info script]]] .. lib iffy.tcl]

namespace eval ::iffy::test {
    variable passed 0
    variable failed 0
    variable failures {}
    variable pattern *
    variable file {}
}

proc ::iffy::test::assert {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "assertion failed: $msg" }
}

# assert that two numbers agree within a relative or an absolute tolerance
proc ::iffy::test::near {a b rel abs msg} {
    if {abs($a - $b) > max($abs, $rel * abs($b))} {
        error "assertion failed: $msg ($a vs $b, allowed max($abs, [expr {$rel * 100}]%))"
    }
}

# Run SCRIPT in the caller with the environment changed by CHANGES ({NAME
# VALUE ...}; VALUE "-unset" removes NAME), then put the environment back
# exactly as it was, whether SCRIPT passed or raised.
proc ::iffy::test::with_env {changes script} {
    set saved [array get ::env]
    foreach {k v} $changes {
        if {$v eq "-unset"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set rc [catch {uplevel 1 $script} res opts]
    foreach k [array names ::env] { if {![dict exists $saved $k]} { unset ::env($k) } }
    foreach {k v} $saved { if {![info exists ::env($k)] || $::env($k) ne $v} { set ::env($k) $v } }
    return -options $opts $res
}

# Apply the patch in tests/fixtures/NAME to the copy in DIR (its paths
# relative to DIR, as `git apply` reads them outside a repository: git is
# kept from finding the project's own repository above DIR, where it would
# skip every path outside DIR's place in it). An error unless it applied.
proc ::iffy::test::apply_fixture_patch {dir name} {
    set patch [file join [::iffy::kit::root] tests fixtures $name]
    with_env [list GIT_CEILING_DIRECTORIES [file dirname [file normalize $dir]]] {
        set rc [::iffy::kit::run $dir/apply.log git -C $dir apply -v $patch]
    }
    set log [::iffy::kit::read_file $dir/apply.log]
    if {$rc != 0 || ![regexp {Applied patch \S+ cleanly} $log] || [regexp {Skipped} $log]} {
        error "$name did not apply to $dir: $log"
    }
}

# A copy of the project's FILES (paths under its root) in the run folder
# JOB, with the fixture patch PATCH applied when given; returns the folder.
proc ::iffy::test::project_copy {job files {patch {}}} {
    set dir [::iffy::kit::rundir $job]
    foreach f $files {
        file mkdir [file dirname [file join $dir $f]]
        file copy [file join [::iffy::kit::root] $f] [file join $dir $f]
    }
    if {$patch ne {}} { apply_fixture_patch $dir $patch }
    return $dir
}

# `tclsh ARGS` on a copy (its own iffy.tcl, or a script sourcing its lib/),
# reading the cells built here; output in LOG. Returns {rc output}.
proc ::iffy::test::tclsh_on_copy {log args} {
    with_env [list IFFY_BUILD [::iffy::kit::build]] {
        set rc [::iffy::kit::run $log tclsh {*}$args]
    }
    return [list $rc [::iffy::kit::read_file $log]]
}

proc ::iffy::test::case {name body} {
    variable passed; variable failed; variable failures; variable pattern; variable file
    if {![string match $pattern $name]} { return }
    set t0 [clock milliseconds]
    if {[set problem [::iffy::kit::problem]] ne ""} {
        puts [format "FAIL %-48s nokit: %s" $name $problem]
        incr failed; lappend failures $name
        return
    }
    set rc [catch {uplevel #0 $body} msg opts]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {$rc == 0 || $rc == 2} {
        puts [format "pass %-48s %6ss" $name $dt]
        incr passed
    } else {
        puts [format "FAIL %-48s %6ss  %s" $name $dt $msg]
        if {[info exists ::env(IFFY_DEBUG)]} { puts [dict get $opts -errorinfo] }
        incr failed; lappend failures $name
    }
    flush stdout
}

proc ::iffy::test::main {argv} {
    variable passed; variable failed; variable pattern; variable file
    if {[llength $argv]} { set pattern [lindex $argv 0] }
    set dir [file dirname [file normalize [info script]]]
    namespace eval :: { namespace import -force ::iffy::test::assert ::iffy::test::near ::iffy::test::case }
    foreach file [lsort [glob -directory $dir {[0-9][0-9]_*.tcl}]] {
        puts "== [file tail $file]"
        set before $failed
        if {[catch {uplevel #0 [list source $file]} msg]} {
            puts "FAIL [file tail $file] did not load: $msg"
            incr failed
        }
        if {$failed > $before} {
            puts "== stopping: [file tail $file] has failures, later stages not run"
            break
        }
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

namespace eval ::iffy::test { namespace export assert near case }
exit [::iffy::test::main $argv]
