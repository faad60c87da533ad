# =============================================================================
# cdac.tcl  Common-centroid CDAC side with bottom-plate drivers
# =============================================================================

# -----------------------------------------------------------------------------
# Driver sizes
# -----------------------------------------------------------------------------
# One row a driver, as XD0 to XD9 of circuits/cdac.sp (l = 0.13 um).
#              driver  wn     wp
set driver_sizes {
               0       6.0    33.0
               1       3.3    18.0
               2       3.3    18.0
               3       2.1    12.0
               4       0.9     4.8
               5       0.9     4.8
               6       0.9     4.8
               7       0.3     1.6
               8       0.3     1.6
               9       0.3     1.6
}

# Fingers are at most this wide, so a wider device only grows sideways and
# the driver rows keep their height; 3 um fits the 240 group's PMOS in
# eleven fingers, the most that its slot holds.
set finger_max    3.0
# Each driver owns a slot this wide, room for a PMOS four times its width above.
set driver_pitch  10.0
# Drivers from left to right. The small groups' units sit near the array's
# centre, so their drivers stand there too and their bus lines stay short.
set driver_order  {0 2 6 7 8 9 5 4 3 1}

# -----------------------------------------------------------------------------
# Array geometry
# -----------------------------------------------------------------------------
set columns       32
set rows          16
set pitch_x       3.28   ;# TopMetal1 stripe 1.64 and space 1.64 (TM1.a, TM1.b)
set pitch_y       3.52   ;# Metal5 plate 2.8 and space 0.72
# Metal5 edges coupled 312 fF between groups with plates 0.24 um apart in a
# column, 178 fF at 0.72 um (extraction, nominal, one side).
# The group map deals cells by their distance from the centre; it keeps the
# 3.04 um rows it was made on, since the wider rows reorder the distances.
set map_pitch_y   3.04
set unit_side     1.6    ;# MIM side, under the generator's 2 um default
set plate_half    1.4    ;# Metal5 encloses the MIM by 0.6 (MIM.c)
set stripe_half   0.82   ;# TopMetal1 over a unit, 1.64 wide
set landing_y    -1.1    ;# Via4 to the bottom plate, beside the MIM

# Track slots under a column: offset from its centre and layer, mirrored in
# the left half. Metal3 tracks of up to five groups 0.62 um apart coupled
# 397 fF between groups; with each layer's tracks 1.44 um apart or more,
# tracks couple about 104 fF. The 240 and 64 groups run on Metal3, the 128
# group alone on Metal2, and the other groups on Metal1, at most two a column.
set large_slots {
    b0    { 0.41  m3}
    b1    { 1.23  m2}
    b2    {-1.23  m3}
}
set small_slots {
          {-0.41  m1}
          { 0.82  m1}
}

# The top-plate bus and the ring rows stand back from the array, because
# TopMetal1 and Metal5 on vss near the top plate add to its parasitic load.
set bus_gap       2.0    ;# last row to bus
set ring_gap      5.0    ;# stripe ends and bus to the ring rows

# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------
# Quadrant cells a group takes, four units each, mirrored about both axes.
# The centre quad holds b8 on one diagonal, b9 and the vrefr dummy on the
# other, each pair point-symmetric about the centre.
set quadrant_groups {b0 60 b1 32 b2 16 b3 10 b4 4 b5 2 b6 2 b7 1}
set centre_quad {
    15 7 b9
    16 8 vrefr
    16 7 b8
    15 8 b8
}
# Bus lines from the top, vrefr last, 0.93 um apart. The large groups' lines
# come first, so that their tracks cross few other lines; the short lines
# of the 2, 1 and 4-unit groups stand between the longer ones.
set bus_order {b0 b1 b2 b9 b3 b8 b6 b7 b4 b5 vrefr}
set bus_pitch 0.93

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# The kit's via types are painted here directly: its via procedures read the
# box in internal units and grow enclosures that crowd the 0.41 um track
# pitch. A 0.2 um box gives one cut; enclosures are drawn by the caller.
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# -----------------------------------------------------------------------------
# Unit placement
# -----------------------------------------------------------------------------
# Units on the array's edge see a different top-plate fringe from inner ones:
# a vss ring stripe stands beside the outer columns, and the stripes run on
# past the last row to the bus. Each edge class of quadrant cells goes first
# to the groups in proportion to what they still need (largest remainder),
# so the difference scales every group alike.
proc share_out {groups seats} {
    set total 0
    foreach {group count} $groups { incr total $count }
    set given [dict create]
    set left $seats
    set remainders {}
    foreach {group count} $groups {
        set exact [expr {double($count) * $seats / $total}]
        dict set given $group [expr {int($exact)}]
        incr left -[expr {int($exact)}]
        lappend remainders [list $group [expr {$exact - int($exact)}]]
    }
    foreach entry [lrange [lsort -real -decreasing -index 1 $remainders] 0 [expr {$left - 1}]] {
        dict incr given [lindex $entry 0]
    }
    return $given
}

# The remaining quadrant cells are dealt in order of distance from the
# centre, each to the group furthest behind its share, so every group spreads
# over all radii.
proc deal {cells groups owner} {
    set total [llength $cells]
    foreach {group count} $groups { set taken($group) 0 }
    set k 0
    foreach cell $cells {
        incr k
        set best ""
        foreach {group count} $groups {
            set behind [expr {$count * double($k) / $total - $taken($group)}]
            if {$best eq "" || $behind > $best_behind
                    || ($behind == $best_behind && $count < $best_count)} {
                set best $group
                set best_behind $behind
                set best_count $count
            }
        }
        incr taken($best)
        dict set owner [lindex $cell 0],[lindex $cell 1] $best
    }
    return $owner
}

proc assign_quadrant {} {
    global quadrant_groups pitch_x map_pitch_y
    set classes {corner {} column {} row {} inner {}}
    for {set i 0} {$i < 16} {incr i} {
        for {set j 0} {$j < 8} {incr j} {
            if {$i == 0 && $j == 0} continue
            set x [expr {($i + 0.5) * $pitch_x}]
            set y [expr {($j + 0.5) * $map_pitch_y}]
            set cell [list $i $j [expr {$x * $x + $y * $y}] [expr {atan2($y, $x)}]]
            if {$i == 15 && $j == 7} {
                dict lappend classes corner $cell
            } elseif {$i == 15} {
                dict lappend classes column $cell
            } elseif {$j == 7} {
                dict lappend classes row $cell
            } else {
                dict lappend classes inner $cell
            }
        }
    }

    # edge classes in turn, then the inner cells by distance
    set owner [dict create]
    set needed $quadrant_groups
    dict for {class cells} $classes {
        set cells [lsort -real -index 2 [lsort -real -index 3 $cells]]
        if {$class eq "inner"} {
            set share $needed
        } else {
            set given [share_out $needed [llength $cells]]
            set share {}
            set rest {}
            foreach {group count} $needed {
                lappend share $group [dict get $given $group]
                lappend rest $group [expr {$count - [dict get $given $group]}]
            }
            set needed $rest
        }
        set owner [deal $cells $share $owner]
    }

    foreach {group count} $quadrant_groups {
        set dealt [llength [lsearch -all [dict values $owner] $group]]
        if {$dealt != $count} {
            error "group $group got $dealt quadrant cells, not $count"
        }
    }
    return $owner
}

# Net of every array cell, "column,row" to net.
proc assign_array {} {
    global centre_quad
    set net [dict create]
    dict for {key group} [assign_quadrant] {
        lassign [split $key ,] i j
        foreach column [list [expr {16 + $i}] [expr {15 - $i}]] {
            foreach row [list [expr {8 + $j}] [expr {7 - $j}]] {
                dict set net $column,$row $group
            }
        }
    }
    foreach {column row group} $centre_quad {
        dict set net $column,$row $group
    }
    return $net
}

