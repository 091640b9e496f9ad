# Magic layout of the FDCCII conveyor from the device table of `himsi size`;
# HIMSI_DEVICES and HIMSI_LAYOUT override the table and the output folder.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set table_path [lay::env_or HIMSI_DEVICES build/size/fdccii.tcl]
set out_dir [lay::env_or HIMSI_LAYOUT build/layout]

# The rails carry every stack's current, and a few ohms that the X stage and a copy do not
# share move the copy by a percent: the review measured 3.8 to 4.3 % with 0.32 um rails.
# X is labelled where the loop senses it, so its wiring stays inside the loop.
set lay::wide {VDD 2000 VSS 2000 XA 1000 XB 1000}
set lay::sensed {XA XB}

# an input pair with its cascodes in one row of its own p-well: the halves
# interleaved with one dummy finger at both ends of each interleaved group
proc pair_segment {table group names} {
    set pair {}
    set cascodes {}
    set others {}
    foreach name $names {
        switch -- [dict get [dict get $table $name] role] {
            pair {lappend pair $name}
            pair_cascode {lappend cascodes $name}
            default {lappend others $name}
        }
    }
    if {[llength $pair] != 2} {lay::fail "group $group holds [llength $pair] pair devices, not 2"}
    lassign $pair p n
    set body [dict get [dict get $table $p] pins b]
    set items {}
    if {[llength $cascodes] == 2} {
        lappend items [list dummy $p] [list match {*}$cascodes]
    } else {
        set others [concat $cascodes $others]
    }
    lappend items [list dummy $p] [list abba $p $n] [list dummy $p]
    foreach name $others {lappend items [list dev $name]}
    return [list pwell $body $items]
}

# bands from the bottom up: the capacitors and resistors with PMOS rows
# stacked beside them, half of the NMOS rows, the deep n-well bands, the
# other NMOS rows and the remaining PMOS rows, so no PMOS n-well comes
# near the deep n-well
proc plan_bands {table beside_rows shape stretch} {
    set groups {}
    dict for {name device} $table {
        set model [dict get $device model]
        set well [dict get $device well]
        if {[string match *cap_mim* $model]} {
            set kind cap
        } elseif {[string match *res_* $model]} {
            set kind res
        } elseif {[string match dnw* $well]} {
            set kind pwell
        } elseif {[lay::fet_kind $device] eq "p"} {
            set kind pmos
        } else {
            set kind nmos
        }
        dict lappend groups [list $kind [dict get $device group]] $name
    }
    set passives {}
    set pwells {}
    set nmos {}
    set pmos {}
    foreach key [lsort [dict keys $groups]] {
        lassign $key kind group
        set names [dict get $groups $key]
        switch -- $kind {
            cap {foreach name $names {lappend passives [list cap $name]}}
            res {lappend passives [list res $names]}
            pwell {lappend pwells [pair_segment $table $group $names]}
            nmos {lappend nmos [list nmos [lay::row_items $table $names]]}
            pmos {lappend pmos [list pmos [lay::row_items $table $names]]}
        }
    }
    set passives [lsort -index 0 $passives]

    # two pairs side by side, unless one pair row alone is already as wide
    # as a square cell would be (about 11 um of height a row)
    set length 0
    foreach spec [concat $nmos $pmos $pwells] {incr length [lay::segment_width $table $spec]}
    set widest 0
    foreach spec $pwells {set widest [expr {max($widest, [lay::segment_width $table $spec])}]}
    set square [expr {sqrt(double($length) * 11000)}]
    set per_band [expr {abs(2 * $widest - $square) < abs($widest - $square) ? 2 : 1}]
    set dnw_bands {}
    for {set k 0} {$k < [llength $pwells]} {incr k $per_band} {
        lappend dnw_bands [lrange $pwells $k [expr {$k + $per_band - 1}]]
    }

    # bands as wide as the widest deep n-well band, the passives side by
    # side, the widest single device or a square cell, stretched a little
    set limit [expr {int($square * $shape)}]
    foreach band $dnw_bands {set limit [expr {max($limit, [lay::band_width $table $band])}]}
    if {[llength $passives]} {set limit [expr {max($limit, [lay::band_width $table $passives])}]}
    foreach spec [concat $nmos $pmos] {
        foreach item [lindex $spec end] {
            set limit [expr {max($limit, [lay::segment_width $table [lreplace $spec end end [list $item]]])}]
        }
    }
    set limit [expr {$limit * (100 + $stretch) / 100}]

    # PMOS rows beside the passives, as many as their height allows
    set bands {}
    if {[llength $passives] && $beside_rows} {
        set width [lay::band_width $table $passives]
        set height 0
        foreach spec $passives {
            lassign [dict get [lay::segment $table $spec] bbox] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set lead [list [list skip [expr {$width + 400}]]]
        lassign [lay::fill $table $pmos $limit [expr {max(1, $height / 11000)}] $lead] beside pmos
        set reach [expr {max(0, [llength $beside] - 1)}]
        set first [lmap spec $passives {list tall $reach $spec}]
        if {[llength $beside]} {
            lappend bands [concat $first [lindex $beside 0]]
            foreach rows [lrange $beside 1 end] {lappend bands [concat $lead $rows]}
        } else {
            lappend bands $first
        }
    } elseif {[llength $passives]} {
        lappend bands $passives
    }

    # the NMOS rows in two halves of about equal length
    set total 0
    foreach spec $nmos {incr total [lay::segment_width $table $spec]}
    set below {}
    set above {}
    set sum 0
    foreach spec $nmos {
        if {2 * $sum < $total} {lappend below $spec} else {lappend above $spec}
        incr sum [lay::segment_width $table $spec]
    }
    set bands [concat $bands [lay::pack $table $below $limit]]
    set bands [concat $bands $dnw_bands]
    set bands [concat $bands [lay::pack $table $above $limit]]
    set bands [concat $bands [lay::pack $table $pmos $limit]]
    return $bands
}

# the smallest of a few floorplans: with and without rows beside the
# passives, band widths set by the widest fixed band or a square cell, each
# stretched by up to a fifth; a floorplan that cannot be routed is dropped
proc best_layout {table ports} {
    set plans {}
    foreach beside {1 0} {
        foreach shape {0 0.9 1.1} {
            foreach stretch {0 4 8 12 16 20} {
                lappend plans [list "beside $beside shape $shape stretch $stretch" \
                    [list plan_bands $table $beside $shape $stretch]]
            }
        }
    }
    return [lay::smallest $table $ports $plans]
}

lay::draw_cell fdccii $table_path $out_dir
quit -noprompt
