# Magic generator of the dac8 cells: kit devices in a row, our own taps, wiring and pins

namespace eval tersize {
    variable grid 0.005
    # the tech file's scalefactor of 10 nm per lambda
    variable lambda 0.01
    variable scratch .
    variable top ""
    variable order {}
    variable device
    variable tracks
    variable taps
    variable regions {}

    # met1/met2 wiring
    variable via 0.26
    variable via_overhang 0.05
    variable wire 0.26
    variable bar 0.32
    variable track_height 0.32
    variable track_pitch 0.8
    variable track_overhang 0.3
    variable track_space 0.5
    variable channel_gap 1.0
    variable gate_offset 0.7

    # met3 pin risers
    variable riser_width 0.34
    variable riser_spacing 0.7
    variable supply_step 8.0

    # taps below the row
    variable tap_height 0.5
    variable tap_metal 0.4
    variable tap_gap 1.2
    variable well_margin 0.6
    variable tap_step 5.0

    # space around a device, half of the gap to its neighbour; the thick native cascode and
    # the long bias mirror keep wider margins
    variable halo
    array set halo {nfet_01v8_lvt 0.6 nfet_01v8 0.6 nfet_03v3_nvt 1.5 pfet_01v8_lvt 1.5 pfet_01v8 0.6}
}

proc tersize::on_grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc tersize::rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [on_grid $value]um
    }
    box values {*}$coords
    paint $layer
}

proc tersize::fail {message} {
    error "tersize: $message"
}

proc tersize::begin {cell folder} {
    variable top $cell
    variable scratch $folder
    variable order {}
    variable regions {}
    variable device
    variable tracks
    variable taps
    array unset device
    array unset tracks
    array unset taps
    snap internal
    cd $folder

    # load would read an old copy instead of starting empty
    if {[llength [glob -nocomplain -directory $folder *.mag]]} {
        fail "$folder holds cells of an earlier run"
    }
    load $cell -silent
}

# Rectangles of a saved cell by layer, in um. Magic saves a cell on the coarsest grid that
# holds it, so the file's own magscale line gives its unit, not the session's internal grid.
proc tersize::read_mag {path} {
    variable lambda
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set layers [dict create]
    set layer ""
    set unit $lambda
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {$lambda * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {$layer ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set values {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend values [expr {$value * $unit}]
            }
            dict lappend layers $layer $values
        }
    }
    return $layers
}