# Group map to the log, top row first: 0 to 9 for b0 to b9, r for vrefr.
proc print_map {net} {
    global columns rows
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set line ""
        for {set column 0} {$column < $columns} {incr column} {
            set name [dict get $net $column,$row]
            append line " " [expr {$name eq "vrefr" ? "r" : [string range $name 1 end]}]
        }
        puts "map$line"
    }
}

proc column_x {column} {
    global pitch_x
    return [expr {($column - 15.5) * $pitch_x}]
}

proc row_y {row} {
    global pitch_y
    return [expr {($row - 7.5) * $pitch_y}]
}

# -----------------------------------------------------------------------------
# Cells from the kit's generators
# -----------------------------------------------------------------------------
# The generator's own minimum side is 2 um; the rules allow 1.14 um (MIM.a)
# and 1.3 um2 (MIM.f), so its minimum is lowered to draw the 1.6 um unit.
proc make_unit {} {
    global unit_side landing_y
    set mim [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side \
                 wmin 1.14 lmin 1.14 doports 0]
    load cdac_unit
    place $mim 0 0
    cut via4 0 $landing_y
    rect m4 -0.4 [expr {$landing_y - 0.1}] 0.4 [expr {$landing_y + 0.1}]

    # The landing widens into a Metal4 shield under the upper part of the gap
    # below the plate, where the TopMetal1 stripe would otherwise see the
    # tracks of other groups. Reaching further, it coupled to the plate below
    # more than the stripe's spread of coupling by group gained.
    rect m4 -0.92 -1.7 0.92 [expr {$landing_y + 0.1}]
}

