# Procedures shared by the Magic layout scripts: device rows, rings, wells,
# channel routing and output.  Every length is an integer in nanometres.

namespace eval lay {
    # finger geometry
    variable contact 170
    variable gate_to_contact 55
    variable diff_end 60
    variable diff_gap 270
    variable endcap 130
    # A gate bar keeps 0.34 um from the diffusion.  Its poly contact needs
    # 0.235 um to p+ diffusion (licon.9 with psdm.5a) and its strap 0.14 um
    # to the column strap below, and a bar that passes over the endcaps of
    # other fingers keeps poly spacing from them.
    variable bar_gap 340
    variable bar_height 270
    variable contact_inset 40

    # metal
    variable strap 320
    variable via1 260
    # nets that carry the stacks' currents get wider tracks and bus columns:
    # net -> width in nm, for its metal2 tracks and its metal1 column
    variable wide {}
    # ports whose label sits where the strap from the input pair's gate (a deep
    # n-well band) meets the bus, so that the loop senses the port at its label
    variable sensed {}

    # rings
    variable tap_width 290
    variable ring_clear 200

    variable shapes {}
    variable fingers {}
    variable pins {}
    variable column_centres {}
}

# geometry buffer

proc lay::rect {layer x1 y1 x2 y2} {
    variable shapes
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

proc lay::pin {net x y side} {
    variable pins
    lappend pins [list $net $x $y $side]
}

proc lay::fail {message} {
    error $message
}

# Objects are built at the origin, then moved: an object is a dict of
# shapes, pins, fingers and its bounding box.
proc lay::begin {} {
    variable shapes {}
    variable pins {}
    variable fingers {}
}

proc lay::finish {bbox {extra {}}} {
    variable shapes
    variable pins
    variable fingers
    set object [dict create shapes $shapes pins $pins fingers $fingers bbox $bbox]
    foreach {key value} $extra {dict set object $key $value}
    # metal that tracks and straps must clear: metal1 and metal2 with their
    # contacts, and the start of every strap
    set ceiling -1000000000
    set floor 1000000000
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer in {m1 m2 mcon via1 via2}} {
            set ceiling [expr {max($ceiling, $y2)}]
            set floor [expr {min($floor, $y1)}]
        }
    }
    foreach pin $pins {
        set y [lindex $pin 2]
        set ceiling [expr {max($ceiling, $y)}]
        set floor [expr {min($floor, $y)}]
    }
    dict set object ceiling $ceiling
    dict set object floor $floor
    return $object
}

