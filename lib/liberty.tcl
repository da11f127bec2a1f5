# Liberty: the writer (from ::iffy::char::run's data) and a small reader that
# turns a Liberty file into a tree, so the tests and the Verilog writer read
# figures back from the file itself rather than from the characterization.
namespace eval ::iffy::liberty {
    # Printed precision. Times in ns to 1 fs, energies in pJ and capacitances
    # in pF to 1e-8 (10 zJ, 10 zF), leakage in nW to 1e-8 (10 zW): each at
    # least 50x finer than the tolerances the regeneration check applies.
    variable fmt {time %.6f energy %.8f cap %.8f power %.8f}
}

proc ::iffy::liberty::num {kind x} {
    variable fmt
    set s [format [dict get $fmt $kind] $x]
    if {[regexp {^-0\.0+$} $s]} { set s [string range $s 1 end] }
    return $s
}

proc ::iffy::liberty::q {s} { return "\"$s\"" }

proc ::iffy::liberty::index {values kind} {
    set out {}
    foreach v $values { lappend out [num $kind $v] }
    return [q [join $out {, }]]
}

# A table group, values one row per index_1 (a slew); index_2 a load
# (I2KIND cap) or, for a constraint, the constrained pin's slew (time)
proc ::iffy::liberty::table {ind name template slews loads rows kind {i2kind cap}} {
    set s "$ind$name ([q $template]) \{\n"
    append s "$ind    index_1([index $slews time]);\n"
    append s "$ind    index_2([index $loads $i2kind]);\n"
    set r {}
    foreach row $rows {
        set vals {}
        foreach v $row { lappend vals [num $kind $v] }
        lappend r [q [join $vals {, }]]
    }
    append s "$ind    values([join $r ", \\\n$ind           "]);\n"
    append s "$ind\}\n"
    return $s
}

# The supply pins: VPWR/VGND with their bias pins like the kit's cells, or
# (taps and fill, whose LEF has no VPB/VNB) the two rails only.
proc ::iffy::liberty::pg_pins {ind bias} {
    set s ""
    append s "${ind}pg_pin (\"VGND\") \{\n$ind    pg_type : \"primary_ground\";\n"
    if {$bias} { append s "$ind    related_bias_pin : \"VNB\";\n" }
    append s "$ind    voltage_name : \"VGND\";\n$ind\}\n"
    if {$bias} {
        append s "${ind}pg_pin (\"VNB\") \{\n$ind    pg_type : \"pwell\";\n$ind    physical_connection : \"device_layer\";\n$ind    voltage_name : \"VNB\";\n$ind\}\n"
        append s "${ind}pg_pin (\"VPB\") \{\n$ind    pg_type : \"nwell\";\n$ind    physical_connection : \"device_layer\";\n$ind    voltage_name : \"VPB\";\n$ind\}\n"
    }
    append s "${ind}pg_pin (\"VPWR\") \{\n$ind    pg_type : \"primary_power\";\n"
    if {$bias} { append s "$ind    related_bias_pin : \"VPB\";\n" }
    append s "$ind    voltage_name : \"VPWR\";\n$ind\}\n"
    return $s
}

proc ::iffy::liberty::area {cell} {
    # um^2, from the drawn width and the template height (both nm)
    return [format %.4f [expr {[::iffy::catalog::width $cell] * $::iffy::tpl::height / 1.0e6}]]
}

# What is wrong with the `area` of the cells of Liberty FILE against the
# layout, read from LEF (each MACRO's SIZE: its boundary, width by height):
# every cell has a macro, and its area is width x height (um^2) to the four
# decimals the file writes. A list of problems naming cell and area, empty
# when every cell holds.
proc ::iffy::liberty::area_problems {file lef} {
    set sizes {}
    set macro {}
    foreach line [split [::iffy::kit::read_file $lef] \n] {
        if {[regexp {^MACRO (\S+)} $line -> macro]} continue
        if {$macro ne {} && [regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;} $line -> w h]} { dict set sizes $macro [list $w $h] }
        if {[regexp {^END (\S+)} $line -> e] && $e eq $macro} { set macro {} }
    }
    set out {}
    set cells [children [read $file] cell]
    if {![llength $cells]} { return [list "$file holds no cell"] }
    foreach c $cells {
        set name [unq [lindex $c 1 0]]
        set a [attr $c area {}]
        if {$a eq {}} { lappend out "$name has no area"; continue }
        if {![dict exists $sizes $name]} { lappend out "$name (area $a) has no macro in $lef"; continue }
        lassign [dict get $sizes $name] w h
        set want [format %.4f [expr {$w * $h}]]
        if {[format %.4f $a] ne $want} { lappend out "$name: area $a, the layout's $w x $h = $want um^2" }
    }
    return $out
}

