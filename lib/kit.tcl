# The process kit and the tools: where they are, whether they are there, and
# how every step runs them (one run folder per job, logs kept beside it).
namespace eval ::iffy::kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the build tree: build/ under the project, or IFFY_BUILD (the Makefile's
    # BUILD passes it on, so `make BUILD=dir` and the tools agree)
    variable build $root/build
    if {[info exists ::env(IFFY_BUILD)] && $::env(IFFY_BUILD) ne ""} {
        set build [file normalize $::env(IFFY_BUILD)]
    }
}

proc ::iffy::kit::root {} { variable root; return $root }
proc ::iffy::kit::build {} { variable build; return $build }

# Why the kit cannot be used, or "" when it can: PDK_ROOT must be set, PDK (if
# set) must name the kit the template was drawn for, and the kit must carry
# the Magic, Netgen and model files the steps read.
proc ::iffy::kit::problem {} {
    set kit $::iffy::tpl::kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return "PDK_ROOT is not set"
    }
    if {[info exists ::env(PDK)] && $::env(PDK) ne "" && $::env(PDK) ne $kit} {
        return "PDK=$::env(PDK) is not the kit this library is drawn for ($kit)"
    }
    foreach f [list libs.tech/magic/$kit.magicrc libs.tech/magic/$kit.tech \
                   libs.tech/netgen/${kit}_setup.tcl $::iffy::tpl::model_file] {
        if {![file exists [file join $::env(PDK_ROOT) $kit $f]]} {
            return "unknown kit at PDK_ROOT=$::env(PDK_ROOT): no $kit/$f"
        }
    }
    return ""
}

# What the kit's Magic build stamp says: the kit and its tech file, with
# the tech file's size and time, so a cell drawn under another kit (or none)
# is never taken as up to date. "" when the kit cannot be used.
proc ::iffy::kit::stamp_text {} {
    if {[problem] ne ""} { return "" }
    set tech [path libs.tech/magic/$::iffy::tpl::kit.tech]
    return "kit $::iffy::tpl::kit tech $tech size [file size $tech] mtime [file mtime $tech]\n"
}

proc ::iffy::kit::path {rel} {
    return [file join $::env(PDK_ROOT) $::iffy::tpl::kit $rel]
}