proc lay::move {object dx dy} {
    set shapes {}
    foreach shape [dict get $object shapes] {
        lassign $shape layer x1 y1 x2 y2
        lappend shapes [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    set pins {}
    foreach pin [dict get $object pins] {
        lassign $pin net x y side
        lappend pins [list $net [expr {$x + $dx}] [expr {$y + $dy}] $side]
    }
    set fingers {}
    foreach finger [dict get $object fingers] {
        lassign $finger name x1 y1 x2 y2
        lappend fingers [list $name [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    lassign [dict get $object bbox] x1 y1 x2 y2
    dict set object shapes $shapes
    dict set object pins $pins
    dict set object fingers $fingers
    dict set object bbox [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    return $object
}

proc lay::nm {value} {
    # um from the device table to nm on the 5 nm grid
    set n [expr {round($value * 1000.0)}]
    if {$n % 5} {set n [expr {5 * round($n / 5.0)}]}
    return $n
}

# device table

proc lay::read_table {path {cell fdccii}} {
    # the table sets ${cell}_ports and ${cell}_devices
    if {![file readable $path]} {fail "device table $path not found"}
    set ${cell}_ports {}
    set ${cell}_devices {}
    if {[catch {source $path} message]} {fail "device table $path: $message"}
    set ports [set ${cell}_ports]
    set devices [set ${cell}_devices]
    if {![llength $devices]} {fail "device table $path holds no devices"}
    set table {}
    foreach device $devices {
        foreach key {name model w l nf pins} {
            if {![dict exists $device $key]} {fail "device table $path: entry without $key: $device"}
        }
        set name [dict get $device name]
        if {[dict exists $table $name]} {fail "device table $path: $name appears twice"}
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {fail "$name: bad $key '$value'"}
        }
        set nf [dict get $device nf]
        if {![string is integer -strict $nf] || $nf < 1} {fail "$name: bad nf '$nf'"}
        dict set table $name $device
    }
    return [list $ports $table]
}

proc lay::is_fet {device} {
    return [string match *fet* [dict get $device model]]
}

proc lay::fet_kind {device} {
    switch -- [dict get $device model] {
        sky130_fd_pr__nfet_01v8_lvt {return n}
        sky130_fd_pr__pfet_01v8_lvt {return p}
    }
    fail "[dict get $device name]: model [dict get $device model] is not drawn"
}

# transistor rows
#
# A row is a sequence of columns (source or drain contacts) and gates on
# diffusion islands.  Every column gets a metal1 strap to the channel above
# or below the row, and every device gets a poly bar above or below its
# fingers, contacted where the column beneath carries a strap the other way.

proc lay::row_sequence {table items kind body} {
    # returns elements: {col net w} {gate dev L w} {break}
    set elements {}
    set last_net ""
    set last_w 0
    set last_merge 0
    foreach item $items {
        set type [lindex $item 0]
        switch -- $type {
            dev {
                set name [lindex $item 1]
                set device [dict get $table $name]
                set pins [dict get $device pins]
                set s [dict get $pins s]
                set d [dict get $pins d]
                set nf [dict get $device nf]
                set w [nm [dict get $device w]]
                set l [nm [dict get $device l]]
                set merge [expr {$nf >= 2}]
                set start $s
                set other $d
                if {$merge && $last_merge && $last_w == $w && $last_net eq $d && $nf % 2 == 1} {
                    set start $d; set other $s
                }
                set shared [expr {$merge && $last_merge && $last_w == $w && $last_net eq $start}]
                if {!$shared && [llength $elements]} {lappend elements [list break]}
                if {!$shared} {lappend elements [list col $start $w]}
                set net $start
                for {set f 0} {$f < $nf} {incr f} {
                    lappend elements [list gate $name $l $w]
                    set net [expr {$net eq $start ? $other : $start}]
                    lappend elements [list col $net $w]
                }
                set last_net $net
                set last_w $w
                set last_merge $merge
            }
            abba {
                lassign $item type a b
                set da [dict get $table $a]
                set db [dict get $table $b]
                set nf [dict get $da nf]
                if {$nf != [dict get $db nf]} {fail "$a and $b: unequal finger counts"}
                if {$nf % 2} {fail "$a and $b: odd finger count $nf cannot share a centroid in one row"}
                if {[nm [dict get $da w]] != [nm [dict get $db w]] || [nm [dict get $da l]] != [nm [dict get $db l]]} {
                    fail "$a and $b: unequal finger sizes"
                }
                set w [nm [dict get $da w]]
                set l [nm [dict get $da l]]
                set sa [dict get $da pins s]; set dA [dict get $da pins d]
                set sb [dict get $db pins s]; set dB [dict get $db pins d]
                # A BB AA .. BB A, each pair of fingers sharing its drain
                set pattern [list A]
                for {set k 0} {$k < $nf - 1} {incr k} {
                    lappend pattern [expr {$k % 2 ? "A" : "B"}] [expr {$k % 2 ? "A" : "B"}]
                }
                lappend pattern A
                set index 0
                foreach unit $pattern {
                    set name [expr {$unit eq "A" ? $a : $b}]
                    set s [expr {$unit eq "A" ? $sa : $sb}]
                    set d [expr {$unit eq "A" ? $dA : $dB}]
                    if {$index == 0 || $index % 2 == 1} {
                        if {[llength $elements]} {lappend elements [list break]}
                        if {$index == [llength $pattern] - 1} {
                            lappend elements [list col $d $w] [list gate $name $l $w] [list col $s $w]
                        } else {
                            lappend elements [list col $s $w] [list gate $name $l $w] [list col $d $w]
                        }
                    } else {
                        lappend elements [list gate $name $l $w] [list col $s $w]
                    }
                    incr index
                }
                set last_net ""
                set last_merge 0
            }
            dummy {
                set like [dict get $table [lindex $item 1]]
                set l [nm [dict get $like l]]
                set w [nm [dict get $like w]]
                if {[llength $elements]} {lappend elements [list break]}
                lappend elements [list col $body $w] [list gate DUMMY $l $w] [list col $body $w]
                set last_net ""
                set last_merge 0
            }
            default {fail "unknown row item $item"}
        }
    }
    return $elements
}

proc lay::normalise {table items} {
    # a matched pair is interleaved when its finger counts allow it, else
    # drawn side by side
    set out {}
    foreach item $items {
        if {[lindex $item 0] eq "match"} {
            lassign $item type a b
            set na [dict get [dict get $table $a] nf]
            set nb [dict get [dict get $table $b] nf]
            if {$na == $nb && $na % 2 == 0} {
                lappend out [list abba $a $b]
            } else {
                lappend out [list dev $a] [list dev $b]
            }
        } else {
            lappend out $item
        }
    }
    return $out
}

proc lay::row_draw {table items kind body} {
    set items [normalise $table $items]
    variable contact
    variable gate_to_contact
    variable diff_end
    variable diff_gap
    variable endcap
    variable bar_gap
    variable bar_height
    variable contact_inset
    variable strap
    variable fingers

    set elements [row_sequence $table $items $kind $body]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set diffc [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set fet [expr {$kind eq "n" ? "nfetlvt" : "pfetlvt"}]

    # x positions
    set x 0
    set island_start 0
    set columns {}
    set gates {}
    set islands {}
    set island_w 0
    set prev ""
    foreach element $elements {
        switch -- [lindex $element 0] {
            col {
                lassign $element type net w
                if {$prev eq "" || $prev eq "break"} {
                    set island_start $x
                    set cx [expr {$x + $diff_end + $contact / 2}]
                } else {
                    set cx [expr {$x + $gate_to_contact + $contact / 2}]
                }
                lappend columns [list $cx $net $w [expr {$prev eq "" || $prev eq "break"}] 0]
                set x [expr {$cx + $contact / 2}]
                set island_w $w
            }
            gate {
                lassign $element type name l w
                set gx [expr {$x + $gate_to_contact}]
                lappend gates [list $gx [expr {$gx + $l}] $name $w [expr {[llength $columns] - 1}]]
                set x [expr {$gx + $l}]
            }
            break {
                set end [expr {$x + $diff_end}]
                lappend islands [list $island_start $end $island_w]
                lset columns end 4 1
                set x [expr {$end + $diff_gap}]
            }
        }
        set prev [lindex $element 0]
    }
    set end [expr {$x + $diff_end}]
    lappend islands [list $island_start $end $island_w]
    lset columns end 4 1
    set width $end

    set wmax 0
    foreach island $islands {
        if {[lindex $island 2] > $wmax} {set wmax [lindex $island 2]}
    }

    # direction of each net: drains up, sources down, a net that is both goes up
    set direction {}
    foreach element $elements {
        if {[lindex $element 0] eq "gate" && [lindex $element 1] ne "DUMMY"} {
            set pins [dict get $table [lindex $element 1] pins]
            dict set direction [dict get $pins d] up
        }
    }
    foreach column $columns {
        set net [lindex $column 1]
        if {![dict exists $direction $net]} {dict set direction $net down}
    }

    # gates grouped by device, with the columns each one owns
    set owners {}
    set index 0
    foreach gate $gates {
        lassign $gate gx1 gx2 name w left
        if {$name ne "DUMMY"} {dict lappend owners $name $index}
        incr index
    }

    # pair devices (interleaved) get opposite bars; others choose by their columns
    set interleaved {}
    foreach item $items {
        if {[lindex $item 0] eq "abba"} {
            dict set interleaved [lindex $item 1] [lindex $item 2]
            dict set interleaved [lindex $item 2] [lindex $item 1]
        }
    }
    set bars {}
    set done {}
    dict for {name indices} $owners {
        if {[dict exists $done $name]} continue
        if {[dict exists $interleaved $name]} {
            set partner [dict get $interleaved $name]
            set span [owner_span $gates $columns [concat $indices [dict get $owners $partner]]]
            set gate_a [dict get [dict get $table $name] pins g]
            set gate_b [dict get [dict get $table $partner] pins g]
            if {$gate_a eq $gate_b} {
                set both [lsort -integer [concat $indices [dict get $owners $partner]]]
                set side [pick_side $columns $direction $span]
                dict set bars $name [list $side $both $span]
                dict set done $partner 1
            } else {
                set side_a top
                set side_b bottom
                if {![llength [span_slots $columns $direction $span $side_a]] ||
                    ![llength [span_slots $columns $direction $span $side_b]]} {
                    set side_a bottom
                    set side_b top
                }
                dict set bars $name [list $side_a $indices $span]
                dict set bars $partner [list $side_b [dict get $owners $partner] $span]
                dict set done $partner 1
            }
        } else {
            set first [lindex $indices 0]
            set last [lindex $indices end]
            set left [lindex $gates $first 4]
            set right [expr {[lindex $gates $last 4] + 1}]
            set span {}
            for {set c $left} {$c <= $right} {incr c} {
                set column [lindex $columns $c]
                set interior [expr {$c > $left && $c < $right}]
                if {$interior || [lindex $column 3] || [lindex $column 4]} {lappend span $c}
            }
            set side [pick_side $columns $direction $span]
            dict set bars $name [list $side $indices $span]
        }
        dict set done $name 1
    }

    set top_bar [expr {$wmax + $bar_gap}]
    set has_top 0
    set has_bottom 0
    dict for {name bar} $bars {
        if {[lindex $bar 0] eq "top"} {set has_top 1} else {set has_bottom 1}
    }
    foreach gate $gates {
        if {[lindex $gate 2] eq "DUMMY"} {set has_top 1}
    }

    # diffusion and contacts
    foreach island $islands {
        lassign $island x1 x2 w
        rect $diff $x1 0 $x2 $w
    }
    foreach column $columns {
        lassign $column cx net w
        set c1 [expr {$cx - $contact / 2}]
        set c2 [expr {$cx + $contact / 2}]
        rect $diffc $c1 $contact_inset $c2 [expr {$w - $contact_inset}]
        rect li $c1 [expr {$contact_inset - 80}] $c2 [expr {$w - $contact_inset + 80}]
        rect mcon $c1 $contact_inset $c2 [expr {$w - $contact_inset}]
    }

    # gates: fingers to their bar, others end at the endcap
    set gate_side {}
    dict for {name bar} $bars {
        foreach index [lindex $bar 1] {dict set gate_side $index [lindex $bar 0]}
    }
    set index 0
    foreach gate $gates {
        lassign $gate gx1 gx2 name w
        rect $fet $gx1 0 $gx2 $w
        set y1 [expr {-$endcap}]
        set y2 [expr {$w + $endcap}]
        if {[dict exists $gate_side $index]} {
            if {[dict get $gate_side $index] eq "top"} {
                set y2 [expr {$top_bar + $bar_height}]
            } else {
                set y1 [expr {-$bar_gap - $bar_height}]
            }
        }
        if {$name eq "DUMMY"} {set y2 [expr {$top_bar + $bar_height}]}
        rect poly $gx1 $y1 $gx2 0
        rect poly $gx1 $w $gx2 $y2
        lappend fingers [list $name $gx1 0 $gx2 $w]
        incr index
    }

    # bars with their contacts
    set row_pins {}
    dict for {name bar} $bars {
        lassign $bar side indices span
        set net [dict get [dict get $table $name] pins g]
        set slots [span_slots $columns $direction $span $side]
        if {![llength $slots]} {fail "$name: no column to contact its gate"}
        if {[dict exists $interleaved $name]} {
            set slots [lsort -integer -unique [list [lindex $slots 0] [lindex $slots end]]]
        } else {
            set slots [list [lindex $slots [expr {[llength $slots] / 2}]]]
        }
        set x1 [lindex $gates [lindex $indices 0] 0]
        set x2 [lindex $gates [lindex $indices end] 1]
        foreach slot $slots {
            set cx [lindex $columns $slot 0]
            if {$cx - 170 < $x1} {set x1 [expr {$cx - 170}]}
            if {$cx + 170 > $x2} {set x2 [expr {$cx + 170}]}
        }
        if {$side eq "top"} {
            set b1 $top_bar
            set b2 [expr {$top_bar + $bar_height}]
        } else {
            set b1 [expr {-$bar_gap - $bar_height}]
            set b2 [expr {-$bar_gap}]
        }
        rect poly $x1 $b1 $x2 $b2
        foreach slot $slots {
            set cx [lindex $columns $slot 0]
            set p1 [expr {$b1 + 50}]
            set p2 [expr {$b2 - 50}]
            rect pc [expr {$cx - 85}] $p1 [expr {$cx + 85}] $p2
            rect li [expr {$cx - 170}] $p1 [expr {$cx + 170}] $p2
            rect mcon [expr {$cx - 85}] $p1 [expr {$cx + 85}] $p2
            if {$side eq "top"} {
                lappend row_pins [list $net $cx [expr {$p1 - 60}] up]
            } else {
                lappend row_pins [list $net $cx [expr {$p2 + 60}] down]
            }
        }
    }

    # dummies: gate, source and drain on the body net
    set index 0
    foreach gate $gates {
        lassign $gate gx1 gx2 name w left
        if {$name eq "DUMMY"} {
            set cx [expr {($gx1 + $gx2) / 2}]
            set b1 $top_bar
            set b2 [expr {$top_bar + $bar_height}]
            set lx [lindex $columns $left 0]
            set rx [lindex $columns [expr {$left + 1}] 0]
            rect poly [expr {min($gx1, $cx - 170)}] $b1 [expr {max($gx2, $cx + 170)}] $b2
            rect pc [expr {$cx - 85}] [expr {$b1 + 50}] [expr {$cx + 85}] [expr {$b2 - 50}]
            rect li [expr {$lx - 85}] [expr {$b1 + 50}] [expr {$rx + 85}] [expr {$b2 - 50}]
            foreach column [list $lx $rx] {
                rect li [expr {$column - 85}] [expr {$w - $contact_inset}] [expr {$column + 85}] [expr {$b2 - 50}]
            }
        }
        incr index
    }

    # column straps start on the contact
    foreach column $columns {
        lassign $column cx net w
        set dir [dict get $direction $net]
        if {$dir eq "up"} {
            lappend row_pins [list $net $cx [expr {$contact_inset - 60}] up]
        } else {
            lappend row_pins [list $net $cx [expr {$w - $contact_inset + 60}] down]
        }
    }

    set top [expr {$has_top ? $top_bar + $bar_height : $wmax + $endcap}]
    set bottom [expr {$has_bottom ? -$bar_gap - $bar_height : -$endcap}]
    set column_info {}
    foreach column $columns {
        lassign $column cx net w
        lappend column_info [list $cx $net [dict get $direction $net] $w]
    }
    return [list $width $bottom $top $row_pins $column_info]
}

proc lay::owner_span {gates columns indices} {
    set left [lindex $gates [lindex [lsort -integer $indices] 0] 4]
    set right [expr {[lindex $gates [lindex [lsort -integer $indices] end] 4] + 1}]
    set span {}
    for {set c $left} {$c <= $right} {incr c} {lappend span $c}
    return $span
}

proc lay::span_slots {columns direction span side} {
    set want [expr {$side eq "top" ? "down" : "up"}]
    set slots {}
    foreach c $span {
        if {[dict get $direction [lindex $columns $c 1]] eq $want} {lappend slots $c}
    }
    return $slots
}

proc lay::pick_side {columns direction span} {
    if {[llength [span_slots $columns $direction $span top]]} {return top}
    if {[llength [span_slots $columns $direction $span bottom]]} {return bottom}
    fail "a device has no column free to contact its gate"
}

# rings

proc lay::ring {x1 y1 x2 y2 tap net {stubs 1}} {
    # tap ring whose outer edge is the box; contacted all round on li
    variable tap_width
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    set t $tap_width
    rect $tap $x1 $y1 $x2 [expr {$y1 + $t}]
    rect $tap $x1 [expr {$y2 - $t}] $x2 $y2
    rect $tap $x1 $y1 [expr {$x1 + $t}] $y2
    rect $tap [expr {$x2 - $t}] $y1 $x2 $y2
    set m [expr {($t - 170) / 2}]
    set e [expr {$m + 120}]
    rect $contact [expr {$x1 + $e}] [expr {$y1 + $m}] [expr {$x2 - $e}] [expr {$y1 + $m + 170}]
    rect $contact [expr {$x1 + $e}] [expr {$y2 - $m - 170}] [expr {$x2 - $e}] [expr {$y2 - $m}]
    rect $contact [expr {$x1 + $m}] [expr {$y1 + $e}] [expr {$x1 + $m + 170}] [expr {$y2 - $e}]
    rect $contact [expr {$x2 - $m - 170}] [expr {$y1 + $e}] [expr {$x2 - $m}] [expr {$y2 - $e}]
    rect li [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y1 + $m + 170}]
    rect li [expr {$x1 + $m}] [expr {$y2 - $m - 170}] [expr {$x2 - $m}] [expr {$y2 - $m}]
    rect li [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x1 + $m + 170}] [expr {$y2 - $m}]
    rect li [expr {$x2 - $m - 170}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]
    if {!$stubs} return
    # strap stubs at the left corners, one up and one down
    set cx [expr {$x1 + $t / 2}]
    set ty [expr {$y2 - $m - 170}]
    rect mcon [expr {$cx - 85}] $ty [expr {$cx + 85}] [expr {$ty + 170}]
    pin $net $cx [expr {$ty - 60}] up
    set by [expr {$y1 + $m}]
    rect mcon [expr {$cx - 85}] $by [expr {$cx + 85}] [expr {$by + 170}]
    pin $net $cx [expr {$by + 170 + 60}] down
}

# segments: one row inside its ring and well

proc lay::fet_segment {table items kind ring_net well} {
    variable tap_width
    variable ring_clear
    variable diff_gap
    foreach name [segment_devices $table [list $kind $items]] {
        set device [dict get $table $name]
        if {[fet_kind $device] ne $kind} {fail "$name: [dict get $device model] in a row of ${kind}fets"}
        if {[dict get $device pins b] ne $ring_net} {
            fail "$name: body on [dict get $device pins b], but its well is tied to $ring_net"
        }
    }
    begin
    lassign [row_draw $table $items $kind $ring_net] width bottom top row_pins column_info
    foreach p $row_pins {pin {*}$p}
    set t $tap_width
    set x1 [expr {-$diff_gap - $t}]
    set x2 [expr {$width + $diff_gap + $t}]
    set y1 [expr {$bottom - $ring_clear - $t}]
    set y2 [expr {$top + $ring_clear + $t}]
    set tap [expr {$kind eq "n" ? "psd" : "nsd"}]

    # the ring joins its net through li from every column on that net;
    # the li runs away from the bar whose contacts could sit over it
    set m [expr {($t - 170) / 2}]
    set ties 0
    foreach column $column_info {
        lassign $column cx net dir w
        if {$net ne $ring_net} continue
        if {$dir eq "down"} {
            rect li [expr {$cx - 85}] [expr {$y1 + $m}] [expr {$cx + 85}] 0
        } else {
            rect li [expr {$cx - 85}] $w [expr {$cx + 85}] [expr {$y2 - $m}]
        }
        incr ties
    }
    ring $x1 $y1 $x2 $y2 $tap $ring_net [expr {$ties == 0}]
    set bbox [list $x1 $y1 $x2 $y2]
    switch -- $well {
        nwell {
            set bbox [list [expr {$x1 - 180}] [expr {$y1 - 180}] [expr {$x2 + 180}] [expr {$y2 + 180}]]
            rect nwell {*}$bbox
        }
        pwell {
            # isolated p-well inside the deep n-well; the hole is drawn by the caller
            set bbox [list [expr {$x1 - 130}] [expr {$y1 - 130}] [expr {$x2 + 130}] [expr {$y2 + 130}]]
        }
    }
    return [finish $bbox [list well $well]]
}

# precision resistors, bodies upright, r0 at the top

proc lay::res_segment {table names} {
    begin
    set pitch 1690
    set x 0
    set ymax 0
    foreach name $names {
        set device [dict get $table $name]
        if {[dict get $device model] ne "sky130_fd_pr__res_xhigh_po_0p69"} {
            fail "$name: model [dict get $device model] is not drawn as a resistor"
        }
        set w [nm [dict get $device w]]
        if {$w != 690} {fail "$name: width [dict get $device w] is not 0.69 um"}
        set body [expr {[nm [dict get $device l]] - 160}]
        if {$body < 500} {fail "$name: length [dict get $device l] too short"}
        set pins [dict get $device pins]
        set end 2160
        set y1 0
        set y2 [expr {$end}]
        set y3 [expr {$end + $body}]
        set y4 [expr {$end + $body + $end}]
        rect xpc $x $y1 [expr {$x + $w}] $y2
        rect uhrpoly $x $y2 [expr {$x + $w}] $y3
        rect xpc $x $y3 [expr {$x + $w}] $y4
        set cx [expr {$x + $w / 2}]
        rect mcon [expr {$cx - 85}] [expr {$y1 + 85}] [expr {$cx + 85}] [expr {$y2 - 90}]
        rect mcon [expr {$cx - 85}] [expr {$y3 + 90}] [expr {$cx + 85}] [expr {$y4 - 85}]
        # the bottom terminal turns aside and runs up beside the body
        set side [expr {$cx + 460}]
        rect m1 [expr {$cx - 160}] [expr {$y1 + 25}] [expr {$side + 160}] [expr {$y2 - 30}]
        pin [dict get $pins r1] $side [expr {$y1 + 25}] up
        pin [dict get $pins r0] $cx [expr {$y3 + 90 - 60}] up
        if {$y4 > $ymax} {set ymax $y4}
        set x [expr {$x + $pitch}]
    }
    set width [expr {$x - $pitch + 690 + 620}]
    set c 800
    return [finish [list -$c -$c [expr {$width + $c}] [expr {$ymax + $c}]] [list well sub]]
}

# MiM capacitor: bottom plate on metal3, top plate through metal4; both
# terminals leave upwards on metal1 straps, the bottom plate from a tab on
# its left, the top plate from a metal3 island on its right that keeps
# 1.34 um from the capacitor

proc lay::cap_segment {table name} {
    begin
    set device [dict get $table $name]
    if {[dict get $device model] ne "sky130_fd_pr__cap_mim_m3_1"} {
        fail "$name: model [dict get $device model] is not drawn as a MiM capacitor"
    }
    set w [nm [dict get $device w]]
    set l [nm [dict get $device l]]
    if {$w < 2000 || $l < 2000} {fail "$name: $w x $l nm is below the 2 um the plate contacts need"}
    set pins [dict get $device pins]
    rect mimcap 0 0 $w $l
    rect m3 -200 -200 [expr {$w + 200}] [expr {$l + 200}]
    rect mimcc 200 200 [expr {$w - 200}] [expr {$l - 200}]
    rect m4 195 195 [expr {$w - 195}] [expr {$l - 195}]

    # bottom plate
    set bx -700
    set by [expr {$l - 1400}]
    rect m3 -1000 $by 0 [expr {$l + 200}]
    rect via2 [expr {$bx - 140}] [expr {$by + 200}] [expr {$bx + 140}] [expr {$by + 480}]
    rect m2 [expr {$bx - 200}] [expr {$by + 120}] [expr {$bx + 200}] [expr {$l + 300}]
    rect via1 [expr {$bx - 130}] [expr {$l - 40}] [expr {$bx + 130}] [expr {$l + 220}]
    pin [dict get $pins c1] $bx [expr {$l - 40}] up

    # top plate
    set tx [expr {$w + 1840}]
    set ty [expr {$l - 1600}]
    rect m4 [expr {$w - 600}] $ty [expr {$tx + 500}] [expr {$ty + 1000}]
    rect m3 [expr {$tx - 500}] $ty [expr {$tx + 500}] [expr {$l + 200}]
    rect via3 [expr {$tx - 160}] [expr {$ty + 150}] [expr {$tx + 160}] [expr {$ty + 470}]
    rect via2 [expr {$tx - 140}] [expr {$ty + 1000}] [expr {$tx + 140}] [expr {$ty + 1280}]
    rect m2 [expr {$tx - 200}] [expr {$ty + 920}] [expr {$tx + 200}] [expr {$l + 300}]
    rect via1 [expr {$tx - 130}] [expr {$l - 40}] [expr {$tx + 130}] [expr {$l + 220}]
    pin [dict get $pins c0] $tx [expr {$l - 40}] up
    return [finish [list -1400 -1400 [expr {$tx + 900}] [expr {$l + 600}]] [list well sub]]
}

# floorplan: bands of segments, bottom to top, with a routing channel
# between neighbouring bands and a bus of metal1 columns on either side

proc lay::segment {table spec} {
    set kind [lindex $spec 0]
    switch -- $kind {
        tall {
            set object [segment $table [lindex $spec 2]]
            dict set object tall [lindex $spec 1]
            return $object
        }
        crossed {
            # resistors carry no metal2, so the tracks of the channels
            # beside them may pass over to the bus on the left
            if {[lindex $spec 2 0] ne "res"} {fail "only resistors may be crossed by tracks: $spec"}
            set object [segment $table [list tall {*}[lrange $spec 1 2]]]
            dict set object crossed 1
            return $object
        }
        nmos {return [fet_segment $table [lindex $spec 1] n VSS sub]}
        pmos {return [fet_segment $table [lindex $spec 1] p VDD nwell]}
        pwell {return [fet_segment $table [lindex $spec 2] n [lindex $spec 1] pwell]}
        res {return [res_segment $table [lindex $spec 1]]}
        cap {return [cap_segment $table [lindex $spec 1]]}
    }
    fail "unknown segment kind $kind"
}

proc lay::segment_devices {table spec} {
    set names {}
    switch -- [lindex $spec 0] {
        tall - crossed {set names [segment_devices $table [lindex $spec 2]]}
        n - p - nmos - pmos - pwell {
            set items [lindex $spec end]
            foreach item $items {
                switch -- [lindex $item 0] {
                    dev {lappend names [lindex $item 1]}
                    abba - match {lappend names [lindex $item 1] [lindex $item 2]}
                }
            }
        }
        res {set names [lindex $spec 1]}
        cap {set names [list [lindex $spec 1]]}
    }
    return $names
}

proc lay::spaced {left right} {
    # gap between the boxes of two segments side by side
    if {$left eq "nwell" && $right eq "nwell"} {return 0}
    if {$left eq "pwell" && $right eq "pwell"} {return 1000}
    return 400
}

# Floorplan specs: a band is a list of segment specs placed left to right.
# {skip W} leaves W nm empty, and {tall N SPEC} is a segment that rises
# past the next N bands, which then keep to its right.  {crossed N SPEC} is
# a tall resistor segment that the channels' tracks may cross.
proc lay::segment_width {table spec} {
    lassign [dict get [segment $table $spec] bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc lay::segment_well {spec} {
    switch -- [lindex $spec 0] {
        tall - crossed {return [segment_well [lindex $spec 2]]}
        pmos {return nwell}
        pwell {return pwell}
    }
    return sub
}

proc lay::band_width {table band} {
    set width 0
    set previous ""
    foreach spec $band {
        if {[lindex $spec 0] eq "skip"} {
            incr width [lindex $spec 1]
            set previous ""
            continue
        }
        if {$previous ne ""} {incr width [spaced $previous [segment_well $spec]]}
        incr width [segment_width $table $spec]
        set previous [segment_well $spec]
    }
    if {$previous eq "pwell"} {incr width 2860}
    return $width
}

proc lay::by_width {table specs} {
    set sized {}
    foreach spec $specs {lappend sized [list [segment_width $table $spec] $spec]}
    return [lmap entry [lsort -integer -decreasing -index 0 $sized] {lindex $entry 1}]
}

proc lay::head_fit {table band spec limit} {
    # the most devices from the front of a row that still fit the band
    set items [lindex $spec end]
    if {[lindex $spec 0] ni {nmos pmos}} {return 0}
    for {set k [expr {[llength $items] - 1}]} {$k >= 1} {incr k -1} {
        set head [lreplace $spec end end [lrange $items 0 [expr {$k - 1}]]]
        if {[band_width $table [concat $band [list $head]]] <= $limit} {return $k}
    }
    return 0
}

proc lay::pack {table specs limit} {
    # first fit, widest rows first, into bands no wider than the limit; a
    # row wider than a band is split at a device boundary
    set queue [by_width $table $specs]
    set open {}
    while {[llength $queue]} {
        set spec [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set placed 0
        for {set b 0} {$b < [llength $open]} {incr b} {
            set trial [concat [lindex $open $b] [list $spec]]
            if {[band_width $table $trial] <= $limit} {
                lset open $b $trial
                set placed 1
                break
            }
        }
        if {$placed} continue
        set cut [expr {[band_width $table [list $spec]] > $limit ? [head_fit $table {} $spec $limit] : 0}]
        if {$cut} {
            set items [lindex $spec end]
            lappend open [list [lreplace $spec end end [lrange $items 0 [expr {$cut - 1}]]]]
            set queue [linsert $queue 0 [lreplace $spec end end [lrange $items $cut end]]]
        } else {
            lappend open [list $spec]
        }
    }
    return $open
}

proc lay::fill {table specs limit count lead} {
    # up to count bands after the lead specs, each filled with whole rows,
    # widest first, then topped up with the head of a row; the rest of the
    # rows come back
    set pool [by_width $table $specs]
    set bands {}
    for {set b 0} {$b < $count && [llength $pool]} {incr b} {
        set band $lead
        while 1 {
            set taken -1
            set k 0
            foreach spec $pool {
                if {[band_width $table [concat $band [list $spec]]] <= $limit} {set taken $k; break}
                incr k
            }
            if {$taken >= 0} {
                lappend band [lindex $pool $taken]
                set pool [lreplace $pool $taken $taken]
                continue
            }
            set k 0
            foreach spec $pool {
                set cut [head_fit $table $band $spec $limit]
                if {$cut} {
                    set items [lindex $spec end]
                    lappend band [lreplace $spec end end [lrange $items 0 [expr {$cut - 1}]]]
                    set pool [by_width $table [lreplace $pool $k $k [lreplace $spec end end [lrange $items $cut end]]]]
                    break
                }
                incr k
            }
            break
        }
        if {[llength $band] > [llength $lead]} {lappend bands [lrange $band [llength $lead] end]}
    }
    return [list $bands $pool]
}

proc lay::place_bands {table bands} {
    set dnw_margin 1430
    set placed {}
    set y 0
    set band_boxes {}
    set index 0
    foreach band $bands {
        set objects {}
        set skips {}
        foreach spec $band {
            if {[lindex $spec 0] eq "skip"} {
                dict incr skips [llength $objects] [lindex $spec 1]
            } else {
                lappend objects [segment $table $spec]
            }
        }
        set wells {}
        foreach object $objects {lappend wells [dict get $object well]}
        set dnw [expr {[lsearch -exact $wells pwell] >= 0}]
        if {$dnw && [llength [lsearch -all -exact $wells pwell]] != [llength $wells]} {
            fail "band $index mixes deep n-well segments with others"
        }
        set x [expr {$dnw ? $dnw_margin : 0}]
        set previous ""
        set height 0
        set moved {}
        set k 0
        foreach object $objects {
            lassign [dict get $object bbox] x1 y1 x2 y2
            if {[dict exists $skips $k]} {
                set x [expr {$x + [dict get $skips $k]}]
                set previous ""
            }
            if {$previous ne ""} {set x [expr {$x + [spaced $previous [dict get $object well]]}]}
            lappend moved [list $object [expr {$x - $x1}] [expr {-$y1}]]
            set x [expr {$x + $x2 - $x1}]
            if {![dict exists $object tall] && $y2 - $y1 > $height} {set height [expr {$y2 - $y1}]}
            set previous [dict get $object well]
            incr k
        }
        if {$dnw} {set x [expr {$x + $dnw_margin}]}
        if {[info exists ::env(HIMSI_LAYOUT_DEBUG)]} {
            set widths {}
            foreach object $objects {
                lassign [dict get $object bbox] x1 y1 x2 y2
                lappend widths [expr {($x2 - $x1) / 1000.0}]
            }
            puts "band $index: width [expr {$x / 1000.0}] height [expr {$height / 1000.0}] segments $widths"
        }
        lappend band_boxes [list $moved $x $height $dnw]
        incr index
    }
    return $band_boxes
}

proc lay::channel_tracks {nets spans below} {
    # constrained left-edge: nets placed from the bottom track up, a net
    # only once every net that must lie below it is placed
    set order [lsort -command [list lay::compare_spans $spans] $nets]
    set track {}
    set t 0
    while {[llength $order]} {
        set occupied {}
        set left {}
        foreach net $order {
            set ready 1
            if {[dict exists $below $net]} {
                foreach other [dict get $below $net] {
                    if {![dict exists $track $other] || [dict get $track $other] >= $t} {set ready 0; break}
                }
            }
            lassign [dict get $spans $net] l r
            if {$ready} {
                foreach span $occupied {
                    lassign $span ol or
                    if {$l < $or + 140 && $ol < $r + 140} {set ready 0; break}
                }
            }
            if {$ready} {
                dict set track $net $t
                lappend occupied [list $l $r]
            } else {
                lappend left $net
            }
        }
        if {[llength $left] == [llength $order]} {return [list $track $t $order]}
        set order $left
        incr t
    }
    return [list $track $t {}]
}

proc lay::wire_width {net} {
    # height of a net's tracks
    variable wide
    variable via1
    set net [lindex [split $net /] 0]
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return $via1
}

proc lay::column_width {net} {
    variable wide
    variable strap
    if {[dict exists $wide $net]} {return [expr {max($strap, [dict get $wide $net])}]}
    return $strap
}

proc lay::column_x {side k} {
    variable column_centres
    return [dict get $column_centres [list $side $k]]
}

proc lay::track_offsets {tracks} {
    # offset of each track from the channel's base, and the channel's height
    set heights {}
    dict for {key t} $tracks {
        set h [wire_width $key]
        if {![dict exists $heights $t] || [dict get $heights $t] < $h} {dict set heights $t $h}
    }
    set offsets {}
    set y 0
    foreach t [lsort -integer [dict keys $heights]] {
        dict set offsets $t $y
        set y [expr {$y + [dict get $heights $t] + 140}]
    }
    return [list $offsets [expr {$y ? $y - 140 : 0}]]
}

proc lay::compare_spans {spans a b} {
    set la [lindex [dict get $spans $a] 0]
    set lb [lindex [dict get $spans $b] 0]
    if {$la < $lb} {return -1}
    if {$la > $lb} {return 1}
    return [string compare $a $b]
}

proc lay::band_limits {box} {
    # metal floor and ceiling of a band, relative to its bottom
    set floor 1000000000
    set ceiling -1000000000
    foreach entry [lindex $box 0] {
        lassign $entry object dx dy
        if {[dict exists $object tall]} continue
        set floor [expr {min($floor, [dict get $object floor] + $dy)}]
        set ceiling [expr {max($ceiling, [dict get $object ceiling] + $dy)}]
    }
    return [list $floor $ceiling]
}

proc lay::band_gap {lower upper} {
    # spacing of the wells of two bands, box to box
    set nwell_lower 0
    set nwell_upper 0
    foreach entry [lindex $lower 0] {
        if {[dict get [lindex $entry 0] well] eq "nwell"} {set nwell_lower 1}
    }
    foreach entry [lindex $upper 0] {
        if {[dict get [lindex $entry 0] well] eq "nwell"} {set nwell_upper 1}
    }
    if {([lindex $lower 3] && $nwell_upper) || ([lindex $upper 3] && $nwell_lower)} {return 4500}
    if {$nwell_lower && $nwell_upper} {return 1270}
    return 400
}

proc lay::build {table ports bands} {
    variable strap
    variable via1
    variable tap_width
    set dnw_margin 1430

    # every device placed exactly once
    set seen {}
    foreach band $bands {
        foreach spec $band {
            foreach name [segment_devices $table $spec] {
                if {![dict exists $table $name]} {fail "floorplan names $name, which the table lacks"}
                if {[dict exists $seen $name]} {fail "floorplan places $name twice"}
                dict set seen $name 1
            }
        }
    }
    foreach name [dict keys $table] {
        if {![dict exists $seen $name]} {fail "device $name has no place in the floorplan"}
    }

    set band_boxes [place_bands $table $bands]
    set nb [llength $band_boxes]
    set total_width 0
    foreach box $band_boxes {
        if {[lindex $box 1] > $total_width} {set total_width [lindex $box 1]}
    }

    # pins: net, x, y within the band, side, channel, band and the key of
    # the track it lands on
    set pins {}
    set restricted {}
    set walled {}
    set index 0
    foreach box $band_boxes {
        foreach entry [lindex $box 0] {
            lassign $entry object dx dy
            set reach 0
            if {[dict exists $object tall]} {
                set reach [dict get $object tall]
                # the straps in the channels beside a tall segment keep to
                # its right, and so do their tracks unless they may cross it
                set edge [expr {[lindex [dict get $object bbox] 2] + $dx + 400}]
                for {set c [expr {$index + 1}]} {$c <= $index + $reach} {incr c} {
                    if {![dict exists $restricted $c] || [dict get $restricted $c] < $edge} {
                        dict set restricted $c $edge
                    }
                    if {![dict exists $object crossed]} {dict set walled $c 1}
                }
            }
            foreach pin [dict get $object pins] {
                lassign $pin net x y side
                if {$reach && $side eq "down"} {fail "a tall segment has a strap down"}
                lappend pins [list $net [expr {$x + $dx}] [expr {$y + $dy}] $side \
                    [expr {$side eq "up" ? $index + 1 + $reach : $index}] $index $net]
            }
        }
        incr index
    }

    # deep n-well runs: consecutive bands of p-well segments
    set runs {}
    set first -1
    for {set c 0} {$c <= $nb} {incr c} {
        set dnw [expr {$c < $nb && [lindex $band_boxes $c 3]}]
        if {$dnw && $first < 0} {set first $c}
        if {!$dnw && $first >= 0} {lappend runs [list $first [expr {$c - 1}]]; set first -1}
    }
    set run_x {}
    foreach run $runs {
        lassign $run first last
        set hx1 1e12; set hx2 -1e12
        for {set c $first} {$c <= $last} {incr c} {
            foreach entry [lindex $band_boxes $c 0] {
                lassign $entry object dx dy
                lassign [dict get $object bbox] x1 y1 x2 y2
                set hx1 [expr {min($hx1, $x1 + $dx)}]
                set hx2 [expr {max($hx2, $x2 + $dx)}]
            }
        }
        set dx1 [expr {int($hx1) - 1030}]
        set dx2 [expr {int($hx2) + 1030}]
        lappend run_x [list $dx1 $dx2]
    }

    # nets on the bus: ports and nets in more than one channel
    set channels_of {}
    foreach pin $pins {
        lassign $pin net x y side c
        if {![dict exists $channels_of $net] || [lsearch -exact [dict get $channels_of $net] $c] < 0} {
            dict lappend channels_of $net $c
        }
    }
    set global {}
    dict for {net list} $channels_of {
        if {[llength $list] > 1 || [lsearch -exact $ports $net] >= 0} {
            lappend global $net
        } else {
            set count 0
            foreach pin $pins {
                if {[lindex $pin 0] eq $net} {incr count}
            }
            if {$count < 2} {fail "net $net has a single terminal in the layout"}
        }
    }
    foreach port $ports {
        if {![dict exists $channels_of $port]} {fail "port $port has no terminal in the layout"}
    }
    set side_of {}
    foreach net $global {
        set sum 0; set n 0
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {incr sum [lindex $pin 1]; incr n}
        }
        dict set side_of $net [expr {2 * $sum / $n < $total_width ? "left" : "right"}]
    }
    dict set side_of VSS left
    dict set side_of VDD right
    foreach pin $pins {
        lassign $pin net x y side c
        if {[dict exists $restricted $c] && $x - $strap / 2 < [dict get $restricted $c]} {
            fail "a strap of $net in channel $c runs over a tall segment"
        }
        if {[dict exists $walled $c] && $net in $global} {
            if {$net eq "VSS"} {fail "VSS has a strap in channel $c, beside a tall segment"}
            dict set side_of $net right
        }
    }

    # tracks in every channel.  A net whose straps from above and below
    # block each other in a cycle gets a second track for the straps from
    # above, and both tracks go to the bus.
    set far 100000000
    set channel_tracks {}
    set channel_count {}
    set channel_offsets {}
    set channel_height {}
    for {set c 0} {$c <= $nb} {incr c} {
        while 1 {
            set here {}
            foreach pin $pins {
                if {[lindex $pin 4] == $c} {lappend here $pin}
            }
            set spans {}
            foreach pin $here {
                lassign $pin net x y side channel band key
                set l [expr {$x - $strap / 2}]
                set r [expr {$x + $strap / 2}]
                if {[dict exists $spans $key]} {
                    lassign [dict get $spans $key] ol or
                    set l [expr {min($l, $ol)}]
                    set r [expr {max($r, $or)}]
                }
                if {$net in $global} {
                    if {[dict get $side_of $net] eq "left"} {set l -$far} else {set r $far}
                }
                dict set spans $key [list $l $r]
            }
            set below {}
            foreach up $here {
                lassign $up a xa ya sa ca ba ka
                if {$sa ne "up"} continue
                foreach down $here {
                    lassign $down b xb yb sb cb bb kb
                    if {$sb ne "down" || $a eq $b} continue
                    if {abs($xa - $xb) < $strap + 140} {
                        if {![dict exists $below $kb] || [lsearch -exact [dict get $below $kb] $ka] < 0} {
                            dict lappend below $kb $ka
                        }
                    }
                }
            }
            lassign [channel_tracks [lsort [dict keys $spans]] $spans $below] tracks count stuck
            if {![llength $stuck]} break
            set split ""
            foreach key [lsort $stuck] {
                set sides {}
                foreach pin $here {
                    if {[lindex $pin 6] eq $key} {dict set sides [lindex $pin 3] 1}
                }
                if {[dict size $sides] == 2} {set split $key; break}
            }
            if {$split eq ""} {fail "channel $c: cyclic strap constraints among [join $stuck { }]"}
            set renamed {}
            foreach pin $pins {
                if {[lindex $pin 4] == $c && [lindex $pin 6] eq $split && [lindex $pin 3] eq "down"} {
                    lset pin 6 "$split/down"
                }
                lappend renamed $pin
            }
            set pins $renamed
            set net [lindex [split $split /] 0]
            if {$net ni $global} {
                lappend global $net
                set sum 0; set n 0
                foreach pin $pins {
                    if {[lindex $pin 0] eq $net} {incr sum [lindex $pin 1]; incr n}
                }
                dict set side_of $net [expr {2 * $sum / $n < $total_width ? "left" : "right"}]
                if {[dict exists $walled $c]} {dict set side_of $net right}
            }
        }
        if {[info exists ::env(HIMSI_LAYOUT_DEBUG)]} {
            set listing {}
            dict for {key t} $tracks {lappend listing "$t:$key[expr {[lindex [split $key /] 0] in $global ? "*" : ""}]"}
            puts "channel $c tracks: [lsort -dictionary $listing]"
        }
        dict set channel_tracks $c $tracks
        dict set channel_count $c $count
        lassign [track_offsets $tracks] offsets height
        dict set channel_offsets $c $offsets
        dict set channel_height $c $height
    }

    # vertical placement: channel 0, band 0, channel 1, ...  A channel's
    # tracks lie above all metal of the band below and under all metal of
    # the band above; the wells of neighbouring bands keep their spacing.
    set channel_y {}
    set band_y {}
    set base 140
    set previous_top -1000000000
    set pending {}
    for {set c 0} {$c <= $nb} {incr c} {
        set count [dict get $channel_count $c]
        dict set channel_y $c $base
        set used [expr {$count ? $base + [dict get $channel_height $c] : $base - 140}]
        if {$c == $nb} break
        set box [lindex $band_boxes $c]
        lassign [band_limits $box] floor ceiling
        set pad_bottom 0
        set pad_top 0
        if {[lindex $box 3]} {
            if {$c == 0 || ![lindex $band_boxes [expr {$c - 1}] 3]} {set pad_bottom $dnw_margin}
            if {$c == $nb - 1 || ![lindex $band_boxes [expr {$c + 1}] 3]} {set pad_top $dnw_margin}
        }
        set y [expr {$used + 140 - $floor}]
        if {$c > 0} {
            set gap [band_gap [lindex $band_boxes [expr {$c - 1}]] $box]
            set y [expr {max($y, $previous_top + $gap + $pad_bottom)}]
        } else {
            set y [expr {max($y, $pad_bottom)}]
        }
        if {[info exists ::env(HIMSI_LAYOUT_DEBUG)]} {
            puts "channel $c: [dict get $channel_count $c] tracks, band $c at [expr {$y / 1000.0}], metal [expr {($used + 140 - $floor) / 1000.0}]"
        }
        dict set band_y $c $y
        set previous_top [expr {$y + [lindex $box 2] + $pad_top}]
        set base [expr {$y + $ceiling + 140}]

        # a tall segment holds off the channel and band above its span
        foreach entry [lindex $box 0] {
            lassign $entry object dx dy
            if {![dict exists $object tall]} continue
            lassign [dict get $object bbox] x1 y1 x2 y2
            set last [expr {$c + [dict get $object tall]}]
            set top [expr {$y + $dy + $y2}]
            set roof [expr {$y + $dy + [dict get $object ceiling]}]
            if {[dict exists $pending $last]} {
                lassign [dict get $pending $last] other_top other_roof
                set top [expr {max($top, $other_top)}]
                set roof [expr {max($roof, $other_roof)}]
            }
            dict set pending $last [list $top $roof]
        }
        if {[dict exists $pending $c]} {
            lassign [dict get $pending $c] top roof
            set previous_top [expr {max($previous_top, $top)}]
            set base [expr {max($base, $roof + 140)}]
        }
    }
    set top_y [expr {max($previous_top, $used + 140)}]

    # segments into place
    variable shapes {}
    set all_fingers {}
    set holes {}
    for {set c 0} {$c < $nb} {incr c} {
        foreach entry [lindex $band_boxes $c 0] {
            lassign $entry object dx dy
            set object [move $object $dx [expr {$dy + [dict get $band_y $c]}]]
            foreach shape [dict get $object shapes] {lappend shapes $shape}
            foreach finger [dict get $object fingers] {lappend all_fingers $finger}
            if {[dict get $object well] eq "pwell"} {lappend holes [dict get $object bbox]}
        }
    }

    # deep n-well with its n-well frame and VDD ring; p-well holes inside
    set dnw_links {}
    foreach run $runs xs $run_x {
        lassign $run first last
        lassign $xs dx1 dx2
        set hy1 1e12; set hy2 -1e12
        foreach hole $holes {
            lassign $hole x1 y1 x2 y2
            if {$x1 > $dx1 && $x2 < $dx2} {
                set hy1 [expr {min($hy1, $y1)}]
                set hy2 [expr {max($hy2, $y2)}]
            }
        }
        set dy1 [expr {int($hy1) - 1030}]
        set dy2 [expr {int($hy2) + 1030}]
        rect dnwell $dx1 $dy1 $dx2 $dy2
        rect nwell [expr {$dx1 - 400}] [expr {$dy1 - 400}] [expr {$dx2 + 400}] [expr {$dy2 + 400}]
        foreach hole $holes {
            lassign $hole x1 y1 x2 y2
            if {$x1 > $dx1 && $x2 < $dx2} {rect pwell {*}$hole}
        }
        ring [expr {$dx1 + 100}] [expr {$dy1 + 100}] [expr {$dx2 - 100}] [expr {$dy2 - 100}] nsd VDD 0
        # VDD reaches the ring on metal2 from the right, level with the
        # first row of holes, where no track runs
        set ly [expr {[dict get $band_y $first] + [lindex $band_boxes $first 2] / 2 - 200}]
        lappend dnw_links [list [expr {$dx2 - 100 - $tap_width / 2}] $ly]
    }
    set placed_pins {}
    foreach pin $pins {
        lassign $pin net x y side c band key
        lappend placed_pins [list $net $x [expr {$y + [dict get $band_y $band]}] $side $c $key]
    }

    # bottom and height of every track
    set track_at {}
    dict for {c tracks} $channel_tracks {
        dict for {key t} $tracks {
            dict set track_at [list $c $key] \
                [list [expr {[dict get $channel_y $c] + [dict get $channel_offsets $c $t]}] [wire_width $key]]
        }
    }

    # the sensing tap of each sensed port
    variable sensed
    set sense_at {}
    foreach pin $pins {
        lassign $pin net x y side c band key
        if {$net in $sensed && [lindex $band_boxes $band 3] && ![dict exists $sense_at $net]} {
            lassign [dict get $track_at [list $c $key]] ty th
            dict set sense_at $net [list $ty [expr {$ty + $th}]]
        }
    }
    foreach net $sensed {
        if {![dict exists $sense_at $net]} {fail "port $net has no gate in a deep n-well band to sense it"}
    }

    # bus columns: nets packed by their height range, VSS and VDD outermost
    set ranges {}
    foreach pin $placed_pins {
        lassign $pin net x y side c key
        if {[lsearch -exact $global $net] < 0} continue
        lassign [dict get $track_at [list $c $key]] ty th
        if {[dict exists $ranges $net]} {
            lassign [dict get $ranges $net] lo hi
            dict set ranges $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty + $th)}]]
        } else {
            dict set ranges $net [list $ty [expr {$ty + $th}]]
        }
    }
    foreach link $dnw_links {
        lassign $link lx ly
        lassign [dict get $ranges VDD] lo hi
        dict set ranges VDD [list [expr {min($lo, $ly)}] [expr {max($hi, $ly + 400)}]]
    }
    set column_of {}
    foreach side {left right} {
        set outer [expr {$side eq "left" ? "VSS" : "VDD"}]
        set members {}
        foreach net $global {
            if {[dict get $side_of $net] eq $side && $net ne $outer} {lappend members $net}
        }
        set members [lsort -command [list lay::compare_spans $ranges] $members]
        set columns {}
        foreach net $members {
            lassign [dict get $ranges $net] lo hi
            set k 0
            set found -1
            foreach top $columns {
                if {$top + 140 <= $lo} {set found $k; break}
                incr k
            }
            if {$found < 0} {
                lappend columns $hi
                set found [expr {[llength $columns] - 1}]
            } else {
                lset columns $found $hi
            }
            dict set column_of $net [list $side $found]
        }
        if {[dict exists $ranges $outer]} {
            dict set column_of $outer [list $side [llength $columns]]
            lappend columns 0
        }
        set column_count($side) [llength $columns]
    }
    set left_edge -400
    set right_edge [expr {$total_width + 400}]
    # column centres, each column as wide as its widest net
    set column_widths {}
    dict for {net column} $column_of {
        set w [column_width $net]
        if {![dict exists $column_widths $column] || [dict get $column_widths $column] < $w} {
            dict set column_widths $column $w
        }
    }
    set centres {}
    foreach side {left right} {
        set edge [expr {$side eq "left" ? $left_edge : $right_edge}]
        set sign [expr {$side eq "left" ? -1 : 1}]
        set reach 0
        for {set k 0} {$k < $column_count($side)} {incr k} {
            set w $strap
            if {[dict exists $column_widths [list $side $k]]} {set w [dict get $column_widths [list $side $k]]}
            dict set centres [list $side $k] [expr {$edge + $sign * ($reach + $w / 2)}]
            set far_edge($side) [expr {$edge + $sign * ($reach + $w)}]
            set reach [expr {$reach + $w + 140}]
        }
    }
    variable column_centres $centres

    # straps, tracks and vias
    set extents {}
    set vias {}
    set straps {}
    foreach pin $placed_pins {
        lassign $pin net x y side c key
        lassign [dict get $track_at [list $c $key]] ty th
        if {$side eq "up"} {
            rect m1 [expr {$x - $strap / 2}] $y [expr {$x + $strap / 2}] [expr {$ty + $th}]
        } else {
            rect m1 [expr {$x - $strap / 2}] $ty [expr {$x + $strap / 2}] $y
        }
        # straps of one net closer than a via pitch overlap and share a via
        set key [list $c $key]
        set shared 0
        if {[dict exists $vias $key]} {
            foreach other [dict get $vias $key] {
                if {abs($other - $x) < $via1 + 60} {set shared 1}
            }
        }
        if {!$shared} {
            rect via1 [expr {$x - $via1 / 2}] $ty [expr {$x + $via1 / 2}] [expr {$ty + $th}]
            dict lappend vias $key $x
        }
        # and closer than the metal1 spacing they are bridged over the track
        if {[dict exists $straps $key]} {
            foreach other [dict get $straps $key] {
                if {$other != $x && abs($other - $x) < $strap + 140} {
                    rect m1 [expr {min($other, $x)}] $ty [expr {max($other, $x)}] [expr {$ty + $th}]
                }
            }
        }
        dict lappend straps $key $x
        if {[dict exists $extents $key]} {
            lassign [dict get $extents $key] l r
            dict set extents $key [list [expr {min($l, $x)}] [expr {max($r, $x)}] $ty]
        } else {
            dict set extents $key [list $x $x $ty]
        }
    }
    dict for {key extent} $extents {
        lassign $key c net
        set net [lindex [split $net /] 0]
        lassign $extent l r ty
        set th [wire_width $net]
        set l [expr {$l - 160}]
        set r [expr {$r + 160}]
        if {[dict exists $column_of $net]} {
            lassign [dict get $column_of $net] side k
            set cx [column_x $side $k]
            set half [expr {[column_width $net] / 2}]
            set l [expr {min($l, $cx - $half)}]
            set r [expr {max($r, $cx + $half)}]
            rect via1 [expr {$cx - $half + 30}] $ty [expr {$cx + $half - 30}] [expr {$ty + $th}]
        }
        rect m2 $l $ty $r [expr {$ty + $th}]
    }
    set labels {}
    dict for {net column} $column_of {
        lassign $column side k
        lassign [dict get $ranges $net] lo hi
        set cx [column_x $side $k]
        set half [expr {[column_width $net] / 2}]
        rect m1 [expr {$cx - $half}] $lo [expr {$cx + $half}] $hi
        if {[dict exists $sense_at $net]} {lassign [dict get $sense_at $net] lo hi}
        if {[lsearch -exact $ports $net] >= 0} {
            lappend labels [list $net [expr {$cx - $half}] $lo [expr {$cx + $half}] $hi \
                [expr {[lsearch -exact $ports $net] + 1}]]
        }
    }

    lassign [dict get $column_of VDD] side k
    set vx [column_x $side $k]
    foreach link $dnw_links {
        lassign $link lx ly
        rect mcon [expr {$lx - 85}] [expr {$ly + 115}] [expr {$lx + 85}] [expr {$ly + 285}]
        rect m1 [expr {$lx - 160}] $ly [expr {$lx + 160}] [expr {$ly + 400}]
        rect via1 [expr {$lx - 130}] [expr {$ly + 70}] [expr {$lx + 130}] [expr {$ly + 330}]
        rect via1 [expr {$vx - 130}] [expr {$ly + 70}] [expr {$vx + 130}] [expr {$ly + 330}]
        rect m2 [expr {$lx - 160}] [expr {$ly + 70}] [expr {$vx + 160}] [expr {$ly + 330}]
    }

    # VSS guard ring round the whole cell, joined to the VSS column
    set x1 [expr {$far_edge(left) - 600 - $tap_width}]
    set x2 [expr {$far_edge(right) + 600 + $tap_width}]
    set y1 [expr {-600 - $tap_width}]
    set y2 [expr {$top_y + 600 + $tap_width}]
    set keep_pins $::lay::pins
    ring $x1 $y1 $x2 $y2 psd VSS 0
    set ::lay::pins $keep_pins
    lassign [dict get $column_of VSS] side k
    set cx [column_x $side $k]
    lassign [dict get $ranges VSS] lo hi
    set m [expr {($tap_width - 170) / 2}]
    foreach ly [list $lo [expr {$hi - 400}]] {
        rect m1 [expr {$x1 + $m - 30}] $ly [expr {$cx}] [expr {$ly + 400}]
        rect mcon [expr {$x1 + $m}] [expr {$ly + 115}] [expr {$x1 + $m + 170}] [expr {$ly + 285}]
    }

    return [dict create shapes $shapes fingers $all_fingers labels $labels \
        bbox [list $x1 $y1 $x2 $y2]]
}

# output

proc lay::paint_all {layout} {
    set order {dnwell nwell pwell ndiff pdiff psd nsd ndc pdc psc nsc nfetlvt pfetlvt poly pc xpc uhrpoly
               li mcon m1 via1 m2 via2 m3 mimcap mimcc via3 m4}
    set groups {}
    foreach shape [dict get $layout shapes] {
        dict lappend groups [lindex $shape 0] [lrange $shape 1 end]
    }
    foreach layer [dict keys $groups] {
        if {[lsearch -exact $order $layer] < 0} {fail "no paint order for layer $layer"}
    }
    foreach layer $order {
        if {![dict exists $groups $layer]} continue
        foreach r [dict get $groups $layer] {
            lassign $r x1 y1 x2 y2
            foreach v $r {
                if {$v % 5} {fail "$layer box $r is off the 5 nm grid"}
            }
            box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
            paint $layer
        }
    }
    foreach label [dict get $layout labels] {
        lassign $label net x1 y1 x2 y2 index
        box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
        label $net c metal1
        port make $index
    }
}

proc lay::write_fingers {layout path generator} {
    set out [open $path w]
    puts $out "# generated by $generator: gate rectangles (um), name x1 y1 x2 y2"
    foreach finger [dict get $layout fingers] {
        lassign $finger name x1 y1 x2 y2
        puts $out [format "%s %.3f %.3f %.3f %.3f" $name [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}] \
            [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}]]
    }
    close $out
}