# Each signal pin's related_power_pin and related_ground_pin held to the
# cell's pg_pin groups and to its extraction: the power pin a pg_pin of
# type primary_power, the ground pin one of primary_ground, and each the
# rail the pin's transistors reach that way (::iffy::lvs::pin_supplies: an
# output's pull-up pfets and pull-down nfets, an input's gated stages) where
# they reach one (a tie's HI has no pull-down). NETS: cell name -> its
# extracted netlist. Returns the problems, {} when every pin holds; a file
# with no signal pin, or a cell with pins and no netlist, is a problem.
proc ::iffy::liberty::supply_problems {file nets} {
    set out {}
    set n 0
    foreach c [children [read $file] cell] {
        set name [unq [lindex $c 1 0]]
        set pins [children $c pin]
        if {![llength $pins]} continue
        if {![dict exists $nets $name]} { lappend out "$name: no extraction to hold its pins' supplies to"; continue }
        set pg {}
        foreach g [children $c pg_pin] { dict set pg [lindex $g 1 0] [attr $g pg_type {}] }
        # the rails the layout has (a pg_pin it lacks is reached by nothing)
        set drawn [dict get [::iffy::lvs::subckt_body [dict get $nets $name] $name] pins]
        set rails [lmap r [dict keys $pg] {expr {$r in $drawn ? $r : [continue]}}]
        set reach [::iffy::lvs::pin_supplies [dict get $nets $name] $name [lmap p $pins {lindex $p 1 0}] $rails]
        foreach p $pins {
            set pin [lindex $p 1 0]
            foreach {a type side how} {related_power_pin primary_power power "pull-up pfets" related_ground_pin primary_ground ground "pull-down nfets"} {
                incr n
                set v [attr $p $a {}]
                set reached [dict get $reach $pin $side]
                if {$v eq {}} {
                    lappend out "$name $pin: no $a"
                } elseif {![dict exists $pg $v] || [dict get $pg $v] ne $type} {
                    lappend out "$name $pin: $a $v is no $type pg_pin (pg_pins: $pg)"
                } elseif {[llength $reached] && $v ni $reached} {
                    lappend out "$name $pin: $a $v, where its $how reach [join $reached {, }]"
                }
            }
        }
    }
    if {$n == 0} { lappend out "$file: no signal pin to check" }
    return $out
}

# Liberty `when` of a leakage state "A=0,B=1" -> "!A&B"
proc ::iffy::liberty::when {state} {
    set t {}
    foreach kv [split $state ,] {
        lassign [split $kv =] p v
        lappend t [expr {$v ? $p : "!$p"}]
    }
    return [join $t &]
}

