# Stage 35: the tap policy. The derived pitch is tight: a row of inv_2 with
# taps at exactly the pitch passes full DRC, one site more fires LU.2/LU.3.
# The committed report must be what the layout gives today.

case tap_pitch_tight {
    set t [::iffy::rowcheck::tightness]
    set at [dict get $t at_pitch]
    set past [dict get $t one_site_more]
    assert {[dict get $at fast] == 0 && [dict get $at full] == 0} "row at the derived pitch is clean: $at"
    set lu [lsearch -all -inline -regexp [dict keys [dict get $past full_rules]] {^LU\.[23]$}]
    assert {[dict get $past fast] == 0 && [llength $lu]} "one site more: fast stays 0, full fires LU.2/LU.3: $past"
    assert {[dict exists $t excess_hi] && [dict get $t excess_hi] > 0 && [dict get $t excess_hi] <= $::iffy::tpl::site \
            && [dict get $t excess_hi] - [dict get $t excess_lo] <= 5} "smallest excess found to 5 nm: $t"
    # the bisection's rows differ from the pitch row only in LU rules
    foreach r [dict get $t bisect] {
        foreach rule [dict keys [dict get $r full_rules]] {
            assert {$rule in {LU.2 LU.3}} "bisection row at [dict get $r x] fires only LU rules: $rule"
        }
    }
    set committed [::iffy::kit::read_file [file join [::iffy::kit::root] reports tap_pitch.md]]
    assert {$committed eq [::iffy::rowcheck::report_text $t]} "reports/tap_pitch.md is current (tclsh iffy.tcl pitch)"
}

case row_check_catches_tap_past_pitch {
    set site $::iffy::tpl::site
    set p [::iffy::tpl::max_tap_pitch_sites]
    set x1 [expr {2 * $p * $site}]
    set good [list r 0 $x1 [list 0 [expr {$p * $site}] [expr {$x1 - $site}]]]
    assert {[::iffy::rowcheck::rows [list $good]] eq {}} "taps at the pitch pass: [::iffy::rowcheck::rows [list $good]]"
    # planted: the middle tap moved one site past the pitch
    set bad [list r 0 $x1 [list 0 [expr {($p + 1) * $site}] [expr {$x1 - $site}]]]
    set v [::iffy::rowcheck::rows [list $bad]]
    assert {[llength $v] == 1 && [string match "*[expr {$p + 1}].0 sites apart*" $v]} "one site past the pitch is caught: $v"
    # and a row end left too long
    set e [::iffy::tpl::max_tap_end_sites]
    set v [::iffy::rowcheck::rows [list [list r 0 [expr {($e + 2) * $site}] [list [expr {($e + 1) * $site}]]]]]
    assert {[string match "*from the row start*" $v]} "row start too far from a tap: $v"
    assert {[::iffy::rowcheck::rows {{r 0 4800 {}}}] ne {}} "a row with no tap is caught"
}

case row_check_limits_exact {
    # each limit of the row check, exactly at it (passes) and one site past
    # it (fails, naming that limit): the tap pitch, and both row ends
    set site $::iffy::tpl::site
    set tapw [expr {$::iffy::tpl::tap_sites * $site}]
    set p [::iffy::tpl::max_tap_pitch_sites]
    set e [::iffy::tpl::max_tap_end_sites]
    foreach extra {0 1} {
        # left end: E (+1) sites before the first tap, the second at the pitch
        set t0 [expr {($e + $extra) * $site}]
        set row [list left 0 [expr {$t0 + $p * $site + $tapw}] [list $t0 [expr {$t0 + $p * $site}]]]
        set v [::iffy::rowcheck::rows [list $row]]
        if {$extra} {
            assert {[llength $v] == 1 && [string match "left: [expr {$e + 1}].0 sites from the row start*" [lindex $v 0]]} "left end one site past: $v"
        } else {
            assert {$v eq {}} "left end at $e sites passes: $v"
        }
        # right end: taps at 0 and the pitch, then E (+1) sites to the row end
        set t1 [expr {$p * $site}]
        set row [list right 0 [expr {$t1 + $tapw + ($e + $extra) * $site}] [list 0 $t1]]
        set v [::iffy::rowcheck::rows [list $row]]
        if {$extra} {
            assert {[llength $v] == 1 && [string match "right: [expr {$e + 1}].0 sites from the last tap to the row end*" [lindex $v 0]]} "right end one site past: $v"
        } else {
            assert {$v eq {}} "right end at $e sites passes: $v"
        }
        # the pitch: taps exactly P (+1) sites apart, ends at zero
        set row [list pitch 0 [expr {($p + $extra) * $site + $tapw}] [list 0 [expr {($p + $extra) * $site}]]]
        set v [::iffy::rowcheck::rows [list $row]]
        if {$extra} {
            assert {[llength $v] == 1 && [string match "pitch: taps at * are [expr {$p + 1}].0 sites apart*" [lindex $v 0]]} "pitch one site past: $v"
        } else {
            assert {$v eq {}} "taps at exactly $p sites pass: $v"
        }
    }
    puts "    pitch $p sites, row ends $e sites: each passes at its limit and fails one site past"
}