# The gate contact sits 0.36 um from the gate, not the generator's 0.22 um,
# because narrow fingers otherwise put it within Metal2 and Via1 space of the
# source and drain contacts.
#
# The generator names a cell by a 30-bit hash of its parameter values, and
# two sizes can share a name (PMOS 1.40 um x 2 and 1.80 um x 1 both give
# sg13_lv_pmos_AMWS5F); the second is then drawn over the first and both
# drivers short. Each cell is renamed after its size as soon as it is made,
# and a size already made is reused.
proc make_mos {type width fingers} {
    set name cdac_${type}_w[string map {. p} $width]_nf$fingers
    if {[cellname list exists $name] ne "0"} {
        return $name
    }
    if {$type eq "nmos"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set generated [magic::gencell_makecell sg13g2::sg13_lv_$type w $width l 0.13 nf $fingers \
                       guard 0 conn_gates 1 gate_to_polycont 0.36 doports 0 {*}$contacts]
    cellname rename $generated $name
    return $name
}

# Fingers for a width: the fewest that keep each under finger_max and on the
# 10 nm grid, so the drawn total equals the schematic's. The width is made a
# double first, because an entry written as 7 would otherwise divide as an
# integer and draw four fingers of 1 um.
proc fingers_for {width} {
    global finger_max
    set width [expr {double($width)}]
    set fingers [expr {int(ceil($width / $finger_max - 1e-9))}]
    for {set tries 0} {$tries < 8} {incr tries} {
        set finger [expr {$width / $fingers}]
        if {abs($finger * 100 - round($finger * 100)) < 1e-6} {
            return [list $fingers [format %.2f $finger]]
        }
        incr fingers
    }
    error "no finger count puts $width um on the 10 nm grid"
}

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------
# Via3 from Metal4 down to a track's layer. The Metal2 and Metal3 pads are
# 0.76 um long for their minimum area (M2.d, M3.d), and the Metal1 pad wider
# than a track for the enclosure of Via1 (V1.c, V1.c1).
proc drop {x y layer} {
    cut via3 $x $y
    if {$layer eq "m3"} return
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
    cut via2 $x $y
    if {$layer eq "m2"} return
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    cut via1 $x $y
}

proc draw_array {net} {
    global columns rows stripe_half landing_y large_slots small_slots bus_gap pitch_y

    # units
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            place cdac_unit [column_x $column] [row_y $row]
        }
    }

    # track slots, mirrored in the left half
    set tracks [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set present {}
        foreach name [lsort -dictionary $::bus_order] {
            for {set row 0} {$row < $rows} {incr row} {
                if {[dict get $net $column,$row] eq $name} {
                    lappend present $name
                    break
                }
            }
        }
        set side [expr {$column < 16 ? -1 : 1}]
        set free $small_slots
        foreach name $present {
            if {[dict exists $large_slots $name]} {
                lassign [dict get $large_slots $name] offset layer
            } elseif {[llength $free] > 0} {
                lassign [lindex $free 0] offset layer
                set free [lrange $free 1 end]
            } else {
                error "column $column needs more than [llength $small_slots] small slots"
            }
            dict set tracks $column,$name [list [expr {[column_x $column] + $side * $offset}] $layer]
        }
    }

    # unit to track: Metal4 stub and vias
    set track_top [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [column_x $column]
        for {set row 0} {$row < $rows} {incr row} {
            set name [dict get $net $column,$row]
            lassign [dict get $tracks $column,$name] xs layer
            set y [expr {[row_y $row] + $landing_y}]
            set left [expr {min($x0 - 0.4, $xs - 0.15)}]
            set right [expr {max($x0 + 0.4, $xs + 0.15)}]
            rect m4 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
            drop $xs $y $layer
            dict set track_top $column,$name $y
        }
    }

    # tracks down to the bus lines
    set line_y [bus_lines]
    set reach [dict create]
    dict for {key track} $tracks {
        lassign [split $key ,] column name
        lassign $track xs layer
        set top [expr {[dict get $track_top $key] + 0.15}]
        set bottom [expr {[dict get $line_y $name] - 0.15}]
        rect $layer [expr {$xs - 0.1}] $bottom [expr {$xs + 0.1}] $top
        drop $xs [dict get $line_y $name] $layer
        dict lappend reach $name $xs
    }

    # top plate: a TopMetal1 stripe over every column, joined by the bus
    set row_bottom [expr {[row_y 0] - $pitch_y / 2.0}]
    set row_top [expr {[row_y [expr {$rows - 1}]] + $pitch_y / 2.0}]
    set bus_bottom [expr {$row_top + $bus_gap}]
    set bus_top [expr {$bus_bottom + 2 * $stripe_half}]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [column_x $column]
        rect m6 [expr {$x0 - $stripe_half}] $row_bottom [expr {$x0 + $stripe_half}] $bus_bottom
    }
    rect m6 $::left_edge $bus_bottom [expr {[column_x [expr {$columns - 1}]] + $stripe_half}] $bus_top
    pin top 1 m6 $::left_edge $bus_bottom [expr {$::left_edge + 1.64}] $bus_top

    return $reach
}