# Write the library NAME from DATA (see ::iffy::char::run) to PATH. Every
# tap and fill cell of the catalog goes in too: area and rails, no timing;
# a tie with its leakage and constant outputs (tie_cell).
proc ::iffy::liberty::write {path name data} {
    set vdd [dict get $data vdd]; set temp [dict get $data temp]
    set slews [dict get $data slews]; set loads [dict get $data loads]
    set ns [llength $slews]; set nl [llength $loads]
    set dt delay_${ns}x${nl}; set et energy_${ns}x${nl}
    set opc [string range $name [string length $::iffy::tpl::prefix] end]
    set V [format %.2f $vdd]; set T [format %.1f $temp]
    set s "/* $name: iffy-taps cells on $::iffy::tpl::kit, characterized by\n"
    append s "   `tclsh iffy.tcl char all -corner [dict get $data corner]` from Magic-extracted netlists\n"
    append s "   (with coupling caps) in one ngspice session; models $::iffy::tpl::model_file,\n"
    set drv $::iffy::char::driver
    append s "   section [::iffy::tpl::corner [dict get $data corner] section]. Inputs driven by the edge of a chain of our own $drv\n"
    append s "   stretched to each slew index. Pin capacitance by delay matching: each input driven by our\n"
    append s "   $drv, extra capacitance on its output making the pin's edge [lindex [::iffy::char::nominal_point] 0] ns (20-80%); the lumped\n"
    append s "   capacitor that, in the pin's place on the same driver and extra capacitance, gives the\n"
    append s "   driver the same delay (its input's 50% to the pin's 50%) is rise_capacitance for the pin\n"
    append s "   rising, fall_capacitance falling; capacitance is their mean. Generated: do not edit. */\n"
    append s "library ([q $name]) \{\n"
    append s "    technology (\"cmos\");\n    delay_model : \"table_lookup\";\n"
    append s "    bus_naming_style : \"%s\[%d\]\";\n"
    append s "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
    append s "    pulling_resistance_unit : \"1kohm\";\n    leakage_power_unit : \"1nW\";\n"
    append s "    capacitive_load_unit (1, pf);\n"
    append s "    input_threshold_pct_rise : 50.0;\n    input_threshold_pct_fall : 50.0;\n"
    append s "    output_threshold_pct_rise : 50.0;\n    output_threshold_pct_fall : 50.0;\n"
    append s "    slew_lower_threshold_pct_rise : 20.0;\n    slew_lower_threshold_pct_fall : 20.0;\n"
    append s "    slew_upper_threshold_pct_rise : 80.0;\n    slew_upper_threshold_pct_fall : 80.0;\n"
    append s "    slew_derate_from_library : 1.0;\n"
    append s "    nom_process : 1.0;\n    nom_voltage : $V;\n    nom_temperature : $T;\n"
    append s "    operating_conditions ([q $opc]) \{\n        process : 1.0;\n        voltage : $V;\n        temperature : $T;\n    \}\n"
    append s "    default_operating_conditions : [q $opc];\n"
    append s "    default_max_transition : [num time [lindex $slews end]];\n"
    append s "    default_cell_leakage_power : 0.0;\n    default_fanout_load : 1.0;\n"
    append s "    default_input_pin_cap : 0.0;\n    default_output_pin_cap : 0.0;\n    default_inout_pin_cap : 0.0;\n"
    append s "    voltage_map (VPWR, $V);\n    voltage_map (VGND, 0.0);\n"
    append s "    voltage_map (VPB, $V);\n    voltage_map (VNB, 0.0);\n"
    append s "    lu_table_template ([q $dt]) \{\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n"
    append s "        index_1([index $slews time]);\n        index_2([index $loads cap]);\n    \}\n"
    append s "    power_lut_template ([q $et]) \{\n        variable_1 : input_transition_time;\n        variable_2 : total_output_net_capacitance;\n"
    append s "        index_1([index $slews time]);\n        index_2([index $loads cap]);\n    \}\n"

    # the flip-flops' tables: constraints over CLK slew x the constrained
    # pin's slew, pulse widths over the pin's slew, the clock's energy over
    # its slew
    set seqs [lmap c [dict keys [dict get $data cells]] {expr {[::iffy::catalog::get $c kind] eq "seq" ? $c : [continue]}}]
    if {[llength $seqs]} {
        set cs [dict get $data cells [lindex $seqs 0] con_slews]
        set nc [llength $cs]
        append s "    lu_table_template ([q constraint_${nc}x${nc}]) \{\n        variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;\n"
        append s "        index_1([index $cs time]);\n        index_2([index $cs time]);\n    \}\n"
        append s "    lu_table_template ([q width_$nc]) \{\n        variable_1 : related_pin_transition;\n        index_1([index $cs time]);\n    \}\n"
        append s "    power_lut_template ([q energy_$ns]) \{\n        variable_1 : input_transition_time;\n        index_1([index $slews time]);\n    \}\n"
    }

    foreach c [::iffy::catalog::names] {
        set kind [::iffy::catalog::get $c kind]
        if {[::iffy::catalog::is_active $c] && ![dict exists $data cells $c]} continue
        if {$kind eq "seq"} {
            append s [seq_cell $c [dict get $data cells $c] $slews $loads $dt $et]
            continue
        }
        if {$kind eq "tie"} {
            append s [tie_cell $c [dict get $data cells $c] $slews $loads]
            continue
        }
        set full [::iffy::catalog::full $c]
        append s "\n    cell ([q $full]) \{\n"
        append s "        area : [area $c];\n"
        if {$kind ne "logic"} {
            # rails only, no timing. dont_touch: never resized or removed by
            # optimization; the flow places them by name (tapcell, fill).
            append s "        cell_footprint : [q ${::iffy::tpl::prefix}$kind];\n"
            append s "        dont_touch : true;\n"
            append s [pg_pins "        " 0]
            append s "    \}\n"
            continue
        }
        set cd [dict get $data cells $c]
        regsub {_[0-9]+$} $c {} foot
        append s "        cell_footprint : [q ${::iffy::tpl::prefix}$foot];\n"
        set leak [dict get $cd leakage]
        set sum 0.0
        dict for {state p} $leak {
            set sum [expr {$sum + $p}]
            append s "        leakage_power () \{\n            value : [num power $p];\n            when : [q [when $state]];\n        \}\n"
        }
        # every input state equally likely
        append s "        cell_leakage_power : [num power [expr {$sum / [dict size $leak]}]];\n"
        append s [pg_pins "        " 1]
        dict for {pin caps} [dict get $cd inputs] {
            append s "        pin ([q $pin]) \{\n            direction : input;\n"
            append s "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
            foreach k {capacitance rise_capacitance fall_capacitance} {
                append s "            $k : [num cap [dict get $caps $k]];\n"
            }
            append s "            max_transition : [num time [lindex $slews end]];\n        \}\n"
        }
        dict for {out od} [dict get $cd pins] {
            set fn [dict get [::iffy::catalog::get $c function] $out]
            append s "        pin ([q $out]) \{\n            direction : output;\n"
            append s "            function : [q ($fn)];\n"
            append s "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
            append s "            max_capacitance : [num cap [lindex $loads end]];\n"
            append s "            max_transition : [num time [lindex $slews end]];\n"
            dict for {pin arc} [dict get $od arcs] {
                set t [dict get $arc tables]
                append s "            timing () \{\n                related_pin : [q $pin];\n"
                append s "                timing_sense : [dict get $arc sense];\n                timing_type : combinational;\n"
                foreach k {cell_rise cell_fall rise_transition fall_transition} {
                    append s [table "                " $k $dt $slews $loads [dict get $t $k] time]
                }
                append s "            \}\n"
                append s "            internal_power () \{\n                related_pin : [q $pin];\n"
                foreach k {rise_power fall_power} {
                    append s [table "                " $k $et $slews $loads [dict get $t $k] energy]
                }
                append s "            \}\n"
            }
            append s "        \}\n"
        }
        append s "    \}\n"
    }
    append s "\}\n"
    ::iffy::kit::write_file $path $s
    return $path
}

