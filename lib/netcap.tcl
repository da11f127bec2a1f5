# Capacitance per net of an extracted block: SPICE netlists read and resolved
# through their hierarchy, a flat extraction's nodes matched to the
# hierarchical netlist's nets, the sign-off netlist annotated from the flat
# extraction, and the two compared net by net.
#
# Why: Magic's hierarchical extraction netlisted by ext2spice drops the
# parasitics of every subcell that has no devices (the router's via cells,
# the taps) while the parent keeps the negative overlap corrections it made
# when it merged its wires with theirs (the ring's nets lost 10-18%); and the
# change neighbours make to a cell node's capacitance to substrate reaches
# its netlist only where a wire merges with that node (the buffer's unrouted
# inner node came out 5.6% high). A flat extraction sees both. The block's
# sign-off netlist keeps the cells' subcircuits as extracted alone (what
# characterization saw) and takes its top-level capacitors from the flat
# extraction less the cells' own: the top level is then the wiring and the
# context, and the hierarchy resolved equals the flat extraction.
namespace eval ::iffy::netcap {
    # residuals below this (F) are subtraction noise of 5-digit values
    variable floor 1e-22
}

# --- reading ----------------------------------------------------------------
# The subcircuits of a SPICE netlist (lines outside any .subckt go to the
# subcircuit named ""): {NAME {pins {..} insts {INST {master M pins {PIN NET
# ..}} ..} devices {{INST MODEL {NET ..} {PARAM ..}} ..} caps {{a b F} ..}}}.
# An X line whose master is a subcircuit of the file is an instance, any
# other X line a device (its model the last word that is not a parameter).
proc ::iffy::netcap::parse {file} {
    set text [::iffy::kit::read_file $file]
    regsub -all {\n\+} $text { } text
    set subs {}; set cur {}
    dict set subs {} [list pins {} xs {} caps {}]
    foreach line [split $text \n] {
        set w [string tolower [lindex $line 0]]
        if {$w eq ".subckt"} {
            set cur [lindex $line 1]
            dict set subs $cur [list pins [lrange $line 2 end] xs {} caps {}]
        } elseif {$w eq ".ends"} {
            set cur {}
        } elseif {[string match x* $w]} {
            set params {}; set words {}
            foreach word [lrange $line 1 end] {
                if {[string first = $word] >= 0} { lappend params $word } else { lappend words $word }
            }
            dict with subs $cur { lappend xs [list [lindex $line 0] [lrange $words 0 end-1] [lindex $words end] $params] }
        } elseif {[string match c* $w]} {
            dict with subs $cur { lappend caps [list [lindex $line 1] [lindex $line 2] [::iffy::struct::si [lindex $line 3]]] }
        }
    }
    if {[dict get $subs {} xs] eq {} && [dict get $subs {} caps] eq {}} { dict unset subs {} }
    dict for {name d} $subs {
        set insts {}; set devices {}
        foreach x [dict get $d xs] {
            lassign $x inst nets master params
            if {[dict exists $subs $master]} {
                set pins {}
                foreach p [dict get $subs $master pins] net $nets { lappend pins $p $net }
                dict set insts $inst [list master $master pins $pins]
            } else {
                lappend devices [list $inst $master $nets $params]
            }
        }
        dict set subs $name insts $insts
        dict set subs $name devices $devices
        dict unset subs $name xs
    }
    return $subs
}

# --- the hierarchy resolved ---------------------------------------------------
# Every instance expanded: a node of an instance is the parent's net its pin
# connects to; a node inside instance path U (instance names without their
# leading X, joined by /) is U/node. Returns {devices {{PATH MODEL {NET ..}
# {PARAM ..}} ..} caps {{a b F PATH} ..}} where PATH is "" at the top level.
proc ::iffy::netcap::resolve {subs top} {
    if {![dict exists $subs $top]} { error "no subcircuit $top" }
    set acc [dict create devices {} caps {}]
    set map {}
    foreach p [dict get $subs $top pins] { dict set map $p $p }
    resolve_cell $subs $top $map "" acc
    return $acc
}

