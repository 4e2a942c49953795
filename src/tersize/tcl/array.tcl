# Magic generator of the source matrix: one source cell placed at every slot, wiring in the top cell

namespace eval tersize::array {
    # slot spacing beyond the device outline
    variable slot_gap 0.5
    variable row_gap 0.16

    # vss strap and tap below each row
    variable strap_height 0.5
    variable strap_gap 0.39
    variable row_tap_height 0.36
    variable row_contact 0.17

    # drain columns on met3, one track per segment
    variable track_width 0.34
    variable track_pitch 0.8

    # guard ring and the channel below it
    variable ring_gap 0.5
    variable ring_width 0.6
    variable ring_metal 0.5
    variable channel_gap 0.8
    variable channel_width 0.4
    variable channel_pitch 0.8
    variable spine_width 1.0

    variable slots {}
}

# A p+ tap strip with contacts, li and met1 over its whole length
proc tersize::array::tap {x1 y1 x2 y2 metal_inset {ends 0.12}} {
    tersize::rect psubdiff $x1 $y1 $x2 $y2
    set middle_y [expr {($y1 + $y2) / 2.0}]
    set middle_x [expr {($x1 + $x2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        tersize::rect psubdiffcont [expr {$x1 + $ends}] [expr {$middle_y - 0.085}] [expr {$x2 - $ends}] [expr {$middle_y + 0.085}]
        tersize::rect viali [expr {$x1 + $ends}] [expr {$middle_y - 0.085}] [expr {$x2 - $ends}] [expr {$middle_y + 0.085}]
    } else {
        tersize::rect psubdiffcont [expr {$middle_x - 0.085}] [expr {$y1 + $ends}] [expr {$middle_x + 0.085}] [expr {$y2 - $ends}]
        tersize::rect viali [expr {$middle_x - 0.085}] [expr {$y1 + $ends}] [expr {$middle_x + 0.085}] [expr {$y2 - $ends}]
    }
    tersize::rect locali [expr {$x1 + $metal_inset}] [expr {$y1 + $metal_inset}] [expr {$x2 - $metal_inset}] [expr {$y2 - $metal_inset}]
    tersize::rect metal1 [expr {$x1 + $metal_inset}] [expr {$y1 + $metal_inset}] [expr {$x2 - $metal_inset}] [expr {$y2 - $metal_inset}]
}

# A slot holds the source cell of device name, or the finish's own when name is empty
proc tersize::array::slot {row column segment {name ""}} {
    variable slots
    lappend slots [list $row $column $segment $name]
}

# Drain and source columns, gate pad and metal reach of a one-finger source cell
proc tersize::array::outline {name} {
    upvar #0 tersize::device device
    if {[llength $device($name,contacts)] != 2 || [llength $device($name,lower)]} {
        tersize::fail "$name must be one finger with its gate pad above the channel"
    }
    lassign $device($name,contacts) drain source
    lassign $drain drain_x column_y1 column_y2
    set pad_y1 1e9; set pad_y2 -1e9; set pad_x1 1e9; set pad_x2 -1e9
    foreach item $device($name,upper) {
        lassign $item a b c d
        set pad_x1 [expr {min($pad_x1, $a)}]; set pad_x2 [expr {max($pad_x2, $c)}]
        set pad_y1 [expr {min($pad_y1, $b)}]; set pad_y2 [expr {max($pad_y2, $d)}]
    }
    return [dict create bbox $device($name,bbox) drain_x $drain_x source_x [lindex $source 0] \
        drain_y [expr {($column_y1 + $column_y2) / 2.0}] gate_y [expr {($pad_y1 + $pad_y2) / 2.0}] \
        column_bottom [expr {$column_y1 - 0.06}] column_top [expr {$column_y2 + 0.06}] \
        strip_x1 [expr {$pad_x1 - 0.06}] strip_x2 [expr {$pad_x2 + 0.06}] strip_top [expr {$pad_y2 + 0.03}]]
}

# Every slot holds the source cell of device $name or the one that the slot names. Units
# take their drain to their segment's met3 track over the slot and their gate to the vbias
# strap of the row; dummies tie every terminal to the vss strap below them.
proc tersize::array::finish {name segments ports mag gds} {
    variable slots
    variable slot_gap
    variable row_gap
    variable strap_height
    variable strap_gap
    variable row_tap_height
    variable row_contact
    variable track_width
    variable track_pitch
    variable ring_gap
    variable ring_width
    variable ring_metal
    variable channel_gap
    variable channel_width
    variable channel_pitch
    variable spine_width
    upvar #0 tersize::device device
    set top $tersize::top

    # the slot cell's outline, columns and gate pad set the pitches
    set shape [outline $name]
    foreach key {drain_x source_x drain_y gate_y column_bottom column_top strip_x1 strip_x2 strip_top} {
        set $key [dict get $shape $key]
    }
    lassign [dict get $shape bbox] x1 y1 x2 y2
    set column_half 0.115

    # pitches
    set pitch_x [tersize::on_grid [expr {$x2 - $x1 + $slot_gap}]]
    set strap_top [expr {$column_bottom - $strap_gap}]
    set strap_bottom [expr {$strap_top - $strap_height}]
    set band_top [expr {max($y2, $gate_y + 0.18)}]
    set pitch_y [tersize::on_grid [expr {$band_top + $row_gap - $strap_bottom}]]

    # A smaller source cell sits with its channel centred on that of the slot cell
    set shapes [dict create $name [dict merge $shape {dx 0 dy 0}]]
    foreach item $slots {
        set cell [lindex $item 3]
        if {$cell eq "" || [dict exists $shapes $cell]} continue
        set own [outline $cell]
        set dx [tersize::on_grid [expr {($drain_x + $source_x - [dict get $own drain_x] - [dict get $own source_x]) / 2.0}]]
        set dy [tersize::on_grid [expr {$drain_y - [dict get $own drain_y]}]]
        lassign [dict get $own bbox] a b c d
        if {$a + $dx < $x1 || $b + $dy < $y1 || $c + $dx > $x2 || $d + $dy > $y2} {
            tersize::fail "$cell does not fit inside the outline of $name"
        }
        dict set shapes $cell [dict merge $own [list dx $dx dy $dy]]
    }

    # tracks must sit between the drain and source columns
    set count [llength $segments]
    set track_x0 [expr {-($count - 1) * $track_pitch / 2.0}]
    dict for {cell own} $shapes {
        set left [expr {[dict get $own dx] + [dict get $own drain_x]}]
        set right [expr {[dict get $own dx] + [dict get $own source_x]}]
        if {$track_x0 - 0.4 < $left + 0.3 || -$track_x0 + 0.4 > $right - 0.3} {
            tersize::fail "$count drain tracks do not fit over a channel of [expr {$right - $left}] um in $cell"
        }
    }

    # slot grid
    set rows {}
    set columns {}
    foreach item $slots {
        lassign $item row column
        lappend rows $row
        lappend columns $column
    }
    set first_row [tcl::mathfunc::min {*}$rows]
    set last_row [tcl::mathfunc::max {*}$rows]
    set first_column [tcl::mathfunc::min {*}$columns]
    set last_column [tcl::mathfunc::max {*}$columns]

    load $top
    set units [dict create]
    foreach item $slots {
        lassign $item row column segment cell
        if {$cell eq ""} {
            set cell $name
        }
        foreach key {dx dy drain_x source_x drain_y gate_y column_bottom column_top strip_x1 strip_x2 strip_top} {
            set own_$key [dict get $shapes $cell $key]
        }
        set slot_x [tersize::on_grid [expr {($column - $first_column) * $pitch_x}]]
        set slot_y [tersize::on_grid [expr {($row - $first_row) * $pitch_y}]]
        set x [tersize::on_grid [expr {$slot_x + $own_dx}]]
        set y [tersize::on_grid [expr {$slot_y + $own_dy}]]
        box values 0 0 0 0
        getcell $tersize::device($cell,cell) child 0 0 parent ${x}um ${y}um

        # source down to the strap
        set left_x [expr {$x + $own_source_x - $column_half}]
        tersize::rect metal1 $left_x [expr {$slot_y + $strap_bottom}] [expr {$left_x + 2 * $column_half}] [expr {$y + $own_column_bottom + 0.1}]

        if {$segment eq "dummy"} {
            set left_x [expr {$x + $own_drain_x - $column_half}]
            tersize::rect metal1 $left_x [expr {$slot_y + $strap_bottom}] [expr {$left_x + 2 * $column_half}] [expr {$y + $own_column_bottom + 0.1}]
            tersize::rect metal1 [expr {$x + $own_drain_x - $column_half}] [expr {$y + $own_column_top - 0.1}] \
                [expr {$x + $own_strip_x1 + 0.1}] [expr {$y + $own_strip_top}]
            tersize::rect metal1 [expr {$x + $own_strip_x2 - 0.1}] [expr {$y + $own_column_top - 0.1}] \
                [expr {$x + $own_source_x + $column_half}] [expr {$y + $own_strip_top}]
            continue
        }

        set index [lsearch -exact $segments $segment]
        if {$index < 0} {
            tersize::fail "slot $row $column holds $segment, which is not a segment"
        }
        set track_x [expr {$slot_x + $track_x0 + $index * $track_pitch}]

        # drain stub on met2 to the segment's track, gate up to the strap
        set level [expr {$y + $own_drain_y}]
        tersize::via1 [expr {$x + $own_drain_x}] $level
        tersize::rect metal2 [expr {$x + $own_drain_x}] [expr {$level - 0.18}] [expr {$track_x + 0.185}] [expr {$level + 0.18}]
        tersize::via2 $track_x $level x
        tersize::via1 $x [expr {$y + $own_gate_y}]

        # The gate pad of a narrower source sits below the strap, so a met2 column joins them
        if {$y + $own_gate_y != $slot_y + $gate_y} {
            tersize::column $x [expr {$y + $own_gate_y}] [expr {$slot_y + $gate_y}]
        }

        # highest unit of each segment in each column
        set key [list $segment $column]
        if {![dict exists $units $key] || [dict get $units $key] < $level} {
            dict set units $key $level
        }
        dict set track_of $key $track_x
    }

    # matrix extent
    set left [expr {$x1 - $slot_gap / 2.0}]
    set right [expr {($last_column - $first_column) * $pitch_x + $x2 + $slot_gap / 2.0}]
    set bottom [expr {$strap_bottom}]
    set top_edge [expr {($last_row - $first_row) * $pitch_y + $band_top + $row_gap}]

    # guard ring, outside the slot grid
    set inner_x1 [expr {$left - $ring_gap}]
    set inner_x2 [expr {$right + $ring_gap}]
    set inner_y1 [expr {$bottom - $ring_gap}]
    set inner_y2 [expr {$top_edge + $ring_gap}]
    set outer_x1 [expr {$inner_x1 - $ring_width}]
    set outer_x2 [expr {$inner_x2 + $ring_width}]
    set outer_y1 [expr {$inner_y1 - $ring_width}]
    set outer_y2 [expr {$inner_y2 + $ring_width}]
    set inset [expr {($ring_width - $ring_metal) / 2.0}]
    tap $outer_x1 $outer_y1 $outer_x2 $inner_y1 $inset 0.4
    tap $outer_x1 $inner_y2 $outer_x2 $outer_y2 $inset 0.4
    set ends [expr {$ring_width + 0.4}]
    tap $outer_x1 $outer_y1 $inner_x1 $outer_y2 $inset $ends
    tap $inner_x2 $outer_y1 $outer_x2 $outer_y2 $inset $ends

    # vss straps joined to the ring at both ends, with a one-contact tap under each source
    # column for the latch-up distance. Contacted taps along the whole strap put over
    # 200,000 resistors into the RC extraction.
    for {set row $first_row} {$row <= $last_row} {incr row} {
        set y [expr {($row - $first_row) * $pitch_y}]
        tersize::rect metal1 [expr {$inner_x1 - $inset}] [expr {$y + $strap_bottom}] [expr {$inner_x2 + $inset}] [expr {$y + $strap_top}]
        set middle [expr {$y + ($strap_bottom + $strap_top) / 2.0}]
        for {set column $first_column} {$column <= $last_column} {incr column} {
            set x [expr {($column - $first_column) * $pitch_x + $source_x}]
            set half [expr {$row_contact / 2.0}]
            tersize::rect psubdiff [expr {$x - $half - 0.12}] [expr {$middle - $row_tap_height / 2.0}] \
                [expr {$x + $half + 0.12}] [expr {$middle + $row_tap_height / 2.0}]
            tersize::rect psubdiffcont [expr {$x - $half}] [expr {$middle - 0.085}] [expr {$x + $half}] [expr {$middle + 0.085}]
            tersize::rect viali [expr {$x - $half}] [expr {$middle - 0.085}] [expr {$x + $half}] [expr {$middle + 0.085}]
            tersize::rect locali [expr {$x - $half - 0.08}] [expr {$middle - 0.085}] [expr {$x + $half + 0.08}] [expr {$middle + 0.085}]
        }
    }

    # vbias straps on met2 over the gate pads of every unit row, spines left and right
    set spine_left [expr {$outer_x1 - $ring_gap - $spine_width}]
    set spine_right [expr {$outer_x2 + $ring_gap}]
    set low 1e9
    set high -1e9
    for {set row [expr {$first_row + 1}]} {$row < $last_row} {incr row} {
        set y [expr {($row - $first_row) * $pitch_y + $gate_y}]
        tersize::rect metal2 $spine_left [expr {$y - 0.18}] [expr {$spine_right + $spine_width}] [expr {$y + 0.18}]
        set low [expr {min($low, $y - 0.18)}]
        set high [expr {max($high, $y + 0.18)}]
    }
    tersize::rect metal2 $spine_left $low [expr {$spine_left + $spine_width}] $high
    tersize::rect metal2 $spine_right $low [expr {$spine_right + $spine_width}] $high

    # channel below the ring, one met2 track per segment, met3 columns down to it
    set channel_top [expr {$outer_y1 - $channel_gap}]
    set corner_y [expr {$outer_y1 + $ring_width / 2.0}]
    set drops {}
    for {set index 0} {$index < $count} {incr index} {
        set segment [lindex $segments $index]
        set y2 [expr {$channel_top - $index * $channel_pitch}]
        set y1 [expr {$y2 - $channel_width}]
        set track_y [expr {($y1 + $y2) / 2.0}]
        set xs {}
        dict for {key level} $units {
            lassign $key name_of column
            if {$name_of ne $segment} continue
            set track_x [dict get $track_of $key]
            lappend xs $track_x
            tersize::rect metal3 [expr {$track_x - $track_width / 2.0}] [expr {$track_y - 0.17}] \
                [expr {$track_x + $track_width / 2.0}] [expr {$level + 0.17}]
            tersize::via2 $track_x $track_y x
        }
        if {[llength $xs] == 0} {
            tersize::fail "segment $segment has no unit"
        }
        # the segment's drop to the bottom edge, in a free band between two slot columns
        set band [expr {$first_column + 3 + $index / 2}]
        set drop_x [expr {($band - $first_column + 0.5) * $pitch_x + ($index % 2 ? 0.5 : -0.5)}]
        lappend xs $drop_x
        set xs [lsort -real $xs]
        set start [expr {[lindex $xs 0] - 0.4}]
        set stop [expr {[lindex $xs end] + 0.4}]
        tersize::rect metal2 $start $y1 $stop $y2
        tersize::via2 $drop_x $track_y x
        dict lappend drops $segment [list $drop_x $track_y]
        set bottom_edge $y1
    }

    # vbias drops from the left spine. vss drops from both lower corners of the ring and from
    # the bands between slot columns that no segment uses, so the array current reaches the
    # channel below through several via stacks.
    set spine_x [expr {$spine_left + $spine_width / 2.0}]
    tersize::via2 $spine_x [expr {$low + 0.2}] x
    dict lappend drops vbias [list $spine_x [expr {$low + 0.2}]]
    set places [list [expr {$outer_x1 + $ring_width / 2.0}] [expr {$outer_x2 - $ring_width / 2.0}]]
    foreach column {0 1 12 13 14} {
        lappend places [expr {($column - $first_column + 0.5) * $pitch_x}]
    }
    foreach x $places {
        tersize::via1 $x $corner_y
        tersize::via2 $x $corner_y x
        dict lappend drops vss [list $x $corner_y]
    }

    # every port drops on met3 to the bottom edge and is labelled there
    set index 0
    foreach port $ports {
        incr index
        if {![dict exists $drops $port]} {
            tersize::fail "port $port has no place in the array"
        }
        foreach place [dict get $drops $port] {
            lassign $place x y
            set half [expr {$track_width / 2.0}]
            tersize::rect metal3 [expr {$x - $half}] $bottom_edge [expr {$x + $half}] [expr {max($y + 0.17, $bottom_edge + 0.75)}]
            box values {*}[lmap value [list [expr {$x - $half}] $bottom_edge [expr {$x + $half}] [expr {$bottom_edge + $track_width}]] \
                {string cat [tersize::on_grid $value] um}]
            label $port c metal3
            port make $index
        }
    }

    # the source cells beside the .mag that uses them
    foreach cell [dict keys $shapes] {
        set source_cell $tersize::device($cell,cell)
        file copy -force [file join $tersize::scratch $source_cell.mag] [file join [file dirname $mag] $source_cell.mag]
    }
    puts "tersize: $top pitch $pitch_x $pitch_y"
    tersize::write_cell $mag $gds
}
