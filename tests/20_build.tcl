# Stage 20: every cell rebuilt from its Magic Tcl source.

case rebuild_every_cell {
    set root [::iffy::kit::root]
    set t0 [clock seconds]
    set rc [::iffy::kit::run [file join [::iffy::kit::build] make_cells.log] make -C $root -B cells]
    assert {$rc == 0} "make -B cells succeeds (see build/make_cells.log)"
    foreach c [::iffy::catalog::names] {
        set full [::iffy::catalog::full $c]
        assert {[file exists [file join $root cells $c.tcl]] && [file exists [file join $root cells $c.spice]]} \
            "$c has its Tcl source and its schematic"
        foreach {dir ext} {mag mag gds gds lef lef} {
            set f [file join [::iffy::kit::build] $dir $full.$ext]
            assert {[file exists $f] && [file mtime $f] >= $t0} "$f rebuilt"
        }
        # the drawn boundary is a whole number of sites, full template height
        set w [::iffy::catalog::width $c]
        assert {$w % $::iffy::tpl::site == 0} "$c is a whole number of sites ($w nm)"
    }
}

case cell_devices_follow_rules {
    # every transistor in the hand-written schematics: kit device names,
    # L 0.15 um, nfet W >= the areaid.standardc minimum (painted in every cell)
    foreach c [::iffy::catalog::active] {
        set n 0
        foreach line [split [::iffy::kit::read_file [::iffy::lvs::schematic $c]] \n] {
            if {![string match X* $line]} continue
            incr n
            set model [lindex $line 5]
            assert {$model in [list $::iffy::tpl::nfet $::iffy::tpl::pfet]} "$c: $model is an allowed device"
            regexp {l=([0-9.]+)} $line -> l
            regexp {w=([0-9.]+)} $line -> w
            assert {round($l * 1000) == $::iffy::tpl::gate_length} "$c: L $l"
            if {$model eq $::iffy::tpl::nfet} {
                assert {round($w * 1000) >= $::iffy::tpl::nfet_wmin_stdc} "$c: nfet W $w"
            }
        }
        assert {$n > 0} "$c has devices"
        set mag [::iffy::kit::read_file [file join [::iffy::kit::build] mag [::iffy::catalog::full $c].mag]]
        set u [::iffy::catalog::mag_unit $mag]
        assert {[regexp {MASKHINTS_STDCELL 0 0 (\d+) (\d+)} $mag -> w h] && round($w * $u) == [::iffy::catalog::width $c] && round($h * $u) == $::iffy::tpl::height} \
            "$c carries areaid.standardc over its whole boundary"
    }
}

case signal_pins_on_tracks {
    # every signal pin (li1) holds a whole mcon centred on a crossing of a
    # published pin track (site centre x, met1 track y), so the router can
    # drop onto it on-grid
    set half [expr {$::iffy::tpl::mcon_size / 2}]
    foreach c [::iffy::catalog::active] {
        set full [::iffy::catalog::full $c]
        set lef [::iffy::kit::read_file [file join [::iffy::kit::build] lef $full.lef]]
        set nsites [expr {[::iffy::catalog::width $c] / $::iffy::tpl::site}]
        set pins [concat [::iffy::catalog::get $c inputs] [::iffy::catalog::get $c outputs]]
        foreach p $pins {
            assert {[regexp "PIN $p\n(.*?)END $p" $lef -> body]} "$c has LEF pin $p"
            assert {[string match "*LAYER li1*" $body]} "$c/$p is on li1"
            set ok 0
            foreach {- x0 y0 x1 y1} [regexp -all -inline {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $body] {
                lassign [lmap v [list $x0 $y0 $x1 $y1] {expr {round($v * 1000)}}] x0 y0 x1 y1
                foreach x [::iffy::tpl::pin_tracks_x $nsites] {
                    foreach y [::iffy::tpl::pin_tracks_y] {
                        if {$x - $half >= $x0 && $x + $half <= $x1 && $y - $half >= $y0 && $y + $half <= $y1} { set ok 1 }
                    }
                }
            }
            assert {$ok} "$c/$p holds an mcon on a pin-track crossing"
        }
    }
}

case build_without_kit_is_never_a_pass {
    # In a build tree of its own: `make cells` without the kit fails and
    # draws nothing; cells as a broken build leaves them (an empty box from
    # Magic's "minimum" tech, a logic cell with no transistor) fail DRC, LVS
    # and LEF; `make cells` with the kit rebuilds them, and the counts are
    # right again.
    set root [::iffy::kit::root]
    set b [file join [::iffy::kit::build] nokit_build]
    file delete -force $b
    set make [list make -C $root BUILD=$b cells]
    foreach change [list {PDK_ROOT -unset} {PDK nokit}] {
        set rc [::iffy::test::with_env $change { ::iffy::kit::run $b/make_nokit.log {*}$make }]
        set log [::iffy::kit::read_file $b/make_nokit.log]
        assert {$rc != 0 && [string match "*nokit*" $log]} "make cells without the kit ($change) fails saying nokit: $rc"
        assert {[glob -nocomplain $b/mag/*.mag] eq {}} "nothing drawn without the kit ($change): [glob -nocomplain $b/mag/*.mag]"
    }
    # the broken build's cells, newer than every source
    file mkdir $b/mag
    set cases [file join $root tests cases build]
    file copy $cases/iffy__inv_2.minimum.mag $b/mag/iffy__inv_2.mag
    file copy $cases/iffy__buf_2.nodevices.mag $b/mag/iffy__buf_2.mag
    ::iffy::test::with_env [list IFFY_BUILD $b] {
        foreach {cmd why} {{drc inv_2} {built in tech 'minimum'} {lvs inv_2} {built in tech 'minimum'}
                           {drc buf_2} {holds no nmos, pmos} {lvs buf_2} {holds no nmos, pmos}} {
            lassign [::iffy::test::cli {*}$cmd] rc out
            assert {$rc == 1 && [string match "*FAIL*$why*" $out]} "$cmd on the broken build fails ($why): $rc $out"
        }
        lassign [::iffy::test::cli lef merge $b/lef/iffy.lef] rc out
        assert {$rc == 1 && ![file exists $b/lef/iffy.lef]} "lef merge of the broken build fails: $rc $out"
    }
    # with the kit: the broken cells are rebuilt, not taken as up to date
    set rc [::iffy::kit::run $b/make_kit.log {*}$make]
    assert {$rc == 0} "make cells with the kit (see $b/make_kit.log)"
    foreach c {inv_2 buf_2} {
        set mag [::iffy::kit::read_file $b/mag/[::iffy::catalog::full $c].mag]
        assert {[string match "*\ntech $::iffy::tpl::kit\n*" $mag] && [string match "*<< nmos >>*" $mag]} "$c rebuilt in the kit"
    }
    ::iffy::test::with_env [list IFFY_BUILD $b] {
        foreach c {inv_2 buf_2} {
            lassign [::iffy::test::cli drc $c] rc out
            assert {$rc == 0 && [string match "fast 0  full 0*" $out]} "drc $c on the rebuilt cell: $rc $out"
            lassign [::iffy::test::cli lvs $c] rc out
            assert {$rc == 0 && [string match "match*" $out]} "lvs $c on the rebuilt cell: $rc $out"
        }
    }
    puts "    without the kit: make fails, nothing drawn; broken cells fail drc/lvs/lef; rebuilt with the kit: clean"
}
