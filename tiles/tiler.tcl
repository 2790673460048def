# Tiles the leaf cells into the tiles of tiles/constants.tcl, every tile or
# those that TILES names. Run from the repository root after the leaf cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tiles/tiler.tcl

source [file join [file dirname [file dirname [file normalize [info script]]]] cells layout.tcl]
source [file join $repo_dir tiles netlist.tcl]

# LEAF CELL VIEWS
proc read_boxes {cell} {
    return [read_view $cell boxes]
}

# A cell's size is the extent of what its script painted, which starts at
# the origin in every leaf cell.
proc cell_size {cell} {
    set x1 0.0
    set y1 0.0
    set x2 0.0
    set y2 0.0
    foreach item [read_boxes $cell] {
        lassign $item layer a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    if {$x1 < 0 || $y1 < 0} {
        error "$cell has paint below its origin"
    }
    return [list [expr {round($x2 / 0.005) * 0.005}] [expr {round($y2 / 0.005) * 0.005}]]
}

# y ranges of a layer's boxes that meet the cell's left or right edge
proc edge_bands {cell layer side} {
    lassign [cell_size $cell] width height
    set bands {}
    foreach item [read_boxes $cell] {
        lassign $item name x1 y1 x2 y2
        if {$name ne $layer} continue
        if {($side eq "left" && $x1 < 1e-6) || ($side eq "right" && $x2 > $width - 1e-6)} {
            lappend bands [list $y1 $y2]
        }
    }
    return $bands
}

proc port_box {cell name} {
    foreach item [read_ports $cell] {
        if {[lindex $item 0] eq $name} {
            return [lrange $item 2 end]
        }
    }
    error "$cell has no port $name"
}

# bands that overlap or touch, joined
proc merge_bands {bands} {
    set merged {}
    foreach band [lsort -real -index 0 $bands] {
        lassign $band a b
        if {[llength $merged] && $a <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    return $merged
}

# PLACEMENT
# Coordinates below are those of the tile before the ring, with the left
# dummy column at x = 0 and the write drivers at y = 0; offset moves them
# into the tile.
set offset {0 0}

proc at {x y} {
    global offset
    lassign $offset dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# A cell in the given orientation with its lower-left corner at (x, y):
# h mirrors x, v mirrors y, 180 both, 90 turns it clockwise.
proc place {cell x y {orient ""}} {
    global size
    lassign [dict get $size $cell] w h
    lassign [at $x $y] x y
    switch -- $orient {
        ""  {set point [list $x $y]}
        h   {set point [list [expr {$x + $w}] $y]}
        v   {set point [list $x [expr {$y + $h}]]}
        180 {set point [list [expr {$x + $w}] [expr {$y + $h}]]}
        90  {set point [list $x [expr {$y + $w}]]}
        90v {set point [list $x $y]}
        default {error "unknown orientation $orient"}
    }
    lassign $point px py
    box values [um $px] [um $py] [um $px] [um $py]
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc draw {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] x1 y1
    lassign [at $x2 $y2] x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

proc tile_label {name layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] x1 y1
    lassign [at $x2 $y2] x2 y2
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer $x1 $y1 $x2 $y2
}

# via1 with 0.03 um more metal above and below it
proc via1 {x y} {
    global rule
    set s $rule(via)
    set e $rule(m1_via_v)
    draw m2contact $x $y [expr {$x + $s}] [expr {$y + $s}]
    draw metal1 $x [expr {$y - $e}] [expr {$x + $s}] [expr {$y + $s + $e}]
    draw metal2 $x [expr {$y - $e}] [expr {$x + $s}] [expr {$y + $s + $e}]
}

# y range of a band of a cell placed at y0, mirrored in y or not
proc band_at {band y0 height mirrored} {
    lassign $band a b
    if {$mirrored} {
        return [list [expr {$y0 + $height - $b}] [expr {$y0 + $height - $a}]]
    }
    return [list [expr {$y0 + $a}] [expr {$y0 + $b}]]
}

# x range of a column track in a column at x0, mirrored in x or not
proc track_at {track x0 width mirrored} {
    lassign $track a b
    if {$mirrored} {
        return [list [expr {$x0 + $width - $b}] [expr {$x0 + $width - $a}]]
    }
    return [list [expr {$x0 + $a}] [expr {$x0 + $b}]]
}

# TILE
proc build_tile {name rows columns with_ring} {
    global size offset rule tap_width strap_track strap_pitch periphery_gap pulse_gap ring_gap \
        ring_width ring_length port_boxes drawn_boxes repo_dir
    set port_boxes {}
    set drawn_boxes {}
    set offset {0 0}

    lassign [dict get $size sram11t_cell] cw rh
    set tw $tap_width
    lassign [dict get $size sram_wl_gate] gate_w
    lassign [dict get $size sram_write_pulse] pulse_w pulse_h
    lassign [dict get $size sram_write_driver] - driver_h
    lassign [dict get $size sram_sense] - sense_h
    lassign [dict get $size sram_precharge] - precharge_h
    set tracks [column_tracks]
    set frame [row_frame]

    # COLUMNS
    # Slot -1 and slot columns are the dummy columns; a strap stands before
    # slot j for every j in straps.
    set straps {}
    for {set j $columns} {$j >= 1} {incr j -$strap_pitch} {
        lappend straps $j
    }
    set straps [lsort -integer $straps]
    for {set k -1} {$k <= $columns} {incr k} {
        set before 0
        foreach j $straps {
            if {$j <= $k} {incr before}
        }
        set slot_x($k) [expr {($k + 1) * $cw + $before * $tw}]
    }
    set right [expr {$slot_x($columns) + $cw}]

    # ROWS
    set sense_y [expr {$driver_h + $periphery_gap}]
    set precharge_y [expr {$sense_y + $sense_h}]
    set array_y [expr {$precharge_y + $precharge_h}]
    for {set r -1} {$r <= $rows} {incr r} {
        set row_y($r) [expr {$array_y + ($r + 1) * $rh}]
    }
    set top [expr {$row_y($rows) + $rh}]

    # The write pulse generator stands turned (90v: its x along y) in the left
    # column under the WL gates, with WE at its bottom and P at its top.
    set pulse_x [expr {-$pulse_gap - $pulse_h}]
    set gate_x [expr {-$gate_w}]
    set rwl_via_x [expr {$gate_x - 0.14 - $rule(via)}]
    set wl_via_x [expr {$rwl_via_x - 0.24 - $rule(via)}]
    set via_drop 0.63
    set left [expr {min($pulse_x, $wl_via_x)}]
    set bottom [expr {-$via_drop}]
    if {$row_y(0) < $pulse_w} {
        error "$name: the write pulse generator reaches row 0"
    }

    # RING
    if {$with_ring} {
        set inner_w [expr {ceil(($right - $left + 2 * $ring_gap) / $ring_length - 1e-9) * $ring_length}]
        set inner_h [expr {ceil(($top - $bottom + 2 * $ring_gap) / $ring_length - 1e-9) * $ring_length}]
        set offset [list [expr {$ring_width + $ring_gap - $left}] [expr {$ring_width + $ring_gap - $bottom}]]
        set tile_w [expr {$inner_w + 2 * $ring_width}]
        set tile_h [expr {$inner_h + 2 * $ring_width}]
        set edge_left [expr {-[lindex $offset 0]}]
        set edge_bottom [expr {-[lindex $offset 1]}]
    } else {
        set offset [list [expr {-$left}] [expr {-$bottom}]]
        set tile_w [expr {$right - $left}]
        set tile_h [expr {$top - $bottom}]
        set edge_left $left
        set edge_bottom $bottom
    }
    set edge_top [expr {$edge_bottom + $tile_h}]

    start_cell $name

    # ARRAY AND DUMMIES
    for {set r -1} {$r <= $rows} {incr r} {
        set flip_y [expr {$r % 2}]
        for {set k -1} {$k <= $columns} {incr k} {
            set flip_x [expr {$k % 2}]
            if {$r < 0 || $r == $rows} {
                set cell sram_dummy_row
            } elseif {$k < 0 || $k == $columns} {
                set cell sram_dummy_col
            } else {
                set cell sram11t_cell
            }
            set orient [lindex {"" h v 180} [expr {$flip_x + 2 * $flip_y}]]
            place $cell $slot_x($k) $row_y($r) $orient
        }
        foreach j $straps {
            set xs [expr {$slot_x($j) - $tw}]
            place sram_tap $xs $row_y($r) [expr {$flip_y ? "v" : ""}]

            # A dummy row joins its row lines to its rails; so does a strap
            # between two of them, which would otherwise close a small
            # hole in metal1.
            if {$r < 0 || $r == $rows} {
                foreach {below above} {vss_bottom wl_line rwl_line vss_top} {
                    set a [lindex [dict get $frame $below] 1]
                    set b [lindex [dict get $frame $above] 0]
                    lassign [band_at [list $a $b] $row_y($r) $rh $flip_y] a b
                    draw metal1 $xs $a [expr {$xs + $tw}] $b
                }
            }
        }
    }

    # LEFT COLUMN
    for {set r 0} {$r < $rows} {incr r} {
        place sram_wl_gate $gate_x $row_y($r) [expr {$r % 2 ? "v" : ""}]
    }
    place sram_tap [expr {-$tw}] $row_y($rows) [expr {$rows % 2 ? "v" : ""}]
    place sram_write_pulse $pulse_x 0 90v

    # The bottom-left corner dummy shares the pulse generator's n-well and n-tap.
    lassign [band_at [dict get $frame nwell] $row_y(-1) $rh 1] a b
    draw nwell [expr {-$pulse_gap}] $a 0 $b

    # COLUMN PERIPHERY
    for {set k 0} {$k < $columns} {incr k} {
        set flip [expr {$k % 2 ? "h" : ""}]
        set flip_v [expr {$k % 2 ? "180" : "v"}]
        place sram_write_driver $slot_x($k) 0 $flip
        place sram_sense $slot_x($k) $sense_y $flip
        place sram_precharge $slot_x($k) $precharge_y $flip_v
    }

    # PERIPHERY STRAPS
    # The periphery cells meet each strap with the same native edge on both
    # sides, so their wells, rails and lines cross it as drawn at that edge.
    set periphery [list sram_write_driver 0 0 sram_sense $sense_y 0 sram_precharge $precharge_y 1]
    set strap_xs {}
    foreach j $straps {
        set xs [expr {$slot_x($j) - $tw}]
        lappend strap_xs $xs
        set side [expr {$j % 2 ? "right" : "left"}]
        foreach {cell y0 mirrored} $periphery {
            lassign [dict get $size $cell] - height
            foreach layer {nwell metal1} {
                foreach band [edge_bands $cell $layer $side] {
                    lassign [band_at $band $y0 $height $mirrored] a b
                    draw $layer $xs $a [expr {$xs + $tw}] $b
                }
            }
            foreach net {VSS VDD} {
                lassign [port_box $cell $net] - y1 - y2
                lappend rails($net) [band_at [list $y1 $y2] $y0 $height $mirrored]
            }
        }

        # one via a rail where two rails meet, none on the rail that the
        # bottom dummy row's strap already reaches
        foreach net {VSS VDD} {
            set strap $strap_track($net)
            foreach band [merge_bands $rails($net)] {
                lassign $band a b
                if {$b > $array_y - 1e-6} continue
                set via_y [floor5 [expr {($a + $b - $rule(via)) / 2.0}]]
                draw m2contact [expr {$xs + [lindex $strap 0]}] $via_y \
                    [expr {$xs + [lindex $strap 1]}] [expr {$via_y + $rule(via)}]
            }
        }
        array unset rails
        foreach net {VSS VDD} {
            lassign $strap_track($net) a b
            draw metal2 [expr {$xs + $a}] $edge_bottom [expr {$xs + $b}] $array_y
        }
        if {$with_ring} {
            lassign $strap_track(VSS) a b
            draw metal2 [expr {$xs + $a}] $top [expr {$xs + $b}] $edge_top
        }
    }

    # COLUMN LINES
    for {set k 0} {$k < $columns} {incr k} {
        set mirrored [expr {$k % 2}]
        foreach net {BL NBL LW RW} {
            lassign [track_at [dict get $tracks $net] $slot_x($k) $cw $mirrored] x1 x2
            draw metal2 $x1 $driver_h $x2 $array_y
        }
        lassign [track_at [dict get $tracks DOUT] $slot_x($k) $cw $mirrored] x1 x2
        draw metal2 $x1 $edge_bottom $x2 [expr {$sense_y + 0.3}]
        tile_label DOUT\[$k\] metal2 $x1 $edge_bottom $x2 [expr {$edge_bottom + 0.2}]
        lassign [track_at [dict get $tracks RBL] $slot_x($k) $cw $mirrored] x1 x2
        draw metal2 $x1 $edge_bottom $x2 0.3
        tile_label D\[$k\] metal2 $x1 $edge_bottom $x2 [expr {$edge_bottom + 0.2}]
        set probe_y [expr {$precharge_y + 0.3}]
        tile_label RBL\[$k\] metal2 $x1 $probe_y $x2 [expr {$probe_y + 0.2}]
    }

    # DUMMY COLUMN LINES
    # tied to the top corner dummy's VSS rail
    set rail_via [expr {$top - $rule(m1_via_v) - $rule(via)}]
    foreach k [list -1 $columns] {
        foreach net {BL NBL RBL LW RW} {
            lassign [track_at [dict get $tracks $net] $slot_x($k) $cw [expr {$k % 2}]] x1 x2
            draw m2contact $x1 $rail_via $x2 [expr {$rail_via + $rule(via)}]
        }
    }

    # ROW LINES
    # WL enters the WL gate on its own line and RWL runs through the gate on
    # its free track; both rise to metal2 left of the gate and leave at the
    # tile's left edge.
    lassign [port_box sram_wl_gate WL] - wl1 - wl2
    for {set r 0} {$r < $rows} {incr r} {
        set mirrored [expr {$r % 2}]
        lassign [band_at [list $wl1 $wl2] $row_y($r) $rh $mirrored] a b
        via1 $wl_via_x $a
        draw metal1 $wl_via_x $a $gate_x $b
        draw metal2 $edge_left $a $wl_via_x $b
        tile_label WL\[$r\] metal2 $edge_left $a [expr {$edge_left + 0.2}] $b
        lassign [band_at [dict get $frame rwl_line] $row_y($r) $rh $mirrored] a b
        via1 $rwl_via_x $a
        draw metal1 $rwl_via_x $a 0 $b
        draw metal2 $edge_left $a $rwl_via_x $b
        tile_label RWL\[$r\] metal2 $edge_left $a [expr {$edge_left + 0.2}] $b
    }

    # WRITE PULSE
    # Turned, the generator's P line along its right edge runs up x and its
    # WE line along its left edge runs up y, so their native y ranges are
    # x ranges here. P rises over the generator on that line's track from
    # the drivers' P line to the WL gates' P line.
    set pulse_p {}
    foreach item [read_boxes sram_write_pulse] {
        lassign $item layer a b c d
        if {$layer eq "metal2" && $c > $pulse_w - 1e-6 && $d - $b < 0.3} {
            set pulse_p [list [expr {$pulse_x + $b}] [expr {$pulse_x + $d}]]
        }
    }
    if {$pulse_p eq ""} {
        error "sram_write_pulse has no P line on metal2 at its right edge"
    }
    lassign $pulse_p x1 x2
    lassign [port_box sram_write_driver P] - p1 - p2
    lassign [port_box sram_wl_gate P] gate_p1 - gate_p2
    draw metal2 $x1 [expr {$p1 - 0.03}] $x2 [expr {$row_y(0) + 0.5}]
    draw metal2 [expr {min($x1, $gate_x + $gate_p1)}] [expr {$row_y(0) - 0.5}] \
        [expr {max($x2, $gate_x + $gate_p2)}] [expr {$row_y(0) + 0.5}]
    set p_via 0.2
    draw metal2 $x1 [expr {$p1 - 0.03}] [expr {$p_via + $rule(via)}] [expr {$p2 + 0.03}]
    via1 $p_via $p1
    draw metal1 $p_via $p1 $slot_x(0) $p2

    # supplies of the generator from the drivers' rails, VSS over it on metal2
    lassign [port_box sram_write_driver VDD] - v1 - v2
    draw metal1 [expr {$pulse_x + $pulse_h - $rule(rail)}] $v1 $slot_x(0) $v2
    lassign [port_box sram_write_driver VSS] - s1 - s2
    # The via on the generator's rail keeps clear of the rail's end.
    set vss_via 0.1
    set via_y [expr {$s1 + 0.02}]
    set rail_x [expr {$pulse_x + 0.02}]
    set rail_y [expr {$s1 + 0.35}]
    draw metal1 [expr {$vss_via - $rule(m1_via_v)}] $s1 $slot_x(0) $s2
    draw m2contact $vss_via $via_y [expr {$vss_via + $rule(via)}] [expr {$via_y + $rule(via)}]
    draw m2contact $rail_x $rail_y [expr {$rail_x + $rule(via)}] [expr {$rail_y + $rule(via)}]
    draw metal2 $rail_x [expr {$via_y - $rule(m2_via_v)}] \
        [expr {$vss_via + $rule(via)}] [expr {$via_y + $rule(via) + $rule(m2_via_v)}]
    draw metal2 $rail_x [expr {$via_y - $rule(m2_via_v)}] \
        [expr {$rail_x + $rule(via)}] [expr {$rail_y + $rule(via) + $rule(m2_via_v)}]

    # WE leaves the generator downwards on metal1 and rises to metal2 below it
    lassign [port_box sram_write_pulse WE] - w1 - w2
    set we_x [floor5 [expr {$pulse_x + ($w1 + $w2 - $rule(via)) / 2.0}]]
    set we_via [expr {-$via_drop + $rule(m1_via_v)}]
    via1 $we_x $we_via
    draw metal1 [expr {$pulse_x + $w1}] $we_via [expr {$pulse_x + $w2}] 0.1
    draw metal2 $we_x $edge_bottom [expr {$we_x + $rule(via)}] $we_via
    tile_label WE metal2 $we_x $edge_bottom [expr {$we_x + $rule(via)}] [expr {$edge_bottom + 0.2}]

    # PCB from the precharge row down under the left dummy column
    lassign [port_box sram_precharge PCB] - c1 - c2
    lassign [band_at [list $c1 $c2] $precharge_y $precharge_h 1] a b
    set pcb_x 1.3
    via1 $pcb_x $a
    draw metal1 $pcb_x $a $slot_x(0) $b
    draw metal2 $pcb_x $edge_bottom [expr {$pcb_x + $rule(via)}] $a
    tile_label PCB metal2 $pcb_x $edge_bottom [expr {$pcb_x + $rule(via)}] [expr {$edge_bottom + 0.2}]

    # SUPPLY PORTS
    set xs [lindex $strap_xs 0]
    foreach net {VDD VSS} {
        lassign $strap_track($net) a b
        tile_label $net metal2 [expr {$xs + $a}] $edge_bottom [expr {$xs + $b}] [expr {$edge_bottom + 0.2}]
    }

    # GUARD RING
    if {$with_ring} {
        draw_ring $edge_left $edge_bottom $tile_w $tile_h
        ring_ties $strap_xs $edge_bottom $edge_top
    }

    # PORT ORDER
    # that of the schematic
    set index 0
    foreach port [tile_ports $rows $columns] {
        set found 0
        foreach item $port_boxes {
            lassign $item label_name layer x1 y1 x2 y2
            if {$label_name ne $port} continue
            box values [um $x1] [um $y1] [um $x2] [um $y2]
            select area label
            port make [incr index]
            select clear
            set found 1
        }
        if {!$found} {
            error "$name: port $port was not labelled"
        }
    }

    write_views $name
    set fh [open [file join $repo_dir build mag $name.size] w]
    puts $fh "[fmt $tile_w] [fmt $tile_h]"
    close $fh
    puts "$name: [fmt $tile_w] x [fmt $tile_h] um, [llength $straps] strap columns at [join $straps {, }]"
}

# Ring segments run between the corners along each side; the ring's cell
# edge is the tile's edge.
proc draw_ring {x0 y0 width height} {
    global ring_width ring_length
    set t $ring_width
    set along [expr {round(($width - 2 * $t) / $ring_length)}]
    set up [expr {round(($height - 2 * $t) / $ring_length)}]
    for {set i 0} {$i < $along} {incr i} {
        set x [expr {$x0 + $t + $i * $ring_length}]
        place sram_ring $x $y0
        place sram_ring $x [expr {$y0 + $height - $t}]
    }
    for {set i 0} {$i < $up} {incr i} {
        set y [expr {$y0 + $t + $i * $ring_length}]
        place sram_ring $x0 $y 90
        place sram_ring [expr {$x0 + $width - $t}] $y 90
    }
    place sram_ring_corner $x0 $y0
    place sram_ring_corner [expr {$x0 + $width - $t}] $y0 h
    place sram_ring_corner $x0 [expr {$y0 + $height - $t}] v
    place sram_ring_corner [expr {$x0 + $width - $t}] [expr {$y0 + $height - $t}] 180
}

# The ring meets VSS in metal where each VSS strap crosses it.
proc ring_ties {strap_xs bottom top} {
    global ring rule ring_width strap_track
    lassign $ring(metal) m1 m2
    lassign $strap_track(VSS) a b
    set via_y [floor5 [expr {($m1 + $m2 - $rule(via)) / 2.0}]]
    foreach xs $strap_xs {
        foreach y [list [expr {$bottom + $via_y}] [expr {$top - $ring_width + $via_y}]] {
            draw m2contact [expr {$xs + $a}] $y [expr {$xs + $b}] [expr {$y + $rule(via)}]
        }
    }
}

# LEAF CELLS
addpath build/mag
set size [dict create]
foreach cell {sram11t_cell sram_dummy_row sram_dummy_col sram_tap sram_wl_gate sram_write_pulse
        sram_write_driver sram_sense sram_precharge} {
    dict set size $cell [cell_size $cell]
}
# the ring's band sits inside its cell, so its size is the ring's own
dict set size sram_ring [list $ring_length $ring_width]
dict set size sram_ring_corner [list $ring_width $ring_width]
foreach cell {sram11t_cell sram_dummy_row sram_dummy_col sram_tap} {
    if {abs([lindex [dict get $size $cell] 1] - [lindex [dict get $size sram11t_cell] 1]) > 1e-6} {
        error "$cell is not as high as sram11t_cell"
    }
}

set selected [dict keys $tiles]
if {[info exists env(TILES)] && $env(TILES) ne ""} {
    set selected $env(TILES)
}
foreach name $selected {
    if {![dict exists $tiles $name]} {
        error "unknown tile $name"
    }
    set spec [dict get $tiles $name]
    build_tile $name [dict get $spec rows] [dict get $spec columns] [dict get $spec ring]
}
quit -noprompt