# A tie cell's group: area, its one leakage state (no `when`: it holds
# always) and the mean, constant outputs (function "1" or "0", as the kit's
# conb writes them) with the grid's limits, no timing.
proc ::iffy::liberty::tie_cell {c cd slews loads} {
    set full [::iffy::catalog::full $c]
    set I "        "; set J "            "
    set s "\n    cell ([q $full]) \{\n${I}area : [area $c];\n"
    regsub {_[0-9]+$} $c {} foot
    append s "${I}cell_footprint : [q ${::iffy::tpl::prefix}$foot];\n"
    set leak [dict get $cd leakage]
    if {[dict keys $leak] ne {{}}} { error "$c: a tie has one leakage state, not [dict keys $leak]" }
    set p [dict get $leak {}]
    append s "${I}leakage_power () \{\n${J}value : [num power $p];\n$I\}\n"
    append s "${I}cell_leakage_power : [num power $p];\n"
    append s [pg_pins $I 1]
    dict for {out fn} [::iffy::catalog::get $c function] {
        if {$fn ni {0 1}} { error "$c: output $out of a tie is 0 or 1, not '$fn'" }
        append s "${I}pin ([q $out]) \{\n${J}direction : output;\n${J}function : [q $fn];\n"
        append s "${J}related_power_pin : \"VPWR\";\n${J}related_ground_pin : \"VGND\";\n"
        append s "${J}max_capacitance : [num cap [lindex $loads end]];\n"
        append s "${J}max_transition : [num time [lindex $slews end]];\n$I\}\n"
    }
    append s "    \}\n"
    return $s
}

# One flip-flop's cell group, from its data (::iffy::char::seq::collect):
# the ff group from the catalog, the rising_edge and clear arcs of Q with
# their internal energies, the constraint and pulse-width tables, the
# clock's own energy per edge, pin capacitances and leakage per state.
proc ::iffy::liberty::seq_cell {c cd slews loads dt et} {
    set full [::iffy::catalog::full $c]
    set cat [::iffy::catalog::get $c]
    set ff [dict get $cat ff]
    set cs [dict get $cd con_slews]
    set nc [llength $cs]
    set ct constraint_${nc}x${nc}; set wt width_$nc; set it energy_[llength $slews]
    set I "        "; set J "            "; set K "                "
    set s "\n    cell ([q $full]) \{\n${I}area : [area $c];\n"
    regsub {_[0-9]+$} $c {} foot
    append s "${I}cell_footprint : [q ${::iffy::tpl::prefix}$foot];\n"
    set sum 0.0
    dict for {state p} [dict get $cd leakage] {
        set sum [expr {$sum + $p}]
        append s "${I}leakage_power () \{\n$J    value : [num power $p];\n$J    when : [q [when $state]];\n$I\}\n"
    }
    # every state counted once (the states the flop can be in)
    append s "${I}cell_leakage_power : [num power [expr {$sum / [dict size [dict get $cd leakage]]}]];\n"
    lassign [dict get $ff state] iq iqn
    append s "${I}ff ([q $iq], [q $iqn]) \{\n"
    foreach k {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
        if {[dict exists $ff $k]} { append s "$J[format %s $k] : [q [dict get $ff $k]];\n" }
    }
    append s "$I\}\n"
    append s [pg_pins $I 1]
    set clock [dict get $ff clocked_on]
    set widths [dict get $cd widths]; set cons [dict get $cd constraints]
    dict for {pin caps} [dict get $cd inputs] {
        append s "${I}pin ([q $pin]) \{\n${J}direction : input;\n"
        if {$pin eq $clock} { append s "${J}clock : true;\n" }
        append s "${J}related_power_pin : \"VPWR\";\n${J}related_ground_pin : \"VGND\";\n"
        foreach k {capacitance rise_capacitance fall_capacitance} {
            append s "$J$k : [num cap [dict get $caps $k]];\n"
        }
        append s "${J}max_transition : [num time [lindex $slews end]];\n"
        if {$pin eq $clock} {
            append s "${J}internal_power () \{\n"
            foreach k {rise_power fall_power} {
                append s [table1 $K $k $it $slews [dict get $cd clock_power $k] energy]
            }
            append s "$J\}\n"
        }
        if {[dict exists $cons $pin]} {
            dict for {type t} [dict get $cons $pin] {
                append s "${J}timing () \{\n$K[format %s related_pin] : [q $clock];\n${K}timing_type : $type;\n"
                dict for {k rows} $t { append s [table $K $k $ct $cs $cs $rows time time] }
                append s "$J\}\n"
            }
        }
        if {[dict exists $widths $pin]} {
            append s "${J}timing () \{\n${K}related_pin : [q $pin];\n${K}timing_type : min_pulse_width;\n"
            dict for {k vals} [dict get $widths $pin] { append s [table1 $K $k $wt $cs $vals time] }
            append s "$J\}\n"
        }
        append s "$I\}\n"
    }
    dict for {out od} [dict get $cd pins] {
        append s "${I}pin ([q $out]) \{\n${J}direction : output;\n"
        append s "${J}function : [q [dict get $cat function $out]];\n"
        append s "${J}related_power_pin : \"VPWR\";\n${J}related_ground_pin : \"VGND\";\n"
        append s "${J}max_capacitance : [num cap [lindex $loads end]];\n"
        append s "${J}max_transition : [num time [lindex $slews end]];\n"
        # an arc that holds in one state of the other pins says so (when):
        # STA times the worst of them, the Verilog model and the bench each
        # the one that holds
        foreach arc [dict get $od arcs] {
            set pin [dict get $arc related]
            set t [dict get $arc tables]
            set when [expr {[dict get $arc when] eq "" ? "" : "${K}when : [q [dict get $arc when]];\n"}]
            append s "${J}timing () \{\n${K}related_pin : [q $pin];\n$when"
            append s "${K}timing_sense : [dict get $arc sense];\n${K}timing_type : [dict get $arc type];\n"
            foreach k {cell_rise cell_fall rise_transition fall_transition} {
                if {[dict exists $t $k]} { append s [table $K $k $dt $slews $loads [dict get $t $k] time] }
            }
            append s "$J\}\n${J}internal_power () \{\n${K}related_pin : [q $pin];\n$when"
            foreach k {rise_power fall_power} {
                if {[dict exists $t $k]} { append s [table $K $k $et $slews $loads [dict get $t $k] energy] }
            }
            append s "$J\}\n"
        }
        append s "$I\}\n"
    }
    append s "    \}\n"
    return $s
}