# -----------------------------------------------------------------------------
# Dummy ring
# -----------------------------------------------------------------------------
# Ring units have both plates on vss. Metal5 and TopMetal1 run as bands along
# the ring, tied by TopVia1 between the units, and the left band stops short
# of the top-plate bus where it leaves the array.
proc draw_ring {} {
    global columns rows plate_half stripe_half pitch_y
    set x_left [column_x -1]
    set x_right [column_x $columns]
    set y_bottom $::ring_bottom_y
    set y_top $::ring_top_y

    for {set column -1} {$column <= $columns} {incr column} {
        place cdac_unit [column_x $column] $y_bottom
        place cdac_unit [column_x $column] $y_top
    }
    for {set row 0} {$row < $rows} {incr row} {
        place cdac_unit $x_left [row_y $row]
        place cdac_unit $x_right [row_y $row]
    }

    # Metal5 bands
    set last_row_top [expr {[row_y [expr {$rows - 1}]] + $plate_half}]
    foreach y [list $y_bottom $y_top] {
        rect m5 [expr {$x_left - $plate_half}] [expr {$y - $plate_half}] \
            [expr {$x_right + $plate_half}] [expr {$y + $plate_half}]
    }
    rect m5 [expr {$x_right - $plate_half}] $y_bottom [expr {$x_right + $plate_half}] $y_top
    rect m5 [expr {$x_left - $plate_half}] $y_bottom [expr {$x_left + $plate_half}] $last_row_top

    # TopMetal1 bands
    set last_pad_top [expr {[row_y [expr {$rows - 1}]] + $stripe_half}]
    foreach y [list $y_bottom $y_top] {
        rect m6 [expr {$x_left - $stripe_half}] [expr {$y - $stripe_half}] \
            [expr {$x_right + $stripe_half}] [expr {$y + $stripe_half}]
    }
    rect m6 [expr {$x_right - $stripe_half}] $y_bottom [expr {$x_right + $stripe_half}] $y_top
    rect m6 [expr {$x_left - $stripe_half}] $y_bottom [expr {$x_left + $stripe_half}] $last_pad_top

    # TopVia1 between ring units
    for {set column -1} {$column < $columns} {incr column} {
        set x [expr {[column_x $column] + 1.64}]
        foreach y [list $y_bottom $y_top] { topvia $x $y }
    }
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y [expr {[row_y $row] + $pitch_y / 2.0}]
        topvia $x_left $y
        topvia $x_right $y
    }
}