# A fresh run folder for one job. Each job gets its own, named after what it
# does, so parallel jobs never share one.
proc ::iffy::kit::rundir {name} {
    variable build
    set d [file join $build run $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run a command, output into LOG; return its exit status (never raises).
proc ::iffy::kit::run {log args} {
    file mkdir [file dirname $log]
    set rc [catch {exec {*}$args >& $log < /dev/null} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    # exec failed to start the program at all
    set f [open $log a]; puts $f "exec failed: $msg"; close $f
    return 127
}

# How many jobs may run at once: IFFY_JOBS if set, else the machine's cores
# (read, never assumed). Each job is one single-threaded tool run.
proc ::iffy::kit::jobs {} {
    if {[info exists ::env(IFFY_JOBS)] && [string is integer -strict $::env(IFFY_JOBS)] && $::env(IFFY_JOBS) > 0} {
        return $::env(IFFY_JOBS)
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} { return 1 }
    return $n
}

# Run independent commands side by side, LIMIT (default [jobs]) at a time.
# JOBS is a list of {dir log cmd ...}: each runs in its own folder DIR with
# its output in LOG; lines of it matching the glob pattern ECHO (if any)
# are printed here as they come. Returns the exit codes, in order.
proc ::iffy::kit::parallel {jobs {limit {}} {echo {}}} {
    variable par
    if {$limit eq {}} { set limit [jobs] }
    set par(echo) $echo
    set par(codes) [lrepeat [llength $jobs] {}]
    set par(running) 0
    set next 0
    while {$next < [llength $jobs] || $par(running)} {
        while {$next < [llength $jobs] && $par(running) < $limit} {
            set cmd [lassign [lindex $jobs $next] dir log]
            file mkdir $dir [file dirname $log]
            set out [open $log w]
            set f [open |[list sh -c {cd "$0" && exec "$@"} $dir {*}$cmd < /dev/null 2>@1] r]
            fconfigure $f -blocking 0
            set par(part,$next) ""
            fileevent $f readable [list ::iffy::kit::parallel_read $f $out $next]
            incr par(running)
            incr next
        }
        vwait ::iffy::kit::par(running)
    }
    return $par(codes)
}

proc ::iffy::kit::parallel_read {f out i} {
    variable par
    set data [read $f]
    puts -nonewline $out $data
    if {$par(echo) ne ""} {
        set lines [split $par(part,$i)$data \n]
        set par(part,$i) [lindex $lines end]
        foreach l [lrange $lines 0 end-1] { if {[string match $par(echo) $l]} { puts $l; flush stdout } }
    }
    if {![eof $f]} return
    fconfigure $f -blocking 1
    set rc [catch {close $f} msg opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}]
    }
    close $out
    lset par(codes) $i $rc
    incr par(running) -1
}

# Run BODY (Tcl) inside Magic in batch mode, in RUNDIR. The body sees the
# template, the Magic-side helpers and the built cells. Lines it prints as
#   IFFY-RESULT key value ...
# come back as a list of dicts; an error inside the body is raised here.
proc ::iffy::kit::magic {rundir body} {
    variable root; variable build
    set script [file join $rundir magic_run.tcl]
    set f [open $script w]
    puts $f [list set ::iffy_root $root]
    puts $f [list set ::iffy_build $build]
    puts $f {
        source $::iffy_root/lib/template.tcl
        source $::iffy_root/lib/magic/layout.tcl
        source $::iffy_root/lib/magic/asm.tcl
        addpath $::iffy_build/mag
    }
    puts $f [list cd $rundir]
    puts $f [list set ::iffy_body $body]
    puts $f {if {[catch {uplevel #0 $::iffy_body} err]} {
        puts "IFFY-ERROR [string map {\n { | }} $err]"
        puts $::errorInfo
    }}
    puts $f "quit -noprompt"
    close $f
    set log [file join $rundir magic.log]
    set rc [run $log magic -dnull -noconsole -rcfile [path libs.tech/magic/$::iffy::tpl::kit.magicrc] $script]
    set results {}
    set fh [open $log]
    foreach line [split [read $fh] \n] {
        if {[string match "IFFY-RESULT *" $line]} { lappend results [string range $line 12 end] }
        if {[string match "IFFY-ERROR *" $line]} {
            close $fh
            error "magic ($rundir): [string range $line 11 end]"
        }
    }
    close $fh
    if {$rc != 0} { error "magic exited $rc, see $log" }
    return $results
}

# The one ngspice invocation: batch, one thread (set in the deck's .spiceinit).
proc ::iffy::kit::spiceinit {rundir} {
    write_file [file join $rundir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

proc ::iffy::kit::ngspice {rundir deck} {
    spiceinit $rundir
    set log [file join $rundir [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $rundir
    set rc [run $log ngspice -b $deck]
    cd $here
    if {$rc != 0} { error "ngspice exited $rc on $deck, see $log" }
    return $log
}

# --- an ngspice session driven line by line -----------------------------------------
# Characterization decides each flip-flop constraint run from the runs before
# it, so its one ngspice process per corner runs in pipe mode: commands go in
# as they are decided, output comes back line by line (through stdbuf: a pipe
# would otherwise hold it in 4 kB blocks). Everything sent is kept in
# DIR/NAME.sp, as a batch deck that reruns the session, and everything
# ngspice printed in DIR/NAME.log. A session is a handle into spice().
namespace eval ::iffy::kit {
    variable spice
    array set spice {next 0}
}
proc ::iffy::kit::spice_open {dir name} {
    variable spice
    spiceinit $dir
    set h s[incr spice(next)]
    set spice($h,deck) [file join $dir $name.sp]
    set spice($h,log) [file join $dir $name.log]
    set spice($h,n) 0
    set f [open |[list sh -c {cd "$0" && exec stdbuf -oL ngspice -p} $dir 2>@1] r+]
    fconfigure $f -buffering line -translation lf
    set spice($h,chan) $f
    set spice($h,pid) [lindex [pid $f] end]
    set spice($h,deckf) [open $spice($h,deck) w]
    puts $spice($h,deckf) "* iffy-taps: the commands of one ngspice session (pipe mode), as a batch deck\nvkeep nkeep 0 0\nrkeep nkeep 0 1\n.control"
    set spice($h,logf) [open $spice($h,log) w]
    spice_do $h [list "set noaskquit"]
    return $h
}

# Send LINES to session H and wait until ngspice has run them. Returns the
# lines it printed that begin "IFFY ", each as a list without that word. An
# ngspice that ends in the middle is an error naming its log.
proc ::iffy::kit::spice_do {h lines} {
    variable spice
    set f $spice($h,chan)
    set mark "IFFY-SYNC [incr spice($h,n)]"
    foreach l $lines { puts $f $l; puts $spice($h,deckf) $l }
    puts $f "echo $mark"
    set out {}
    while {1} {
        if {[gets $f line] < 0} {
            close $spice($h,deckf); close $spice($h,logf)
            catch {close $f}
            error "ngspice ended in the middle of a session, see $spice($h,log)"
        }
        if {$line eq $mark} break
        puts $spice($h,logf) $line
        if {[string match "IFFY *" $line]} { lappend out [lrange $line 1 end] }
    }
    flush $spice($h,deckf); flush $spice($h,logf)
    return $out
}

# CPU seconds (user and system) session H's ngspice has used so far, read
# from /proc (0 where there is none)
proc ::iffy::kit::spice_cpu {h} {
    variable spice; variable clk_tck
    if {![info exists clk_tck]} {
        if {[catch {exec getconf CLK_TCK} clk_tck] || ![string is integer -strict $clk_tck]} { set clk_tck 100 }
    }
    if {[catch {read_file /proc/$spice($h,pid)/stat} st]} { return 0.0 }
    set fields [split [string trim [string range $st [string last ")" $st]+2 end]]]
    return [expr {([lindex $fields 11] + [lindex $fields 12]) / double($clk_tck)}]
}

# End session H; returns its CPU seconds.
proc ::iffy::kit::spice_close {h} {
    variable spice
    set cpu [spice_cpu $h]
    set f $spice($h,chan)
    puts $f quit
    while {[gets $f line] >= 0} { puts $spice($h,logf) $line }
    catch {close $f}
    puts $spice($h,deckf) "quit\n.endc\n.end"
    close $spice($h,deckf); close $spice($h,logf)
    array unset spice $h,*
    return $cpu
}

# The table rows of a markdown TEXT (the reports): {heading fields ...},
# HEADING the text of the "## " heading above the row ("" before any),
# FIELDS its cells, trimmed; the header's rule rows (---) left out
proc ::iffy::kit::md_rows {text} {
    set out {}
    set heading ""
    foreach line [split $text \n] {
        if {[regexp {^## (.*)$} $line -> heading]} continue
        if {![string match "|*|" [string trimright $line]]} continue
        set f [lmap x [lrange [split [string trimright $line] |] 1 end-1] {string trim $x}]
        if {[string match ---* [lindex $f 0]]} continue
        lappend out $heading $f
    }
    return $out
}

proc ::iffy::kit::read_file {path} {
    set f [open $path]; set s [read $f]; close $f; return $s
}

proc ::iffy::kit::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}