# Contact columns of one diffusion contact layer, merged over split rectangles
proc tersize::columns {rects} {
    set merged [dict create]
    foreach item $rects {
        lassign $item x1 y1 x2 y2
        set key [list $x1 $x2]
        if {[dict exists $merged $key]} {
            lassign [dict get $merged $key] low high
            dict set merged $key [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
        } else {
            dict set merged $key [list $y1 $y2]
        }
    }
    set result {}
    dict for {key span} $merged {
        lassign $key x1 x2
        lassign $span y1 y2
        lappend result [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    return [lsort -real -index 0 $result]
}

# One transistor from the kit's generator; w is the total width over nf fingers
proc tersize::device {name model w l nf drain gate source bulk} {
    variable top
    variable scratch
    variable order
    variable device

    set cell ${top}__$name
    set finger [format %.2f [expr {round(100.0 * $w / $nf) / 100.0}]]
    set defaults [sky130::sky130_fd_pr__${model}_defaults]
    set params [dict merge $defaults [dict create w $finger l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100]]

    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw $params
    save $cell
    set shapes [read_mag [file join $scratch $cell.mag]]

    # an error layer means the kit could not draw this size cleanly
    foreach layer [dict keys $shapes] {
        if {[string match error* $layer]} {
            fail "the kit's $model drew DRC errors for $name (w=$finger l=$l nf=$nf)"
        }
    }

    set contacts {}
    foreach layer {ndiffc pdiffc mvndiffc mvpdiffc} {
        if {[dict exists $shapes $layer]} {
            set contacts [concat $contacts [columns [dict get $shapes $layer]]]
        }
    }
    set contacts [lsort -real -index 0 $contacts]
    if {[llength $contacts] != $nf + 1} {
        fail "$name: found [llength $contacts] diffusion contact columns, expected [expr {$nf + 1}]"
    }
    if {![dict exists $shapes polycont]} {
        fail "$name: the kit drew no gate contact"
    }

    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $shapes {
        if {$layer eq "checkpaint"} continue
        foreach item $rects {
            lassign $item a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }

    # gate contacts above or below the diffusion
    set middle [expr {([lindex $contacts 0 1] + [lindex $contacts 0 2]) / 2.0}]
    set upper {}
    set lower {}
    foreach item [dict get $shapes polycont] {
        lassign $item a b c d
        if {($b + $d) / 2.0 > $middle} {lappend upper $item} else {lappend lower $item}
    }

    lappend order $name
    set device($name,cell) $cell
    set device($name,model) $model
    set device($name,nets) [list $drain $gate $source $bulk]
    set device($name,contacts) $contacts
    set device($name,upper) $upper
    set device($name,lower) $lower
    set device($name,bbox) [list $x1 $y1 $x2 $y2]
    set device($name,well) [expr {[string match pfet* $model] ? "nsub" : "psub"}]
}

# Devices side by side, bottoms on y = 0, then flattened into the top cell
proc tersize::place {} {
    variable top
    variable order
    variable device
    variable halo
    variable gate_offset
    variable via
    variable via_overhang
    variable regions

    # nfets first, so that each bulk net gets one tap strip
    set sorted {}
    foreach well {psub nsub} {
        foreach name $order {
            if {$device($name,well) eq $well} {lappend sorted $name}
        }
    }
    set order $sorted

    set cursor 0.0
    set region ""
    foreach name $order {
        lassign $device($name,bbox) x1 y1 x2 y2
        set gate_x [expr {[lindex $device($name,contacts) 0 0] - $gate_offset}]
        set left [expr {min($x1, $gate_x - $via / 2.0 - $via_overhang)}]
        set space $halo($device($name,model))
        set origin_x [on_grid [expr {$cursor + $space - $left}]]
        set origin_y [on_grid [expr {-$y1}]]
        set device($name,origin) [list $origin_x $origin_y]
        set device($name,slot) [list [expr {$origin_x + $left}] [expr {$origin_x + $x2}]]
        set device($name,top) [expr {$origin_y + $y2}]
        set cursor [expr {$origin_x + $x2 + $space}]

        # runs of devices on one well type share a tap strip
        set well $device($name,well)
        set bulk [lindex $device($name,nets) 3]
        lassign $device($name,slot) left right
        if {$region ne "" && [lindex $regions end 0] eq $well} {
            lassign [lindex $regions end] kind net start stop
            if {$net ne $bulk} {
                fail "$name: bulk $bulk differs from $net of its neighbours"
            }
            lset regions end [list $kind $net $start $right]
        } else {
            lappend regions [list $well $bulk $left $right]
        }
        set region $well
    }

    load $top
    foreach name $order {
        lassign $device($name,origin) origin_x origin_y
        box values 0 0 0 0
        set use [getcell $device($name,cell) child 0 0 parent ${origin_x}um ${origin_y}um]
        select clear
        select cell $use
        flatten -doinplace
        select clear
    }
    # the scratch cells stay loaded: deleting them made the later DRC crash Magic 8.3
}

proc tersize::shift {name x y} {
    variable device
    lassign $device($name,origin) origin_x origin_y
    return [list [expr {$origin_x + $x}] [expr {$origin_y + $y}]]
}

# Via1 centred on (x, y) with its met1 and met2 landing
proc tersize::via1 {x y} {
    variable via
    variable via_overhang
    set half [expr {$via / 2.0}]
    set reach [expr {$half + $via_overhang}]
    rect metal1 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
    rect metal2 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A met2 column from a via at y_from to a track or tap at y_to
proc tersize::column {x y_from y_to} {
    variable wire
    variable via
    variable via_overhang
    set half [expr {$wire / 2.0}]
    set reach [expr {$via / 2.0 + $via_overhang}]
    set low [expr {min($y_from, $y_to) - $reach}]
    set high [expr {max($y_from, $y_to) + $reach}]
    rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

proc tersize::to_track {net x y} {
    variable tracks
    lappend tracks($net) [list $x $y]
}

proc tersize::to_tap {net x y} {
    variable taps
    lappend taps($net) [list $x $y]
}

# Every source and drain column rises on met2 to a met1 track of its net above the row,
# or drops to the tap strip when it is on the bulk net. Gate pads are joined by met1 bars
# that reach out to a met2 column left of the device.
proc tersize::connect {} {
    variable order
    variable device
    variable bar
    variable via
    variable via_overhang
    variable gate_offset

    foreach name $order {
        lassign $device($name,nets) drain gate source bulk

        # contact columns alternate drain and source, drain first
        set index 0
        foreach item $device($name,contacts) {
            lassign $item cx cy1 cy2
            lassign [shift $name $cx [expr {($cy1 + $cy2) / 2.0}]] x y
            set net [expr {$index % 2 == 0 ? $drain : $source}]
            via1 $x $y
            if {$net eq $bulk} {
                to_tap $net $x $y
            } else {
                to_track $net $x $y
            }
            incr index
        }

        # gate bars along the kit's contact pads, reaching out to the gate column
        set gate_x [expr {[lindex $device($name,contacts) 0 0] - $gate_offset}]
        set left [expr {$gate_x - $via / 2.0 - $via_overhang}]
        set column_x [lindex [shift $name $gate_x 0] 0]
        set lowest ""
        foreach side {upper lower} {
            set pads $device($name,$side)
            if {[llength $pads] == 0} continue
            set right -1e9
            set edge [expr {$side eq "upper" ? 1e9 : -1e9}]
            foreach item $pads {
                lassign $item a b c d
                set right [expr {max($right, $c + 0.06)}]
                if {$side eq "upper"} {
                    set edge [expr {min($edge, $b - 0.03)}]
                } else {
                    set edge [expr {max($edge, $d + 0.03)}]
                }
            }
            if {$side eq "upper"} {
                set y1 $edge
                set y2 [expr {$edge + $bar}]
            } else {
                set y1 [expr {$edge - $bar}]
                set y2 $edge
            }
            lassign [shift $name $left $y1] bx1 by1
            lassign [shift $name $right $y2] bx2 by2
            rect metal1 $bx1 $by1 $bx2 $by2
            lassign [shift $name $gate_x [expr {($y1 + $y2) / 2.0}]] x y
            via1 $x $y
            if {$lowest eq "" || $y < $lowest} {set lowest $y}
            if {$side eq "upper"} {set upper_y $y}
        }
        if {$lowest eq ""} {
            fail "$name has no gate pad"
        }

        # the kit alternates pads above and below for short fingers
        if {[llength $device($name,upper)] && [llength $device($name,lower)]} {
            column $column_x $lowest $upper_y
        }
        if {$gate eq $bulk} {
            fail "$name: a gate on the bulk net is not supported"
        }
        to_track $gate $column_x $lowest
    }
}

# Tap strips below the row, p+ for the nfets and n+ in an nwell for the pfets
proc tersize::draw_taps {} {
    variable regions
    variable taps
    variable tap_height
    variable tap_metal
    variable tap_gap
    variable well_margin
    variable tap_step
    variable order
    variable device

    set centre [expr {-$tap_gap - $tap_height / 2.0}]
    set half [expr {$tap_height / 2.0}]
    set metal [expr {$tap_metal / 2.0}]
    set strips {}
    foreach item $regions {
        lassign $item kind net x1 x2
        if {$kind eq "psub"} {
            set diff psubdiff
            set contact psubdiffcont
        } else {
            set diff nsubdiff
            set contact nsubdiffcont
            set top_of_pfets -1e9
            foreach name $order {
                lassign $device($name,slot) left right
                if {$left >= $x1 && $right <= $x2} {
                    set top_of_pfets [expr {max($top_of_pfets, $device($name,top))}]
                }
            }
            rect nwell [expr {$x1 - $well_margin}] [expr {$centre - $half - $well_margin}] \
                [expr {$x2 + $well_margin}] [expr {$top_of_pfets + $well_margin}]
        }
        rect $diff $x1 [expr {$centre - $half}] $x2 [expr {$centre + $half}]
        rect metal1 $x1 [expr {$centre - $metal}] $x2 [expr {$centre + $metal}]

        # Single contacts at most tap_step apart: a contact along the whole strip adds a
        # resistor node per cut to the RC extraction.
        set count [expr {max(1, int(ceil(($x2 - $x1 - 0.4) / $tap_step)))}]
        set step [expr {($x2 - $x1 - 0.4) / double($count)}]
        for {set index 0} {$index <= $count} {incr index} {
            set x [on_grid [expr {$x1 + 0.2 + $index * $step}]]
            rect $contact [expr {$x - 0.085}] [expr {$centre - 0.085}] [expr {$x + 0.085}] [expr {$centre + 0.085}]
            rect locali [expr {$x - 0.165}] [expr {$centre - 0.085}] [expr {$x + 0.165}] [expr {$centre + 0.085}]
            rect viali [expr {$x - 0.085}] [expr {$centre - 0.085}] [expr {$x + 0.085}] [expr {$centre + 0.085}]
        }
        foreach strip $strips {
            if {[lindex $strip 0] eq $net} {
                fail "two tap strips on $net would be joined only through the substrate"
            }
        }
        lappend strips [list $net $x1 $x2]
    }

    # columns down from the bulk contacts
    foreach net [array names taps] {
        foreach item $taps($net) {
            lassign $item x y
            set found 0
            foreach strip $strips {
                lassign $strip strip_net x1 x2
                if {$strip_net eq $net && $x >= $x1 && $x <= $x2} {set found 1}
            }
            if {!$found} {
                fail "no $net tap strip under x=$x"
            }
            via1 $x $centre
            column $x $y $centre
        }
    }
    return [list $centre $strips]
}

# Met1 tracks above the row, one per net, packed left to right into as few rows as fit. With a
# shield, the quiet nets take rows of their own above a full-width track of the shield net, so
# that no other track runs beside them.
proc tersize::draw_tracks {{shield {}}} {
    variable tracks
    variable order
    variable device
    variable channel_gap
    variable track_height
    variable track_pitch
    variable track_overhang
    variable track_space
    variable shield_track {}

    set row_top 0.0
    foreach name $order {
        set row_top [expr {max($row_top, $device($name,top))}]
    }
    lassign $shield shield_net quiet

    set spans {}
    foreach net [array names tracks] {
        set xs {}
        foreach item $tracks($net) {lappend xs [lindex $item 0]}
        set xs [lsort -real $xs]
        lappend spans [list $net [expr {[lindex $xs 0] - $track_overhang}] [expr {[lindex $xs end] + $track_overhang}]]
    }
    set spans [lsort -real -index 1 [lsort -index 0 $spans]]
    set loud {}
    set calm {}
    foreach span $spans {
        if {[lindex $span 0] in $quiet} {lappend calm $span} else {lappend loud $span}
    }

    # rows of the other nets, then the shield, then the quiet nets
    set ends {}
    set rows {}
    foreach span $loud {
        lappend rows [list $span [pack_row ends [lindex $span 1] [lindex $span 2]]]
    }
    if {[llength $calm]} {
        if {$shield_net eq ""} {
            fail "quiet nets $quiet need a shield net"
        }
        set shield_row [llength $ends]
        set x1 1e9
        set x2 -1e9
        foreach span $spans {
            set x1 [expr {min($x1, [lindex $span 1])}]
            set x2 [expr {max($x2, [lindex $span 2])}]
        }
        set y1 [expr {$row_top + $channel_gap + $shield_row * $track_pitch}]
        rect metal1 $x1 $y1 $x2 [expr {$y1 + $track_height}]
        set shield_track [list $shield_net [expr {$y1 + $track_height / 2.0}]]
        set first [expr {$shield_row + 1}]
        set ends {}
        foreach span $calm {
            set row [pack_row ends [lindex $span 1] [lindex $span 2]]
            lappend rows [list $span [expr {$first + $row}]]
        }
    }

    set placed [dict create]
    foreach entry $rows {
        lassign $entry span row
        lassign $span net x1 x2
        set y1 [expr {$row_top + $channel_gap + $row * $track_pitch}]
        set y2 [expr {$y1 + $track_height}]
        rect metal1 $x1 $y1 $x2 $y2
        set centre [expr {($y1 + $y2) / 2.0}]
        foreach item $tracks($net) {
            lassign $item x y
            via1 $x $centre
            column $x $y $centre
        }
        dict set placed $net [list $x1 $y1 $x2 $y2]
    }
    return $placed
}

# First row whose last track ends far enough left of x1, a new row when none does
proc tersize::pack_row {ends_name x1 x2} {
    variable track_space
    upvar $ends_name ends
    for {set index 0} {$index < [llength $ends]} {incr index} {
        if {$x1 >= [lindex $ends $index] + $track_space} {
            lset ends $index $x2
            return $index
        }
    }
    lappend ends $x2
    return [expr {[llength $ends] - 1}]
}

# A via stack from a riser of the shield net down to the shield track, where no column is near
proc tersize::shield_via {port x span_low span_high placed} {
    variable shield_track
    variable shield_vias
    if {![llength $shield_track]} return
    lassign $shield_track net y
    if {$port ne $net || $y < $span_low || $y > $span_high} return
    if {![clear_of_columns $x $y $placed]} return
    via1 $x $y
    via2 $x $y
    incr shield_vias
}

# Port labels on met1, numbered in the subcircuit's order
proc tersize::pins {ports placed strips tap_centre} {
    variable tap_metal
    set index 0
    foreach port $ports {
        incr index
        if {[dict exists $placed $port]} {
            lassign [dict get $placed $port] x1 y1 x2 y2
        } else {
            set found 0
            foreach strip $strips {
                lassign $strip net strip_x1 strip_x2
                if {$net eq $port && !$found} {
                    set x1 $strip_x1
                    set y1 [expr {$tap_centre - $tap_metal / 2.0}]
                    set y2 [expr {$tap_centre + $tap_metal / 2.0}]
                    set found 1
                }
            }
            if {!$found} {
                fail "port $port reaches no track and no tap"
            }
        }
        set size [expr {$y2 - $y1}]
        box values [on_grid $x1]um [on_grid $y1]um [on_grid [expr {$x1 + $size}]]um [on_grid $y2]um
        label $port c metal1
        port make $index
    }
}

# Via2 centred on (x, y) with its met2 and met3 landing
# The met2 landing reaches past the cut along x or y, the direction of the met2 under it.
# Along x the met3 landing is as wide as the array's 0.34 um drain tracks.
proc tersize::via2 {x y {along y}} {
    if {$along eq "y"} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        set half 0.165
    } else {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        set half 0.17
    }
    rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Via3 centred on (x, y) with its met3 and met4 landing
proc tersize::via3 {x y} {
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Each port rises on met3 to the top or bottom edge of the cell, where it is labelled. A
# riser starts on a via of its own net, at the end of one of its met2 columns or on its tap
# strip, so it crosses no met2 of another net. Risers keep a fixed spacing whatever their height.
proc tersize::risers {ports sides placed strips tap_centre} {
    variable tracks
    variable taps
    variable riser_width
    variable riser_spacing
    variable supply_step

    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set low [expr {double($by1) / $per_um}]
    set high [expr {double($by2) / $per_um}]

    set chosen {}
    set index 0
    foreach port $ports {
        incr index
        if {![dict exists $sides $port]} {
            fail "port $port has no side"
        }
        set side [dict get $sides $port]
        if {$side ni {top bottom}} {
            fail "port $port: side $side is neither top nor bottom"
        }

        # candidate places on the port's own vias
        set stack 0
        if {[dict exists $placed $port]} {
            lassign [dict get $placed $port] x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2.0}]
            set candidates {}
            foreach item $tracks($port) {lappend candidates [lindex $item 0]}
        } elseif {[info exists taps($port)]} {
            set y $tap_centre
            set candidates {}
            foreach item $taps($port) {lappend candidates [lindex $item 0]}
        } else {
            set y $tap_centre
            set candidates {}
            foreach strip $strips {
                lassign $strip net x1 x2
                if {$net ne $port} continue
                for {set x [expr {$x1 + 0.3}]} {$x <= $x2 - 0.3} {set x [expr {$x + 0.1}]} {
                    lappend candidates $x
                }
            }
            set stack 1
        }

        # then any place on the track clear of every met2 column that crosses it
        set extra {}
        if {!$stack && [dict exists $placed $port]} {
            for {set x [expr {$x1 + 0.3}]} {$x <= $x2 - 0.3} {set x [expr {$x + 0.1}]} {
                if {[clear_of_columns $x $y $placed]} {lappend extra $x}
            }
        }

        # the riser's span, at least 0.75 um long for the met3 minimum area
        if {$side eq "top"} {
            set span [list [expr {min($y - 0.165, $high - 0.75)}] $high]
        } else {
            set span [list $low [expr {max($y + 0.165, $low + 0.75)}]]
        }
        lassign $span span_low span_high

        set place ""
        set on_column 1
        foreach group [list [lsort -real $candidates] $extra] {
            foreach x $group {
                set free 1
                foreach other $chosen {
                    lassign $other other_x other_low other_high
                    if {abs($other_x - $x) < $riser_spacing && $span_low < $other_high + 0.3 && $span_high > $other_low - 0.3} {
                        set free 0
                    }
                }
                if {$free} {
                    set place $x
                    break
                }
            }
            if {$place ne ""} break
            set on_column 0
        }
        if {$place eq ""} {
            fail "port $port has no free place for its riser"
        }
        set x [on_grid $place]
        lappend chosen [list $x $span_low $span_high]
        riser $port $index $x $y $side $span_low $span_high [expr {$stack || !$on_column}]
        shield_via $port $x $span_low $span_high $placed

        # A supply strip gets a riser at least every supply_step, so that no device sits
        # behind a long met1 strip and a single via stack.
        set placed_here [list $x]
        foreach strip $strips {
            lassign $strip net x1 x2
            if {$net ne $port} continue
            for {set x [expr {$x1 + 0.3}]} {$x <= $x2 - 0.3} {set x [expr {$x + 0.1}]} {
                set free 1
                foreach other $placed_here {
                    if {abs($other - $x) < $supply_step} {set free 0}
                }
                foreach net [array names taps] {
                    foreach item $taps($net) {
                        if {abs([lindex $item 0] - $x) < 0.5} {set free 0}
                    }
                }
                foreach other $chosen {
                    lassign $other other_x other_low other_high
                    if {abs($other_x - $x) < $riser_spacing && $span_low < $other_high + 0.3 && $span_high > $other_low - 0.3} {
                        set free 0
                    }
                }
                if {!$free} continue
                set x [on_grid $x]
                lappend placed_here $x
                lappend chosen [list $x $span_low $span_high]
                riser $port $index $x $tap_centre $side $span_low $span_high 1
                shield_via $port $x $span_low $span_high $placed
            }
        }
    }
}

# One met3 riser from a via stack at (x, y) to the cell edge, labelled there as port index
proc tersize::riser {port index x y side span_low span_high with_via1} {
    variable riser_width
    if {$with_via1} {
        via1 $x $y
    }
    via2 $x $y
    set half [expr {$riser_width / 2.0}]
    rect metal3 [expr {$x - $half}] $span_low [expr {$x + $half}] $span_high
    if {$side eq "top"} {
        set label_y1 [expr {$span_high - $riser_width}]
        set label_y2 $span_high
    } else {
        set label_y1 $span_low
        set label_y2 [expr {$span_low + $riser_width}]
    }
    box values [on_grid [expr {$x - $half}]]um [on_grid $label_y1]um [on_grid [expr {$x + $half}]]um [on_grid $label_y2]um
    label $port c metal3
    port make $index
}

# True where a via stack at (x, y) keeps met2 spacing to every column of the cell
proc tersize::clear_of_columns {x y placed} {
    variable tracks
    variable taps
    variable tap_centre_y
    foreach net [array names tracks] {
        lassign [dict get $placed $net] a b c d
        set centre [expr {($b + $d) / 2.0}]
        foreach item $tracks($net) {
            lassign $item cx cy
            if {abs($cx - $x) < 0.5 && $y >= min($cy, $centre) - 0.4 && $y <= max($cy, $centre) + 0.4} {
                return 0
            }
        }
    }
    foreach net [array names taps] {
        foreach item $taps($net) {
            lassign $item cx cy
            if {abs($cx - $x) < 0.5 && $y >= $tap_centre_y - 0.4 && $y <= $cy + 0.4} {
                return 0
            }
        }
    }
    return 1
}

proc tersize::finish {ports mag gds {sides {}} {shield {}}} {
    variable top
    variable scratch
    variable shield_vias 0
    place
    connect
    lassign [draw_taps] tap_centre strips
    variable tap_centre_y $tap_centre
    set placed [draw_tracks $shield]
    if {[dict size $sides]} {
        risers $ports $sides $placed $strips $tap_centre
    } else {
        pins $ports $placed $strips $tap_centre
    }
    if {[llength $shield] && $shield_vias == 0} {
        fail "no riser of [lindex $shield 0] reaches its shield track clear of the columns"
    }
    write_cell $mag $gds
}

# Full DRC in the log, then the .mag and the GDS
proc tersize::write_cell {mag gds} {
    variable top
    variable scratch
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "tersize: $top drc count [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "tersize: $top drc: $why ([llength $boxes])"
    }
    # a save to another folder would rename the cell after the path
    save $top
    file copy -force [file join $scratch $top.mag] $mag
    gds write $gds
    puts "tersize: wrote $top"
}