# TopVia1 box: one 0.42 um cut with a 0.1 um border; the band is its TopMetal1.
proc topvia {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# -----------------------------------------------------------------------------
# Bottom-plate bus
# -----------------------------------------------------------------------------
# Metal4 lines under the ring: tracks come down on Metal1 to Metal3, driver
# risers up on Metal5, so the two never cross on one layer.
proc bus_lines {} {
    global bus_order bus_pitch plate_half
    set lines [dict create]
    set y [expr {$::ring_bottom_y - $plate_half - 0.8}]
    foreach name $bus_order {
        dict set lines $name $y
        set y [expr {$y - $bus_pitch}]
    }
    return $lines
}

proc draw_bus {reach} {
    set line_y [bus_lines]
    dict for {name y} $line_y {
        set xs [dict get $reach $name]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        rect m4 $left [expr {$y - 0.19}] $right [expr {$y + 0.19}]
    }
}

# -----------------------------------------------------------------------------
# Drivers
# -----------------------------------------------------------------------------
# Rows from the bottom: substrate ties and vss, NMOS, gate links, PMOS in the
# well, vrefr, well ties and vdd, then the risers to the bus.
proc driver_levels {} {
    global finger_max
    set lines [bus_lines]
    set last [dict get $lines vrefr]
    set level [dict create]
    dict set level via4     [expr {$last - 1.1}]
    dict set level via3     [expr {$last - 1.8}]
    dict set level vdd      [expr {$last - 2.85}]
    dict set level vrefr    [expr {$last - 3.85}]
    dict set level pmos     [expr {$last - 4.1 - 1.0 - $finger_max}]
    dict set level nmos     [expr {[dict get $level pmos] - 1.6}]
    dict set level gate     [expr {[dict get $level nmos] + 0.8}]
    dict set level vss      [expr {[dict get $level nmos] - $finger_max - 1.25}]
    dict set level bottom   [expr {[dict get $level vss] - 0.8}]
    return $level
}

proc draw_drivers {} {
    global driver_sizes driver_pitch driver_order
    set level [driver_levels]
    set line_y [bus_lines]
    set reach [dict create]

    foreach {driver wn wp} $driver_sizes {
        set x0 [expr {([lsearch $driver_order $driver] - 4.5) * $driver_pitch}]
        lassign [fingers_for $wn] nfn wfn
        lassign [fingers_for $wp] nfp wfp
        # The driver reaches 1.0 um left of its widest device (input) and
        # 0.45 um right of it (output); the rail stacks sit between slots.
        set half [expr {max($nfn, $nfp) * 0.255}]
        if {$half + 1.0 > $driver_pitch / 2.0 - 1.0 || $half + 0.45 > $driver_pitch / 2.0 - 1.25} {
            error "driver $driver is [format %.2f [expr {2 * $half}]] um wide, too wide for its slot"
        }

        # The generator centres each device, gate contact included, on its
        # origin, so the active area sits 0.165 um off it, away from the
        # contact row.

        # NMOS, active top on the nmos level
        set top_n [dict get $level nmos]
        set centre_n [expr {$top_n - $wfn / 2.0}]
        set bottom_n [expr {$top_n - $wfn}]
        place [make_mos nmos $wfn $nfn] $x0 [expr {$centre_n + 0.165}]

        # PMOS, active bottom on the pmos level
        set bottom_p [dict get $level pmos]
        set centre_p [expr {$bottom_p + $wfp / 2.0}]
        set top_p [expr {$bottom_p + $wfp}]
        place [make_mos pmos $wfp $nfp] $x0 [expr {$centre_p - 0.165}]

        # Sources go to the rails and drains to Metal3 bars. The rightmost
        # column of each device is always a drain; the output runs up 0.3 um
        # right of it, clear of the input's Metal3.
        # Fingers narrower than 0.5 um get contacts in small Metal1 pads,
        # which are drawn larger here to meet the Metal1 area rule (M1.d).
        set x_out [expr {$x0 + max($nfn, $nfp) * 0.255 + 0.3}]
        set drains_n {}
        for {set k 0} {$k <= $nfn} {incr k} {
            set x [expr {$x0 + ($k - $nfn / 2.0) * 0.51}]
            if {$wfn < 0.5} {
                rect m1 [expr {$x - 0.15}] [expr {$centre_n - 0.305}] [expr {$x + 0.15}] [expr {$centre_n + 0.105}]
            }
            if {($nfn - $k) % 2 == 0} {
                rect m2 [expr {$x - 0.1}] [expr {$bottom_n - 0.75}] [expr {$x + 0.1}] $centre_n
                cut via2 $x [expr {$bottom_n - 0.5}]
                lappend drains_n $x
            } else {
                rect m2 [expr {$x - 0.1}] [expr {[dict get $level vss] + 0.25}] [expr {$x + 0.1}] $centre_n
            }
        }
        set y [expr {$bottom_n - 0.5}]
        rect m3 [expr {[lindex $drains_n 0] - 0.15}] [expr {$y - 0.1}] [expr {$x_out + 0.15}] [expr {$y + 0.1}]
        set drains_p {}
        for {set k 0} {$k <= $nfp} {incr k} {
            set x [expr {$x0 + ($k - $nfp / 2.0) * 0.51}]
            if {$wfp < 0.5} {
                rect m1 [expr {$x - 0.15}] [expr {$centre_p - 0.105}] [expr {$x + 0.15}] [expr {$centre_p + 0.305}]
            }
            if {($nfp - $k) % 2 == 0} {
                rect m2 [expr {$x - 0.1}] $centre_p [expr {$x + 0.1}] [expr {$top_p + 0.75}]
                cut via2 $x [expr {$top_p + 0.5}]
                lappend drains_p $x
            } else {
                rect m2 [expr {$x - 0.1}] $centre_p [expr {$x + 0.1}] [expr {[dict get $level vrefr] - 0.25}]
            }
        }
        set y [expr {$top_p + 0.5}]
        rect m3 [expr {[lindex $drains_p 0] - 0.15}] [expr {$y - 0.1}] [expr {$x_out + 0.15}] [expr {$y + 0.1}]

        # Output: Metal3 up past the rails, then Metal4 and a Metal5 riser,
        # three cuts a via. Single cuts and 0.2 um risers put 35 ohm between
        # driver and bus line, and cdac_settle with resistance extracted read
        # 0.29 against 0.17 LSB (ss, 1.14 V, 95 C, 2.5 ns window).
        set via3_y [dict get $level via3]
        set via4_y [dict get $level via4]
        set cuts [list [expr {$x_out - 0.42}] $x_out [expr {$x_out + 0.42}]]
        set left [expr {$x_out - 0.57}]
        set right [expr {$x_out + 0.57}]
        rect m3 $left [expr {$bottom_n - 0.6}] $right [expr {$via3_y + 0.15}]
        foreach x $cuts { cut via3 $x $via3_y }
        rect m4 $left [expr {$via3_y - 0.15}] $right [expr {$via4_y + 0.15}]
        foreach x $cuts { cut via4 $x $via4_y }
        set name b$driver
        set y_line [dict get $line_y $name]
        rect m5 $left [expr {$via4_y - 0.15}] $right [expr {$y_line + 0.15}]
        foreach x $cuts {
            cut via4 $x $y_line
            dict lappend reach $name $x
        }

        # Input: both gate bars run on to a Metal2 link left of the devices,
        # since a link between the bars would leave notches beside the
        # generator's Via1 pads; then down to the pin on Metal4.
        set x_link [expr {$x0 - max($nfn, $nfp) * 0.255 - 0.3}]
        set x_in [expr {$x_link - 0.55}]
        set y_gate [dict get $level gate]
        rect m2 [expr {$x_link - 0.1}] [expr {$top_n + 0.26}] \
            [expr {$x0 - $nfn * 0.255 + 0.05}] [expr {$top_n + 0.46}]
        rect m2 [expr {$x_link - 0.1}] [expr {$bottom_p - 0.46}] \
            [expr {$x0 - $nfp * 0.255 + 0.05}] [expr {$bottom_p - 0.26}]
        rect m2 [expr {$x_link - 0.1}] [expr {$top_n + 0.26}] [expr {$x_link + 0.1}] [expr {$bottom_p - 0.26}]
        cut via2 $x_link $y_gate
        rect m3 [expr {$x_in - 0.15}] [expr {$y_gate - 0.15}] [expr {$x_link + 0.15}] [expr {$y_gate + 0.15}]
        cut via3 $x_in $y_gate
        set y_pin [dict get $level bottom]
        rect m4 [expr {$x_in - 0.15}] $y_pin [expr {$x_in + 0.15}] [expr {$y_gate + 0.15}]
        pin d$driver [expr {$driver + 2}] m4 [expr {$x_in - 0.15}] $y_pin [expr {$x_in + 0.15}] [expr {$y_pin + 0.3}]
    }
    return $reach
}

# Rails, ties and well across the driver row, and the straps that bring vss
# from the ring and vrefr from its bus line.
proc draw_rails {reach} {
    global driver_pitch
    set level [driver_levels]
    set line_y [bus_lines]
    set left $::left_edge
    set right [expr {-$::left_edge}]

    # substrate ties under the vss rail
    set y [dict get $level vss]
    rect psd [expr {$left + 0.5}] [expr {$y - 0.25}] [expr {$right - 0.5}] [expr {$y + 0.25}]
    rect psc [expr {$left + 0.6}] [expr {$y - 0.15}] [expr {$right - 0.6}] [expr {$y + 0.15}]
    rect m1 [expr {$left + 0.5}] [expr {$y - 0.25}] [expr {$right - 0.5}] [expr {$y + 0.25}]
    rect via1 [expr {$left + 0.7}] [expr {$y - 0.15}] [expr {$right - 0.7}] [expr {$y + 0.15}]
    rect m2 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    pin vss 14 m2 $left [expr {$y - 0.25}] [expr {$left + 1.0}] [expr {$y + 0.25}]

    # vrefr rail
    set y [dict get $level vrefr]
    rect m2 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    pin vrefr 12 m2 $left [expr {$y - 0.25}] [expr {$left + 1.0}] [expr {$y + 0.25}]

    # well ties under the vdd rail, and the well
    set y [dict get $level vdd]
    rect nwell [expr {$left + 0.2}] [expr {[dict get $level pmos] - 0.6}] [expr {$right - 0.2}] [expr {$y + 0.6}]
    rect nsd [expr {$left + 0.5}] [expr {$y - 0.25}] [expr {$right - 0.5}] [expr {$y + 0.25}]
    rect nsc [expr {$left + 0.6}] [expr {$y - 0.15}] [expr {$right - 0.6}] [expr {$y + 0.15}]
    rect m1 [expr {$left + 0.5}] [expr {$y - 0.25}] [expr {$right - 0.5}] [expr {$y + 0.25}]
    rect via1 [expr {$left + 0.7}] [expr {$y - 0.15}] [expr {$right - 0.7}] [expr {$y + 0.15}]
    rect m2 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    pin vdd 13 m2 $left [expr {$y - 0.25}] [expr {$left + 1.0}] [expr {$y + 0.25}]

    # vss straps from the ring's Metal5 to the vss rail
    set ring_low [expr {$::ring_bottom_y - $::plate_half}]
    foreach gap {0 4 8} {
        set x [expr {($gap - 4.0) * $driver_pitch - 0.8}]
        stack $x [dict get $level vss]
        rect m5 [expr {$x + 0.5}] [expr {[dict get $level vss] - 0.25}] [expr {$x + 1.5}] $ring_low
    }

    # vrefr strap from its bus line to the vrefr rail
    set x [expr {(2 - 4.0) * $driver_pitch - 0.8}]
    stack $x [dict get $level vrefr]
    set y_line [dict get $line_y vrefr]
    rect m5 [expr {$x + 0.85}] [expr {[dict get $level vrefr] - 0.15}] [expr {$x + 1.15}] [expr {$y_line + 0.15}]
    cut via4 [expr {$x + 1.0}] $y_line
    dict lappend reach vrefr [expr {$x + 1.0}]
    return $reach
}

# Via2, Via3 and Via4 side by side from a Metal2 rail up to Metal5 at x + 1.
proc stack {x y} {
    cut via2 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.65}] [expr {$y + 0.15}]
    cut via3 [expr {$x + 0.5}] $y
    rect m4 [expr {$x + 0.35}] [expr {$y - 0.15}] [expr {$x + 1.15}] [expr {$y + 0.15}]
    cut via4 [expr {$x + 1.0}] $y
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
# Where each bus line is met, from the array and from the drivers.
proc join_reach {first second} {
    dict for {name xs} $second {
        foreach x $xs { dict lappend first $name $x }
    }
    return $first
}

proc build_cdac {gds} {
    global columns rows pitch_y plate_half bus_gap ring_gap stripe_half

    set row_top [expr {[row_y [expr {$rows - 1}]] + $pitch_y / 2.0}]
    set row_bottom [expr {[row_y 0] - $pitch_y / 2.0}]
    set ::ring_top_y [expr {$row_top + $bus_gap + 2 * $stripe_half + $ring_gap + $plate_half}]
    set ::ring_bottom_y [expr {$row_bottom - $ring_gap - $plate_half}]
    set ::left_edge [expr {[column_x -1] - $plate_half - 1.5}]

    drc off
    make_unit
    load cdac
    set net [assign_array]
    print_map $net
    set reach [draw_array $net]
    draw_ring
    set reach [join_reach $reach [draw_drivers]]
    set reach [draw_rails $reach]
    draw_bus $reach

    select top cell
    file mkdir [file dirname $gds]
    gds write $gds
}

crashbackups stop
random seed 1
if {[catch {build_cdac build/layout/cdac.gds} problem]} {
    puts stderr "cdac.tcl: $problem"
    exit 1
}
exit 0