proc ::iffy::netcap::resolve_cell {subs cell map prefix accvar} {
    upvar 1 $accvar acc
    set name [list apply {{map prefix n} {
        expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"}
    }} $map $prefix]
    foreach c [dict get $subs $cell caps] {
        lassign $c a b v
        dict lappend acc caps [list [{*}$name $a] [{*}$name $b] $v [string trimright $prefix /]]
    }
    foreach d [dict get $subs $cell devices] {
        lassign $d inst model nets params
        dict lappend acc devices [list "$prefix$inst" $model [lmap n $nets { {*}$name $n }] $params]
    }
    dict for {inst d} [dict get $subs $cell insts] {
        set m {}
        foreach {p n} [dict get $d pins] { dict set m $p [{*}$name $n] }
        resolve_cell $subs [dict get $d master] $m "$prefix[string range $inst 1 end]/" acc
    }
}

# Total capacitance on each node (F): every capacitor with one end on it.
# A capacitor with both ends on one node is shorted and counts nowhere.
proc ::iffy::netcap::totals {caps} {
    set t {}
    foreach c $caps {
        lassign $c a b v
        if {$a eq $b} continue
        foreach n [list $a $b] {
            if {![dict exists $t $n]} { dict set t $n 0.0 }
            dict set t $n [expr {[dict get $t $n] + $v}]
        }
    }
    return $t
}

proc ::iffy::netcap::nodes {r} {
    set s {}
    foreach d [dict get $r devices] { foreach n [lindex $d 2] { dict set s $n 1 } }
    foreach c [dict get $r caps] { dict set s [lindex $c 0] 1; dict set s [lindex $c 1] 1 }
    return [dict keys $s]
}

# --- a flat extraction's nodes on the hierarchical netlist's nets --------------
# A device as a key that does not depend on terminal order where the device
# does not (drain and source): model, w, l, gate, bulk, {drain source}.
proc ::iffy::netcap::device_key {model nets params} {
    set w {}; set l {}
    foreach p $params {
        lassign [split $p =] k v
        if {$k eq "w"} { set w [format %.6g [::iffy::struct::si $v]] }
        if {$k eq "l"} { set l [format %.6g [::iffy::struct::si $v]] }
    }
    if {[llength $nets] == 4} {
        lassign $nets d g s b
        return [list $model $w $l $g $b [lsort [list $d $s]]]
    }
    return [list $model $w $l $nets]
}

