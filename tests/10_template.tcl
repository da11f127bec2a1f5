# Stage 10: the template and the command line, no layout needed.

case template_geometry {
    assert {$::iffy::tpl::height == 3330 && $::iffy::tpl::site == 480 && $::iffy::tpl::m1_pitch == 370} \
        "template is 3.33 um high on a 0.48 um site and 0.37 um met1 pitch"
    # every pin track clears both rails by met1 spacing
    foreach y [::iffy::tpl::pin_tracks_y] {
        assert {$y - 70 - 140 >= $::iffy::tpl::rail_width / 2} "track $y clears VGND"
        assert {$y + 70 + 140 <= $::iffy::tpl::height - $::iffy::tpl::rail_width / 2} "track $y clears VPWR"
    }
}

case tap_pitch_derivation {
    set p [::iffy::tpl::max_tap_pitch_sites]
    set w [expr {$::iffy::tpl::tap_contact_x1 - $::iffy::tpl::tap_contact_x0}]
    # the largest pitch whose worst diffusion stays under the LU limit ...
    assert {($p * $::iffy::tpl::site - $w) / 2.0 < $::iffy::tpl::lu_limit} "pitch $p keeps diff within 15 um"
    # ... and one site more would not
    assert {(($p + 1) * $::iffy::tpl::site - $w) / 2.0 >= $::iffy::tpl::lu_limit} "pitch [expr {$p+1}] is too far"
    set e [::iffy::tpl::max_tap_end_sites]
    assert {$e * $::iffy::tpl::site + $::iffy::tpl::tap_contact_x0 < $::iffy::tpl::lu_limit} "end gap $e"
    assert {($e + 1) * $::iffy::tpl::site + $::iffy::tpl::tap_contact_x0 >= $::iffy::tpl::lu_limit} "end gap [expr {$e+1}] too far"
}

case corners_published {
    assert {[::iffy::tpl::corner_tag tt] eq "tt_027C_1v80"} "tt tag"
    assert {[::iffy::tpl::corner_tag ss] eq "ss_125C_1v60"} "ss tag"
    assert {[::iffy::tpl::corner_tag ff] eq "ff_n40C_1v95"} "ff tag"
}