# A one-index table: values over INDEX
proc ::iffy::liberty::table1 {ind name template index vals kind} {
    set s "$ind$name ([q $template]) \{\n"
    append s "$ind    index_1([index $index time]);\n"
    append s "$ind    values([index $vals $kind]);\n$ind\}\n"
    return $s
}

# --- reader ------------------------------------------------------------------
# parse FILE -> a group {type args items}, items being
#   {attr NAME VALUE} | {cattr NAME ARGS} | {group TYPE ARGS ITEMS}
# Values and args lose their quotes; a table's values(...) is a cattr whose
# ARGS is the list of row strings.
proc ::iffy::liberty::read {file} {
    set text [::iffy::kit::read_file $file]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    # tokens: quoted strings, punctuation, bare words
    set toks [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set pos 0
    set top [parse_items $toks pos]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group"} { error "$file: not one library group" }
    return [lrange [lindex $top 0] 1 end]
}

proc ::iffy::liberty::unq {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

proc ::iffy::liberty::parse_items {toks posv} {
    upvar 1 $posv pos
    set items {}
    set n [llength $toks]
    while {$pos < $n} {
        set t [lindex $toks $pos]
        if {$t eq "\}"} { incr pos; return $items }
        set name $t
        incr pos
        set t [lindex $toks $pos]
        if {$t eq ":"} {
            incr pos
            set v {}
            while {[set t [lindex $toks $pos]] ne ";"} {
                if {$pos >= $n} { error "liberty: unterminated attribute $name" }
                lappend v [unq $t]; incr pos
            }
            incr pos
            lappend items [list attr $name [join $v { }]]
        } elseif {$t eq "("} {
            incr pos
            set args {}
            while {[set t [lindex $toks $pos]] ne ")"} {
                if {$pos >= $n} { error "liberty: unterminated ( after $name" }
                if {$t ne ","} { lappend args [unq $t] }
                incr pos
            }
            incr pos
            set t [lindex $toks $pos]
            if {$t eq "\{"} {
                incr pos
                set body [parse_items $toks pos]
                lappend items [list group $name $args $body]
            } else {
                if {$t eq ";"} { incr pos }
                lappend items [list cattr $name $args]
            }
        } else {
            error "liberty: unexpected '$t' after '$name'"
        }
    }
    return $items
}

# helpers on a group {type args items}
proc ::iffy::liberty::children {g type} {
    set out {}
    foreach it [lindex $g 2] {
        if {[lindex $it 0] eq "group" && [lindex $it 1] eq $type} { lappend out [lrange $it 1 end] }
    }
    return $out
}
proc ::iffy::liberty::child {g type arg} {
    foreach c [children $g $type] {
        if {[lindex $c 1 0] eq $arg} { return $c }
    }
    error "no $type ($arg) in [lindex $g 0] ([lindex $g 1 0])"
}
# attr / cattr: the value of a simple or complex attribute of group G; DEFAULT
# (if given) when G has none, else an error
proc ::iffy::liberty::attr {g name args} {
    foreach it [lindex $g 2] {
        if {[lindex $it 0] eq "attr" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    error "no attribute $name in [lindex $g 0] ([lindex $g 1 0])"
}
proc ::iffy::liberty::cattr {g name args} {
    foreach it [lindex $g 2] {
        if {[lindex $it 0] eq "cattr" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    if {[llength $args]} { return [lindex $args 0] }
    error "no $name (...) in [lindex $g 0] ([lindex $g 1 0])"
}

# numbers of a "a, b, c" string
proc ::iffy::liberty::nums {s} {
    set out {}
    foreach x [split $s ,] {
        set x [string trim $x]
        if {![string is double -strict $x]} { error "not a number in a Liberty table: '$x'" }
        lappend out $x
    }
    return $out
}

# One timing table of LIB (parsed): cell (full name), output pin, related
# pin, kind (cell_rise ...). Returns {index_1 {...} index_2 {...} values {{row} ...}}
proc ::iffy::liberty::timing_table {lib cell out related kind} {
    set p [child [child $lib cell $cell] pin $out]
    foreach t [children $p timing] {
        if {[attr $t related_pin] ne $related} continue
        return [table_of $t $kind]
    }
    error "no timing $related -> $out in $cell"
}

# A table group KIND (cell_rise, rise_constraint ...) of timing group T as
# {template NAME index_1 {...} [index_2 {...}] values {{row} ...}}: a 1-D
# table has no index_2 and one row. Indices missing from the table come from
# its template (Liberty lets a table inherit them); LIB is only needed then.
# Rows that do not fit the indices are an error, never a misread.
proc ::iffy::liberty::table_of {t kind {lib {}}} {
    set tab [child2 $t $kind]
    set out [list template [lindex $tab 1 0]]
    foreach ix {index_1 index_2} {
        set v [cattr $tab $ix {}]
        if {$v eq {} && $lib ne {} && [lindex $tab 1 0] ne "scalar"} {
            set v [cattr [template $lib [lindex $tab 1 0]] $ix {}]
        }
        if {$v ne {}} { dict set out $ix [nums [lindex $v 0]] }
    }
    set rows {}
    foreach r [cattr $tab values] { lappend rows [nums $r] }
    dict set out values $rows
    if {[dict exists $out index_1]} {
        set n1 [llength [dict get $out index_1]]
        if {[dict exists $out index_2]} {
            set shape [list $n1 [llength [dict get $out index_2]]]
        } else {
            set shape [list 1 $n1]
        }
        lassign $shape nr nc
        if {[llength $rows] != $nr} { error "table $kind ([dict get $out template]): [llength $rows] rows for $nr" }
        foreach r $rows {
            if {[llength $r] != $nc} { error "table $kind ([dict get $out template]): a row of [llength $r] for $nc" }
        }
    }
    return $out
}

proc ::iffy::liberty::template {lib name} {
    foreach type {lu_table_template power_lut_template} {
        foreach g [children $lib $type] {
            if {[lindex $g 1 0] eq $name} { return $g }
        }
    }
    error "no table template '$name'"
}

# The variables of a table's template, in index order (variable_1 ...)
proc ::iffy::liberty::template_vars {lib name} {
    set g [template $lib $name]
    set out {}
    foreach v {variable_1 variable_2 variable_3} {
        set x [attr $g $v {}]
        if {$x ne {}} { lappend out $x }
    }
    return $out
}

proc ::iffy::liberty::has_cell {lib cell} {
    foreach c [children $lib cell] {
        if {[lindex $c 1 0] eq $cell} { return 1 }
    }
    return 0
}

# The ff group of CELL: {state {IQ IQ_N} clocked_on .. next_state .. [clear ..]
# [preset ..] [clear_preset_var1 ..] [clear_preset_var2 ..]}, only the
# attributes the file holds. Error when the cell has none (or several).
proc ::iffy::liberty::ff {lib cell} {
    set g [child2 [child $lib cell $cell] ff]
    set out [list state [lindex $g 1]]
    foreach a {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
        set v [attr $g $a {}]
        if {$v ne {}} { dict set out $a $v }
    }
    foreach a {clocked_on next_state} {
        if {![dict exists $out $a]} { error "ff of $cell has no $a" }
    }
    return $out
}

# Timing groups of PIN of CELL, each {timing {} items}; RELATED and TYPE
# (timing_type, "combinational" when the group gives none) narrow them when
# given.
proc ::iffy::liberty::timings {lib cell pin {related {}} {type {}} {when *}} {
    set out {}
    foreach t [children [child [child $lib cell $cell] pin $pin] timing] {
        if {$related ne {} && [attr $t related_pin {}] ne $related} continue
        if {$type ne {} && [attr $t timing_type combinational] ne $type} continue
        if {$when ne "*" && [attr $t when {}] ne $when} continue
        lappend out $t
    }
    return $out
}

# The one timing group of PIN related to RELATED of timing_type TYPE (and,
# where the file has state-dependent groups, of condition WHEN)
proc ::iffy::liberty::timing {lib cell pin related type {when *}} {
    set t [timings $lib $cell $pin $related $type $when]
    if {[llength $t] != 1} { error "$cell pin $pin: [llength $t] timing groups related to $related of type $type (when '$when'), want one" }
    return [lindex $t 0]
}

# Linear interpolation of a 1-D TABLE at X (edge segments extend, as lookup)
proc ::iffy::liberty::lookup1 {table x} {
    set xs [dict get $table index_1]; set v [lindex [dict get $table values] 0]
    if {[llength $xs] == 1} { return [lindex $v 0] }
    set i [segment $xs $x]
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    return [expr {(1-$u) * [lindex $v $i] + $u * [lindex $v $i+1]}]
}

# A constraint (setup_rising, hold_rising, recovery_rising, removal_rising,
# min_pulse_width ...) of PIN against RELATED: table KIND (rise_constraint or
# fall_constraint: the constrained pin's edge) read at the related pin's slew
# RSLEW and the constrained pin's slew CSLEW. Which index is which comes from
# the table's template (related_pin_transition, constrained_pin_transition),
# so either order the file chooses reads right.
proc ::iffy::liberty::constraint {lib cell pin related type kind rslew cslew} {
    set tab [table_of [timing $lib $cell $pin $related $type] $kind $lib]
    set vars [template_vars $lib [dict get $tab template]]
    set xy {}
    foreach v $vars {
        switch -- $v {
            related_pin_transition     { lappend xy $rslew }
            constrained_pin_transition { lappend xy $cslew }
            default { error "$cell $pin $type $kind: constraint table over '$v'" }
        }
    }
    switch -- [llength $xy] {
        1 { return [lookup1 $tab [lindex $xy 0]] }
        2 { return [lookup $tab {*}$xy] }
    }
    error "$cell $pin $type $kind: template [dict get $tab template] has [llength $xy] variables"
}

# A delay table (cell_rise ...) of output OUT related to RELATED of TYPE,
# read at input slew SLEW and load LOAD
proc ::iffy::liberty::delay {lib cell out related type kind slew load {when *}} {
    set tab [table_of [timing $lib $cell $out $related $type $when] $kind $lib]
    if {[template_vars $lib [dict get $tab template]] ne {input_net_transition total_output_net_capacitance}} {
        error "$cell $out $type $kind: not a slew x load table"
    }
    return [lookup $tab $slew $load]
}
proc ::iffy::liberty::child2 {g type} {
    set c [children $g $type]
    if {[llength $c] != 1} { error "expected one $type in [lindex $g 0], found [llength $c]" }
    return [lindex $c 0]
}

# Bilinear interpolation of TABLE at (x = slew, y = load); outside the grid
# the edge segments extend (as STA tools do).
proc ::iffy::liberty::lookup {table x y} {
    set xs [dict get $table index_1]; set ys [dict get $table index_2]
    set v [dict get $table values]
    set i [segment $xs $x]; set j [segment $ys $y]
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $j]; set y1 [lindex $ys $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set w [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $v $i $j];   set v01 [lindex $v $i [expr {$j+1}]]
    set v10 [lindex $v [expr {$i+1}] $j]; set v11 [lindex $v [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$u)*(1-$w)*$v00 + (1-$u)*$w*$v01 + $u*(1-$w)*$v10 + $u*$w*$v11}]
}
proc ::iffy::liberty::segment {xs x} {
    set n [llength $xs]
    for {set k 0} {$k < $n - 2} {incr k} {
        if {$x < [lindex $xs $k+1]} { return $k }
    }
    return [expr {$n - 2}]
}

# --- regeneration check ------------------------------------------------------
# "Every committed figure within 1% of the new one (or 0.5 ps)", the mission's
# words; tests/cases/spec.tcl holds both numbers and a test pins these to it.
# A floor applies only where figures reach zero:
#   time    0.5 ps (the mission's figure);
#   energy  1e-5 pJ: internal energies cross zero (fall_power), where only an
#           absolute floor can compare; 1.6% of the smallest switching energy
#           the grid holds (1/2 C V^2 of 0.5 fF at 1.6 V = 6.4e-4 pJ).
# Capacitance and leakage have none: their smallest figures (1.9 fF, 0.59 pW)
# are far from zero, so 1% alone applies. (A tie's leakage is 0: below the
# operating point's resolution, ::iffy::char::leak_nw; it must stay 0.)
# Everything else (indices, areas, names, functions, units) must be equal.
namespace eval ::iffy::liberty {
    variable rel 0.01
    variable floor {time 0.0005 energy 1e-5 cap 0 power 0}
}

# The kind of figure a value is, from where it sits (group path and name)
proc ::iffy::liberty::figure_kind {path name} {
    regsub {\(.*} [lindex $path end] {} g
    if {$name eq "values"} {
        if {$g in {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}} { return time }
        if {$g in {rise_power fall_power}} { return energy }
        return ""
    }
    if {$name in {capacitance rise_capacitance fall_capacitance}} { return cap }
    if {$name eq "cell_leakage_power" || ($g eq "leakage_power" && $name eq "value")} { return power }
    return ""
}

# Compare COMMITTED with FRESH (files). Returns a list of discrepancies, each
# a line naming where and by how much; empty when every figure agrees.
proc ::iffy::liberty::compare {committed fresh} {
    set a [read $committed]; set b [read $fresh]
    set bad {}
    compare_groups $a $b {} bad
    return $bad
}

proc ::iffy::liberty::compare_groups {a b path badv} {
    upvar 1 $badv bad
    if {[lindex $a 0] ne [lindex $b 0] || [lindex $a 1] ne [lindex $b 1]} {
        lappend bad "[join $path /]: group [lrange $a 0 1] vs [lrange $b 0 1]"
        return
    }
    # path: the groups down to here, as type(first argument)
    lappend path "[lindex $a 0]([lindex $a 1 0])"
    set here [join $path /]
    set ia [lindex $a 2]; set ib [lindex $b 2]
    if {[llength $ia] != [llength $ib]} {
        lappend bad "$here: [llength $ia] items vs [llength $ib]"
        return
    }
    foreach x $ia y $ib {
        if {[lindex $x 0] ne [lindex $y 0] || [lindex $x 1] ne [lindex $y 1]} {
            lappend bad "$here: [lrange $x 0 1] vs [lrange $y 0 1]"
            continue
        }
        switch -- [lindex $x 0] {
            group { compare_groups [lrange $x 1 end] [lrange $y 1 end] $path bad }
            attr - cattr {
                set kind [figure_kind $path [lindex $x 1]]
                if {$kind eq ""} {
                    if {[lindex $x 2] ne [lindex $y 2]} {
                        lappend bad "$here [lindex $x 1]: '[lindex $x 2]' vs '[lindex $y 2]'"
                    }
                    continue
                }
                set va [concat {*}[lmap r [lindex $x 2] {nums $r}]]
                set vb [concat {*}[lmap r [lindex $y 2] {nums $r}]]
                if {[llength $va] != [llength $vb]} {
                    lappend bad "$here [lindex $x 1]: [llength $va] values vs [llength $vb]"
                    continue
                }
                foreach u $va v $vb {
                    if {![within $kind $u $v]} {
                        lappend bad "$here [lindex $x 1]: committed $u, new $v ($kind)"
                    }
                }
            }
        }
    }
}

proc ::iffy::liberty::within {kind committed new} {
    variable rel; variable floor
    return [expr {abs($committed - $new) <= max([dict get $floor $kind], $rel * abs($new))}]
}

# --- the tools read it --------------------------------------------------------
# OpenSTA read_liberty and yosys-abc read_lib -v on FILE. Returns
# {ok 0|1 problems {...} cells N}: ok only when both exit 0, neither prints a
# line with Warning, Error or fail in it, and OpenSTA sees every cell of the
# catalog. (OpenSTA exits 0 on warnings; ABC prints its parse failures as
# plain lines ending "has failed", and a library it will not map with as
# "... cannot be used".) One ABC line speaks of the library's gate set, not
# of the file: abc_gate_set_notice, which it prints exactly when the file
# holds no two-input AND, NAND, OR or NOR cell (checked on copies with each
# added). It is accepted while the file holds none of them (an inverter, a
# buffer and a tie today) and is a problem once it holds one.
namespace eval ::iffy::liberty {
    variable abc_gate_set_notice {Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.}
}

# Does Liberty FILE hold a cell whose output is a two-input AND, NAND, OR or
# NOR of its inputs (the gates ABC's genlib reader looks for)?
proc ::iffy::liberty::has_two_input_gate {file} {
    set gates {{0 0 0 1} {1 1 1 0} {0 1 1 1} {1 0 0 0}}
    foreach c [children [read $file] cell] {
        set ins {}; set fns {}
        foreach p [children $c pin] {
            switch -- [attr $p direction {}] {
                input  { lappend ins [lindex $p 1 0] }
                output { if {[attr $p function {}] ne {}} { lappend fns [attr $p function] } }
            }
        }
        if {[llength $ins] != 2} continue
        lassign $ins a b
        foreach fn $fns {
            set tt {}
            foreach {va vb} {0 0 1 0 0 1 1 1} { lappend tt [::iffy::char::eval_fn $fn [list $a $va $b $vb]] }
            if {$tt in $gates} { return 1 }
        }
    }
    return 0
}

# The problems in yosys-abc's output TEXT for a file that holds (GATES 1)
# or does not hold a two-input AND, NAND, OR or NOR cell
proc ::iffy::liberty::abc_problems {text gates} {
    variable abc_gate_set_notice
    set out {}
    foreach line [split $text \n] {
        if {$line eq $abc_gate_set_notice && !$gates} continue
        if {[regexp -nocase {warning|error|fail|cannot be used} $line]} { lappend out "yosys-abc: $line" }
    }
    return $out
}

proc ::iffy::liberty::tools_read {file dir} {
    file mkdir $dir
    set problems {}
    set script [file join $dir sta_read.tcl]
    ::iffy::kit::write_file $script [join [list \
        "read_liberty [list $file]" \
        "puts \"IFFY-CELLS \[llength \[get_lib_cells */*\]\]\"" \
        "exit 0"] \n]
    set log [file join $dir sta.log]
    set rc [::iffy::kit::run $log sta -no_init -exit $script]
    set text [::iffy::kit::read_file $log]
    if {$rc != 0} { lappend problems "sta exited $rc" }
    set cells -1
    regexp {IFFY-CELLS (\d+)} $text -> cells
    foreach line [split $text \n] {
        if {[regexp -nocase {warning|error|fail} $line]} { lappend problems "sta: $line" }
    }
    set log [file join $dir abc.log]
    set rc [::iffy::kit::run $log yosys-abc -c "read_lib -v [list $file]"]
    if {$rc != 0} { lappend problems "yosys-abc exited $rc" }
    lappend problems {*}[abc_problems [::iffy::kit::read_file $log] [has_two_input_gate $file]]
    set want [llength [::iffy::catalog::names]]
    if {$cells != $want} { lappend problems "sta sees $cells cells, the catalog has $want" }
    return [list ok [expr {[llength $problems] == 0}] problems $problems cells $cells]
}
