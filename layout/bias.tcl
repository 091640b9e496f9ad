# Magic layout of the bias generator from the device table of `himsi bias`;
# HIMSI_DEVICES and HIMSI_LAYOUT override the table and the output folder.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    return $default
}

set table_path [env_or HIMSI_DEVICES build/size/bias.tcl]
set out_dir [env_or HIMSI_LAYOUT build/layout]

# device order in a row: devices sharing a source sit together, those of one
# gate length next to each other, so that their diffusions merge
proc row_items {table names} {
    set sources {}
    foreach name $names {
        dict lappend sources [dict get [dict get $table $name] pins s] $name
    }
    set items {}
    dict for {source members} $sources {
        set keyed [lmap name $members {list [lay::nm [dict get [dict get $table $name] l]] $name}]
        foreach entry [lsort -integer -index 0 $keyed] {lappend items [list dev [lindex $entry 1]]}
    }
    return $items
}

# The start-up resistor is one straight body of some 160 um, taller than all
# the rest of the cell stacked in narrow bands.  It stands upright on the
# left, and every other band lies beside it; the tracks cross it on metal2 to
# reach the VSS bus.  The capacitor takes the first band, the transistor rows
# fill the bands above, no wider than limit, and the other resistors stand
# in the last band.  Their terminals and those of the start-up resistor meet
# in the channel above it, so the last band's own straps stay short.
proc plan_bands {table limit tall_names} {
    set nmos {}
    set pmos {}
    set caps {}
    set resistors {}
    dict for {name device} $table {
        set model [dict get $device model]
        if {[string match *cap_mim* $model]} {
            lappend caps $name
        } elseif {[string match *res_* $model]} {
            if {$name ni $tall_names} {lappend resistors $name}
        } elseif {[lay::fet_kind $device] eq "p"} {
            lappend pmos $name
        } else {
            lappend nmos $name
        }
    }

    set first {}
    foreach name $caps {lappend first [list cap $name]}
    set rows [lay::pack $table [list [list nmos [row_items $table $nmos]]] $limit]
    set rows [concat $rows [lay::pack $table [list [list pmos [row_items $table $pmos]]] $limit]]
    if {[llength $resistors]} {lappend rows [list [list res $resistors]]}

    set tall [list res $tall_names]
    set lead [list [list skip [expr {[lay::segment_width $table $tall] + 400}]]]
    set bands [list [concat [list [list crossed [llength $rows] $tall]] $first]]
    foreach band $rows {lappend bands [concat $lead $band]}
    return $bands
}

# the smallest of the floorplans over a range of band widths, with the
# other resistors in the last band or beside the start-up resistor
proc best_layout {table ports} {
    set longest ""
    set others {}
    set narrowest 0
    dict for {name device} $table {
        if {[string match *res_* [dict get $device model]]} {
            if {$longest eq "" || [dict get $device l] > [dict get [dict get $table $longest] l]} {
                set longest $name
            }
            lappend others $name
        } elseif {[lay::is_fet $device]} {
            set kind [expr {[lay::fet_kind $device] eq "p" ? "pmos" : "nmos"}]
            set narrowest [expr {max($narrowest, [lay::segment_width $table [list $kind [list [list dev $name]]]])}]
        }
    }
    set others [lsearch -all -inline -not -exact $others $longest]

    set best {}
    set problem ""
    foreach tall [list [list $longest] [concat [list $longest] $others]] {
        for {set limit $narrowest} {$limit <= 4 * $narrowest} {incr limit 2000} {
            if {[catch {lay::build $table $ports [plan_bands $table $limit $tall]} candidate]} {
                set problem $candidate
                continue
            }
            lassign [dict get $candidate bbox] x1 y1 x2 y2
            set area [expr {($x2 - $x1) * ($y2 - $y1)}]
            if {[info exists ::env(HIMSI_LAYOUT_DEBUG)]} {
                puts "floorplan tall $tall limit [expr {$limit / 1000.0}]: [expr {$area / 1e6}] um2"
            }
            if {![llength $best] || $area < [lindex $best 0]} {set best [list $area $candidate]}
        }
    }
    if {![llength $best]} {error $problem}
    return [lindex $best 1]
}

if {[catch {
    foreach name {bias.mag bias.gds bias.fingers} {file delete [file join $out_dir $name]}
    lassign [lay::read_table $table_path bias] ports table
    set layout [best_layout $table $ports]

    drc off
    snap internal
    lay::paint_all $layout
    file mkdir $out_dir
    set here [pwd]
    cd $out_dir
    save bias
    gds write bias.gds
    cd $here
    lay::write_fingers $layout [file join $out_dir bias.fingers] "layout/bias.tcl from $table_path"
    lassign [dict get $layout bbox] x1 y1 x2 y2
    puts [format "bias: %.2f x %.2f um, %.0f um2" [expr {($x2 - $x1) / 1000.0}] \
        [expr {($y2 - $y1) / 1000.0}] [expr {($x2 - $x1) * ($y2 - $y1) / 1.0e6}]]
} message]} {
    puts stderr "bias layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