proc lay::env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    return $default
}

# draw a cell from its device table with the script's best_layout, write its
# .mag, .gds and gate list into out_dir, and leave Magic with an error if any
# step fails
proc lay::draw_cell {name table_path out_dir} {
    if {[catch {
        foreach suffix {mag gds fingers} {file delete [file join $out_dir $name.$suffix]}
        lassign [lay::read_table $table_path $name] ports table
        set layout [best_layout $table $ports]

        drc off
        snap internal
        lay::paint_all $layout
        file mkdir $out_dir
        set here [pwd]
        cd $out_dir
        save $name
        gds write $name.gds
        cd $here
        lay::write_fingers $layout [file join $out_dir $name.fingers] "layout/$name.tcl from $table_path"
        lassign [dict get $layout bbox] x1 y1 x2 y2
        puts [format "%s: %.2f x %.2f um, %.0f um2" $name [expr {($x2 - $x1) / 1000.0}] \
            [expr {($y2 - $y1) / 1000.0}] [expr {($x2 - $x1) * ($y2 - $y1) / 1.0e6}]]
    } message]} {
        puts stderr "$name layout failed: $message"
        puts stderr $::errorInfo
        exit 1
    }
}

# the smallest of several floorplans: each plan is a description and a
# command that returns its bands; a plan that cannot be built or routed is
# dropped, and the last reason is the error if none can
proc lay::smallest {table ports plans} {
    set best {}
    set problem ""
    foreach plan $plans {
        lassign $plan description command
        if {[catch {lay::build $table $ports [{*}$command]} candidate]} {
            set problem $candidate
            continue
        }
        lassign [dict get $candidate bbox] x1 y1 x2 y2
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {[info exists ::env(HIMSI_LAYOUT_DEBUG)]} {
            puts "floorplan $description: [expr {$area / 1e6}] um2"
        }
        if {![llength $best] || $area < [lindex $best 0]} {set best [list $area $candidate]}
    }
    if {![llength $best]} {error $problem}
    return [lindex $best 1]
}

# device order in a row: devices sharing a source sit together so their
# diffusions merge, and with by_length those of one gate length next to each
# other; otherwise the order of the table
proc lay::row_items {table names {by_length 0}} {
    set sources {}
    foreach name $names {
        dict lappend sources [dict get [dict get $table $name] pins s] $name
    }
    set items {}
    dict for {source members} $sources {
        if {$by_length} {
            set keyed [lmap name $members {list [lay::nm [dict get [dict get $table $name] l]] $name}]
            set members [lmap entry [lsort -integer -index 0 $keyed] {lindex $entry 1}]
        }
        foreach name $members {lappend items [list dev $name]}
    }
    return $items
}