# The name a flat extraction gives a node it labels from a subcell: the
# instance path and the label joined by dots (U.V.LABEL), resolved through
# the hierarchical netlist SUBS from TOP; "" when the path does not exist.
proc ::iffy::netcap::label_net {subs top flatname} {
    set parts [split $flatname .]
    set cell $top; set prefix ""; set map {}
    foreach p [dict get $subs $top pins] { dict set map $p $p }
    foreach u [lrange $parts 0 end-1] {
        if {![dict exists $subs $cell insts X$u]} { return "" }
        set d [dict get $subs $cell insts X$u]
        set m {}
        foreach {p n} [dict get $d pins] {
            dict set m $p [expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"}]
        }
        set map $m; set prefix "$prefix$u/"; set cell [dict get $d master]
    }
    set n [lindex $parts end]
    return [expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"}]
}

# Match the nodes of FLAT (resolved flat extraction) to those of HIER
# (resolved hierarchical netlist, subcircuits SUBS, top TOP). Labelled nodes
# go by name (a top-level label as itself, a subcell's as label_net); the
# rest (unlabelled cell-internal nodes) by the devices on them, refined
# until nothing more matches uniquely, and a node with neither by its
# position name in the top cell. The match is then proved: every flat
# device, its terminals renamed, must be a device of HIER, one for one.
# Returns {map {FLAT HIER ..} unmatched {FLAT ..} extra {HIER ..}}; raises
# when the devices do not correspond.
proc ::iffy::netcap::match {flat hier subs top} {
    set hnodes [nodes $hier]
    set hset {}; foreach n $hnodes { dict set hset $n 1 }
    set map {}; set used {}
    foreach f [nodes $flat] {
        if {[string index $f end] eq "#"} continue
        set h [expr {[string first . $f] >= 0 ? [label_net $subs $top $f] : $f}]
        if {$h ne "" && [dict exists $hset $h] && ![dict exists $used $h]} {
            dict set map $f $h; dict set used $h $f
        }
    }
    # refinement by devices: a node's signature lists, per device terminal
    # on it, the device's key with this node as "*", matched nodes by their
    # hierarchical name and unmatched ones as "?"
    for {set round 0} {$round < [llength $hnodes] + 1} {incr round} {
        set fs [signatures $flat $map]
        set rev {}; dict for {f h} $map { dict set rev $h $h }
        set hs [signatures $hier $rev]
        set fby {}; set hby {}
        dict for {n s} $fs { if {![dict exists $map $n]} { dict lappend fby $s $n } }
        dict for {n s} $hs { if {![dict exists $used $n]} { dict lappend hby $s $n } }
        set added 0
        dict for {s fl} $fby {
            if {[llength $fl] == 1 && [dict exists $hby $s] && [llength [dict get $hby $s]] == 1} {
                set h [dict get $hby $s]
                dict set map [lindex $fl 0] $h; dict set used $h [lindex $fl 0]
                incr added
            }
        }
        if {!$added} break
    }
    # a node with no label and no device (a well of fill only) is named by
    # where it starts; the top cell's own paint starts at the same place
    foreach f [nodes $flat] {
        if {![dict exists $map $f] && [dict exists $hset $f] && ![dict exists $used $f]} {
            dict set map $f $f; dict set used $f $f
        }
    }
    set unmatched [lmap f [nodes $flat] { expr {[dict exists $map $f] ? [continue] : $f} }]
    set extra [lmap h $hnodes { expr {[dict exists $used $h] ? [continue] : $h} }]
    # proof: the devices correspond one for one under the match
    set count {}
    foreach d [dict get $hier devices] {
        lassign $d - model nets params
        dict incr count [device_key $model $nets $params]
    }
    foreach d [dict get $flat devices] {
        lassign $d inst model nets params
        set k [device_key $model [lmap n $nets { expr {[dict exists $map $n] ? [dict get $map $n] : "?$n"} }] $params]
        if {![dict exists $count $k] || [dict get $count $k] == 0} {
            error "flat device $inst ($model [join $nets]) has no counterpart in the hierarchical netlist"
        }
        dict incr count $k -1
    }
    dict for {k c} $count { if {$c != 0} { error "hierarchical device $k has no counterpart in the flat extraction" } }
    return [list map $map unmatched $unmatched extra $extra]
}

proc ::iffy::netcap::signatures {r names} {
    set sig {}
    foreach d [dict get $r devices] {
        lassign $d - model nets params
        set shown [lmap n $nets { expr {[dict exists $names $n] ? [dict get $names $n] : "?"} }]
        for {set i 0} {$i < [llength $nets]} {incr i} {
            set k [device_key $model [lreplace $shown $i $i *] $params]
            dict lappend sig [lindex $nets $i] $k
        }
    }
    dict for {n l} $sig { dict set sig $n [lsort $l] }
    return $sig
}

# --- the sign-off netlist -------------------------------------------------------
# Write OUT: the hierarchical netlist HIERFILE (top TOP) with its top-level
# capacitors replaced by the flat extraction FLATFILE (top FLATTOP) less
# every capacitor inside the cells, pair of nets by pair of nets. A cell
# node that takes a top-level capacitor becomes a pin of its subcircuit (as
# ext2spice does). Returns {caps N exported {CELL NODE ..}}.
proc ::iffy::netcap::annotate {hierfile top flatfile flattop out} {
    variable floor
    set subs [parse $hierfile]
    set hier [resolve $subs $top]
    set flat [resolve [parse $flatfile] $flattop]
    set m [match $flat $hier $subs $top]
    if {[dict get $m unmatched] ne {}} {
        error "flat nodes with no net in $hierfile: [dict get $m unmatched]"
    }
    set map [dict get $m map]
    set pair {}
    foreach c [dict get $flat caps] {
        lassign $c a b v
        set k [lsort [list [dict get $map $a] [dict get $map $b]]]
        if {[lindex $k 0] eq [lindex $k 1]} continue
        dict set pair $k [expr {([dict exists $pair $k] ? [dict get $pair $k] : 0.0) + $v}]
    }
    foreach c [dict get $hier caps] {
        lassign $c a b v path
        if {$path eq "" || $a eq $b} continue
        set k [lsort [list $a $b]]
        dict set pair $k [expr {([dict exists $pair $k] ? [dict get $pair $k] : 0.0) - $v}]
    }
    # top nets; a cell node named U/n becomes pin n of U's master
    set topnets {}
    foreach p [dict get $subs $top pins] { dict set topnets $p 1 }
    dict for {i d} [dict get $subs $top insts] { foreach {p n} [dict get $d pins] { dict set topnets $n 1 } }
    foreach c [dict get $subs $top caps] { dict set topnets [lindex $c 0] 1; dict set topnets [lindex $c 1] 1 }
    foreach d [dict get $subs $top devices] { foreach n [lindex $d 2] { dict set topnets $n 1 } }
    set export {}
    dict for {k v} $pair {
        foreach n $k {
            if {[dict exists $topnets $n]} continue
            set parts [split $n /]
            if {[llength $parts] != 2 || ![dict exists $subs $top insts X[lindex $parts 0]]} {
                error "a top-level capacitor reaches $n, inside a cell below the top's instances"
            }
            set master [dict get $subs $top insts X[lindex $parts 0] master]
            if {[lsearch -exact [dict get $subs $master pins] [lindex $parts 1]] >= 0} {
                error "$n is a pin of $master, yet not a net of $top"
            }
            dict set export $master [lindex $parts 1] 1
        }
    }
    # write: the hierarchical text, pins added where exported, the top's
    # capacitors replaced
    set text [::iffy::kit::read_file $hierfile]
    regsub -all {\n\+} $text { } text
    set lines {}; set cur {}; set ncap 0
    foreach line [split $text \n] {
        set w [string tolower [lindex $line 0]]
        if {$w eq ".subckt"} {
            set cur [lindex $line 1]
            if {[dict exists $export $cur]} { append line " [join [dict keys [dict get $export $cur]]]" }
        } elseif {$w eq ".ends" && $cur eq $top} {
            dict for {k v} $pair {
                if {abs($v) < $floor} continue
                lappend lines [format "C%d %s %s %.6gf" $ncap [lindex $k 0] [lindex $k 1] [expr {$v * 1e15}]]
                incr ncap
            }
            set cur {}
        } elseif {$w eq ".ends"} {
            set cur {}
        } elseif {$cur eq $top && [string match c* $w]} {
            continue
        } elseif {$cur eq $top && [string match x* $w] && [dict exists $export [lindex $line end]]} {
            set u [string range [lindex $line 0] 1 end]
            set added [lmap n [dict keys [dict get $export [lindex $line end]]] { string cat $u / $n }]
            set line [join [concat [lrange $line 0 end-1] $added [lrange $line end end]]]
        }
        lappend lines $line
    }
    ::iffy::kit::write_file $out [join $lines \n]
    set ex {}
    dict for {c ns} $export { foreach n [dict keys $ns] { lappend ex $c $n } }
    return [list caps $ncap exported $ex]
}

# --- the comparison ----------------------------------------------------------------
# Total capacitance per net of NETFILE (top TOP, hierarchy resolved) against
# a flat extraction FLATFILE (top FLATTOP) of the same layout. Returns
#   {nets {{NET netlist_F flat_F rel} ..} unmatched {..} extra {..}}
# with rel = (netlist - flat) / flat; a node of either side without a
# counterpart is listed, never dropped.
proc ::iffy::netcap::compare {netfile top flatfile flattop} {
    set subs [parse $netfile]
    set hier [resolve $subs $top]
    set flat [resolve [parse $flatfile] $flattop]
    set m [match $flat $hier $subs $top]
    set map [dict get $m map]
    set ht [totals [dict get $hier caps]]
    set ft {}
    dict for {n v} [totals [dict get $flat caps]] {
        if {[dict exists $map $n]} { dict set ft [dict get $map $n] $v }
    }
    set rows {}
    foreach n [lsort -unique [concat [dict keys $ht] [dict keys $ft]]] {
        set h [expr {[dict exists $ht $n] ? [dict get $ht $n] : 0.0}]
        set f [expr {[dict exists $ft $n] ? [dict get $ft $n] : 0.0}]
        set rel [expr {$f != 0 ? ($h - $f) / $f : ($h == 0 ? 0.0 : "Inf")}]
        lappend rows [list $n $h $f $rel]
    }
    return [list nets $rows unmatched [dict get $m unmatched] extra [dict get $m extra]]
}