# Run the command line the way a user does; returns {exit-code output}.
proc ::iffy::test::cli {args} {
    set rc [catch {exec tclsh [file join [::iffy::kit::root] iffy.tcl] {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    } else { set code 0 }
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $code $out]
}

case cli_bad_input {
    lassign [::iffy::test::cli drc no_such_cell] rc out
    assert {$rc == 2 && [string match "*unknown cell 'no_such_cell'*inv_2*" $out]} "unknown cell lists the known ones: $rc $out"
    assert {[llength [split [string trim $out] \n]] == 1} "one line: $out"
    lassign [::iffy::test::cli char inv_2 -corner xx -temp 27] rc out
    assert {$rc == 2 && [string match "*unknown corner 'xx'*" $out]} "unknown corner: $rc $out"
    foreach n {4 1 -3 five 0x7 7.0 "" 0} {
        lassign [::iffy::test::cli struct ro -stages $n -cell inv_2] rc out
        assert {$rc == 2 && [string match "*odd whole number*" $out]} "stages '$n' refused: $rc $out"
    }
    foreach n {1 0 -2 five 0x7 2.0 ""} {
        lassign [::iffy::test::cli struct chain -stages $n -cell dfrtp_1] rc out
        assert {$rc == 2 && [string match "*whole number >= 2*" $out]} "chain stages '$n' refused: $rc $out"
    }
    # a chain needs a flip-flop with a reset, a ring an inverting cell: one line each, before any flow runs
    foreach {kind cell want} {chain inv_2 "*not a rising-edge flip-flop*dfrtp_1*" ro dfrtp_1 "*not a one-input inverting cell*inv_2*" ro nocell "*unknown cell*"} {
        lassign [::iffy::test::cli struct $kind -stages 5 -cell $cell] rc out
        assert {$rc == 2 && [string match $want $out] && [llength [split [string trim $out] \n]] == 1} "struct $kind of $cell refused in one line: $rc $out"
    }
    lassign [::iffy::test::cli struct nokind -stages 5] rc out
    assert {$rc == 2 && [string match "*struct kinds: ro, chain*" $out]} "unknown structure kind: $rc $out"
    lassign [::iffy::test::cli frobnicate] rc out
    assert {$rc == 2} "unknown command: $rc"
}

case cli_numbers_are_decimal {
    # a leading zero is not octal: Tcl's expr would read 011 as 9 and 027 as 23
    assert {[::iffy::cli::decimal_int 011 -stages] == 11} "011 is eleven"
    assert {[::iffy::cli::decimal_int 009 -stages] == 9} "009 is nine (not an octal error)"
    assert {[::iffy::cli::decimal_num 027 -temp] == 27} "-temp 027 is 27 C"
    assert {[::iffy::cli::decimal_num -040 -temp] == -40} "-temp -040 is -40 C"
    assert {[catch {::iffy::cli::decimal_int 0x11 -stages}]} "hex refused"
    assert {[catch {::iffy::cli::decimal_num 1e2x -temp}]} "junk refused"
    # -stages 010 is ten, an even count: refused as even, not read as 8
    lassign [::iffy::test::cli struct ro -stages 010 -cell inv_2] rc out
    assert {$rc == 2 && [string match "*not '010'*" $out]} "010 (ten) is even and refused: $rc $out"
    # and the library name at -temp 085 is 85 C
    assert {[::iffy::char::libname tt [::iffy::cli::decimal_num 085 -temp]] eq "iffy__tt_085C_1v80"} "085 C"
}

case cli_stray_arguments_refused {
    # each command takes exactly its arguments; anything more is one line, exit 2
    set dir [::iffy::kit::rundir cli_stray]
    foreach cmd [list {drc inv_2 extra} {lvs inv_2 extra} {views extra} [list pitch $dir/a $dir/b] \
                     [list lef merge $dir/x.lef extra] {char inv_2 -corner} {char inv_2 extra} \
                     {struct ro -stages 5 -cell inv_2 extra} {struct ro -stages 5 -cell} {pitch -x} \
                     {struct chain -stages 64 -cell dfrtp_1 extra} {struct chain -stages} \
                     [list report flops $dir/r.md extra] {report} {report flops -x} {report nothing}] {
        lassign [::iffy::test::cli {*}$cmd] rc out
        assert {$rc == 2} "'$cmd' refused with exit 2: $rc $out"
        assert {[llength [split [string trim $out] \n]] == 1} "'$cmd': one line: $out"
    }
    assert {![file exists $dir/a] && ![file exists $dir/x.lef] && ![file exists $dir/r.md]} "nothing written by a refused command"
}

case nokit_every_command {
    # Each command, with PDK_ROOT unset, pointing nowhere, and PDK naming a
    # kit that is not this one (the made-up name nokit), says nokit and
    # exits with its own code; the environment is put back exactly.
    set before [array get ::env]
    set dir [::iffy::kit::rundir nokit]
    set cmds [list {drc inv_2} {lvs inv_2} {char inv_2 -corner tt} {struct ro -stages 5 -cell inv_2} {struct chain} \
                  [list lef merge $dir/x.lef] {views} [list pitch $dir/pitch.md] [list report flops $dir/flops.md]]
    set codes {}
    foreach cmd $cmds {
        foreach change [list {PDK_ROOT -unset} [list PDK_ROOT $dir/nowhere] {PDK nokit}] {
            lassign [::iffy::test::with_env $change { ::iffy::test::cli {*}$cmd }] rc out
            assert {[string match "nokit*" $out] && [llength [split [string trim $out] \n]] == 1} "$cmd ($change) says nokit in one line: $out"
            assert {$rc ni {0 1 2 4}} "$cmd ($change): nokit code $rc differs from pass/fail/usage/tool"
            if {[dict exists $codes [lindex $cmd 0]]} {
                assert {[dict get $codes [lindex $cmd 0]] == $rc} "$cmd: one code whatever the kit problem"
            }
            dict set codes [lindex $cmd 0] $rc
        }
    }
    assert {[dict size $codes] == 8} "every command tried: [dict keys $codes]"
    assert {[llength [lsort -unique [dict values $codes]]] == [dict size $codes]} "distinct codes: $codes"
    assert {![file exists $dir/x.lef] && ![file exists $dir/pitch.md] && ![file exists $dir/flops.md]} "nothing written without the kit"
    assert {[lsort -stride 2 $before] eq [lsort -stride 2 [array get ::env]]} "the environment is as it was"
    assert {[::iffy::kit::problem] eq ""} "and the kit is found again"
}

case corner_tag_with_temperature {
    # -temp overrides the corner's own temperature in the library name
    assert {[::iffy::char::libname tt 27] eq "iffy__tt_027C_1v80"} "tt at 27"
    assert {[::iffy::char::libname tt 85] eq "iffy__tt_085C_1v80"} "tt at 85: [::iffy::char::libname tt 85]"
    assert {[::iffy::char::libname ss -40] eq "iffy__ss_n40C_1v60"} "ss at -40"
}
