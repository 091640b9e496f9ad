# Magic layout of the bias generator from the device table of `himsi bias`;
# HIMSI_DEVICES and HIMSI_LAYOUT override the table and the output folder.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set table_path [lay::env_or HIMSI_DEVICES build/size/bias.tcl]
set out_dir [lay::env_or HIMSI_LAYOUT build/layout]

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
    set rows [lay::pack $table [list [list nmos [lay::row_items $table $nmos 1]]] $limit]
    set rows [concat $rows [lay::pack $table [list [list pmos [lay::row_items $table $pmos 1]]] $limit]]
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

    set plans {}
    foreach tall [list [list $longest] [concat [list $longest] $others]] {
        for {set limit $narrowest} {$limit <= 4 * $narrowest} {incr limit 2000} {
            lappend plans [list "tall $tall limit [expr {$limit / 1000.0}]" \
                [list plan_bands $table $limit $tall]]
        }
    }
    return [lay::smallest $table $ports $plans]
}

lay::draw_cell bias $table_path $out_dir
quit -noprompt
