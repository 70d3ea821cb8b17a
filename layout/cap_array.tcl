source [file join [file dirname [info script]] guard_ring.tcl]
source [file join [file dirname [info script]] placement.tcl]

namespace eval cap_array {
    variable map_path [file join [file dirname [info script]] cap_array.map]

    # fixed geometry in nm
    variable gap_x 1500
    variable gap_y 1900
    variable plate_rim 140
    variable contact_inset 200
    variable cover_rim 5
    variable track_width 300
    variable track_pitch 600
    variable track_first 325
    variable tracks 6
    variable tab_half 200
    variable tab_depth 500
    variable via2_half 140
    variable via2_top 160
    variable strip_width 1600
    variable strip_inset 275
    variable strip_gap 450
    variable tie_offset 1525
    variable tie_depth 520
    variable via3_half 160
    variable via4_half 590
    variable via4_offset 1000
    variable ring_width 1600
    variable top_bus_gap 600
    variable top_bus_width 1600
    variable bus_gap 600
    variable bus_width 400
    variable bus_pitch 700
    variable group_order {16a 16b 8a 8b 4a 4b 2a 2b 1 term}
}

proc cap_array::read_sizes {} {
    lassign [guard_ring::sizes unit.side] side
    set side [guard_ring::nm $side]
    if {$side % 10 != 0} {
        error "unit side [expr {$side / 1000.0}] um leaves the half side off the 5 nm grid"
    }
    return $side
}

proc cap_array::read_map {} {
    variable map_path
    set map [placement::read $map_path]
    set problems [placement::symmetry_problems $map]
    if {[llength $problems]} {
        error "$map_path: [join $problems {; }]"
    }
    return $map
}

# every position follows from the unit side and the map
proc cap_array::geometry {side map} {
    variable gap_x
    variable gap_y
    variable track_first
    variable track_pitch
    variable tracks
    variable tab_half
    variable strip_width
    variable strip_inset
    variable plate_rim
    variable top_bus_gap
    variable top_bus_width
    variable bus_gap
    variable bus_pitch

    set half [expr {$side / 2}]
    set last_track [expr {-$half + $track_first + ($tracks - 1) * $track_pitch + $tab_half}]
    set strip_left [expr {$half - $strip_inset - $strip_width}]
    if {$last_track + 300 > $strip_left} {
        error "a unit side of [expr {$side / 1000.0}] um leaves no room for $tracks tracks beside the top-plate strip"
    }

    set pitch_x [expr {($side + $gap_x + 9) / 10 * 10}]
    set pitch_y [expr {($side + $gap_y + 9) / 10 * 10}]
    set columns [dict get $map columns]
    set rows [dict get $map rows]
    set top [expr {($rows - 1) * $pitch_y / 2}]
    set right [expr {($columns - 1) * $pitch_x / 2 + $half + $plate_rim}]
    set top_bus [expr {$top + $half + $top_bus_gap}]
    set bus_bottom [expr {$top_bus + $top_bus_width + $bus_gap}]
    return [dict create side $side half $half pitch_x $pitch_x pitch_y $pitch_y \
        columns $columns rows $rows top $top right $right top_bus $top_bus bus_bottom $bus_bottom \
        bus_top [expr {$bus_bottom + 9 * $bus_pitch + 400}]]
}

# side of the metal4 over the contact of an active unit, nm
proc cap_array::cover_side {side} {
    variable contact_inset
    variable cover_rim
    return [expr {$side - 2 * ($contact_inset - $cover_rim)}]
}

proc cap_array::site_centre {geometry column row} {
    set x [expr {($column * 2 - ([dict get $geometry columns] - 1)) * [dict get $geometry pitch_x] / 2}]
    set y [expr {($row * 2 - ([dict get $geometry rows] - 1)) * [dict get $geometry pitch_y] / 2}]
    return [list $x $y]
}

# Units on the n side and the dummies of the lower and right edges are drawn
# turned by 180 degrees, so the array is its own image under a half turn.
proc cap_array::orientation {geometry column row word} {
    if {$word ne "d"} {
        return [string index $word 0]
    }
    set last_column [expr {[dict get $geometry columns] - 1}]
    if {$column == $last_column || ($row == 0 && $column != 0)} {
        return n
    }
    return p
}

proc cap_array::track_x {geometry index} {
    variable track_first
    variable track_pitch
    return [expr {-[dict get $geometry half] + $track_first + $index * $track_pitch}]
}

# local rectangle of a unit, placed at its site
proc cap_array::unit_rect {layer centre orientation x1 y1 x2 y2} {
    lassign $centre cx cy
    if {$orientation eq "n"} {
        lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
    }
    guard_ring::rect $layer [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
}

# a routing shape and its image turned about the array centre
proc cap_array::shape {layer x1 y1 x2 y2} {
    guard_ring::rect $layer $x1 $y1 $x2 $y2
    guard_ring::rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

proc cap_array::unit {geometry centre orientation track} {
    variable plate_rim
    variable contact_inset
    variable cover_rim
    variable tab_half
    variable tab_depth
    variable via2_half
    variable via2_top

    set half [dict get $geometry half]
    set plate [expr {$half + $plate_rim}]
    set inner [expr {$half - $contact_inset}]
    set cover [expr {[cover_side [dict get $geometry side]] / 2}]
    set x [track_x $geometry $track]

    unit_rect metal3 $centre $orientation -$plate -$plate $plate $plate
    unit_rect metal3 $centre $orientation [expr {$x - $tab_half}] [expr {-$half - $tab_depth}] \
        [expr {$x + $tab_half}] -$plate
    unit_rect via2 $centre $orientation [expr {$x - $via2_half}] [expr {-$half - $via2_top - 2 * $via2_half}] \
        [expr {$x + $via2_half}] [expr {-$half - $via2_top}]
    unit_rect mimcap $centre $orientation -$half -$half $half $half
    unit_rect metal4 $centre $orientation -$cover -$cover $cover $cover
    unit_rect mimcc $centre $orientation -$inner -$inner $inner $inner
}

# Both plates go to vss: the top plate through metal4 and via3 down to a tab
# of the unit's own bottom plate, and on through via4 to the metal5 ring. The
# contact keeps clear of the lane where a top-plate strip may cross, and of
# the via4, which Magic would otherwise paint over the contact.
proc cap_array::dummy {geometry centre orientation} {
    variable plate_rim
    variable contact_inset
    variable cover_rim
    variable strip_width
    variable strip_inset
    variable strip_gap
    variable tab_half
    variable tie_offset
    variable tie_depth
    variable via3_half
    variable via2_top
    variable via4_half
    variable via4_offset

    set half [dict get $geometry half]
    set plate [expr {$half + $plate_rim}]
    set inner [expr {$half - $contact_inset}]
    set right [expr {$half - $strip_inset - $strip_width - $strip_gap}]
    set tie [expr {-$half + $tie_offset}]
    set via4 [expr {-$half + $via4_offset}]

    unit_rect metal3 $centre $orientation -$plate -$plate $plate $plate
    unit_rect metal3 $centre $orientation [expr {$tie - $tab_half}] [expr {-$half - $tie_depth}] \
        [expr {$tie + $tab_half}] -$plate
    unit_rect mimcap $centre $orientation -$half -$half $half $half
    unit_rect metal4 $centre $orientation [expr {-$inner - 5}] [expr {-$inner - 5}] [expr {$right + 5}] [expr {$inner + 5}]
    unit_rect metal4 $centre $orientation [expr {$tie - $tab_half}] [expr {-$half - $tie_depth + 30}] \
        [expr {$tie + $tab_half}] [expr {-$inner}]
    unit_rect mimcc $centre $orientation -$inner -$inner $right [expr {-$via4_half - $contact_inset}]
    unit_rect mimcc $centre $orientation -$inner [expr {$via4_half + $contact_inset}] $right $inner
    unit_rect via3 $centre $orientation [expr {$tie - $via3_half}] [expr {-$half - $via2_top - 2 * $via3_half}] \
        [expr {$tie + $via3_half}] [expr {-$half - $via2_top}]
    unit_rect via4 $centre $orientation [expr {$via4 - $via4_half}] -$via4_half \
        [expr {$via4 + $via4_half}] $via4_half
}

# the tracks of each core column, in the order of the group list
proc cap_array::column_tracks {map column} {
    variable group_order
    set present {}
    for {set row 1} {$row < [dict get $map rows] - 1} {incr row} {
        set word [dict get $map sites [list $column $row]]
        set group [string range $word 1 end]
        if {$group ni $present} {
            lappend present $group
        }
    }
    set tracks {}
    foreach group $group_order {
        if {$group in $present} {
            lappend tracks $group
        }
    }
    return $tracks
}

proc cap_array::p_columns {map} {
    set columns {}
    for {set column 1} {$column < [dict get $map columns] - 1} {incr column} {
        if {[string index [dict get $map sites [list $column 1]] 0] eq "p"} {
            lappend columns $column
        }
    }
    return $columns
}

proc cap_array::draw_units {geometry map} {
    variable tracks
    dict for {site word} [dict get $map sites] {
        lassign $site column row
        set centre [site_centre $geometry $column $row]
        set orientation [orientation $geometry $column $row $word]
        if {$word eq "d"} {
            dummy $geometry $centre $orientation
            continue
        }
        set image_column [expr {$orientation eq "p" ? $column : [dict get $geometry columns] - 1 - $column}]
        set track [lsearch [column_tracks $map $image_column] [string range $word 1 end]]
        if {$track < 0 || $track >= $tracks} {
            error "core column $image_column needs more than $tracks tracks"
        }
        unit $geometry $centre $orientation $track
    }
}

# The p side is routed upwards and its image, the n side, downwards. Bottom
# plates run on metal2 under their own column and meet their metal3 bus above
# the array. Each p column has a metal4 strip over its own units that joins
# the top-plate bus, so no top-plate wire passes over a bottom plate of the
# other side.
proc cap_array::draw_routing {geometry map} {
    variable group_order
    variable strip_width
    variable strip_inset
    variable cover_rim
    variable contact_inset
    variable track_width
    variable tab_depth
    variable via2_half
    variable bus_width
    variable bus_pitch
    variable top_bus_width

    set half [dict get $geometry half]
    set top_bus [dict get $geometry top_bus]
    set bus_bottom [dict get $geometry bus_bottom]
    set right [dict get $geometry right]
    set cover [expr {$half - $contact_inset + $cover_rim}]

    set strip_left {}
    set strip_right {}
    set bus_left [dict create]
    foreach column [p_columns $map] {
        lassign [site_centre $geometry $column 1] cx lowest
        set x1 [expr {$cx + $half - $strip_inset - $strip_width}]
        set x2 [expr {$cx + $half - $strip_inset}]
        cap_array::shape metal4 $x1 [expr {$lowest - $cover}] $x2 [expr {$top_bus + $top_bus_width}]
        lappend strip_left $x1
        lappend strip_right $x2

        set index 0
        foreach group [column_tracks $map $column] {
            set x [expr {$cx + [track_x $geometry $index]}]
            set low ""
            for {set row 1} {$row < [dict get $map rows] - 1} {incr row} {
                if {[dict get $map sites [list $column $row]] eq "p$group"} {
                    set low [lindex [site_centre $geometry $column $row] 1]
                    break
                }
            }
            set bus [expr {$bus_bottom + [lsearch $group_order $group] * $bus_pitch}]
            cap_array::shape metal2 [expr {$x - $track_width / 2}] [expr {$low - $half - $tab_depth}] \
                [expr {$x + $track_width / 2}] [expr {$bus + $bus_width}]
            cap_array::shape via2 [expr {$x - $via2_half}] [expr {$bus + $bus_width / 2 - $via2_half}] \
                [expr {$x + $via2_half}] [expr {$bus + $bus_width / 2 + $via2_half}]
            if {![dict exists $bus_left $group] || $x < [dict get $bus_left $group]} {
                dict set bus_left $group $x
            }
            incr index
        }
    }

    set strip_end [tcl::mathfunc::max {*}$strip_right]
    cap_array::shape metal4 [tcl::mathfunc::min {*}$strip_left] $top_bus $strip_end [expr {$top_bus + $top_bus_width}]
    foreach group $group_order {
        set bus [expr {$bus_bottom + [lsearch $group_order $group] * $bus_pitch}]
        cap_array::shape metal3 [expr {[dict get $bus_left $group] - 200}] $bus $right [expr {$bus + $bus_width}]
    }
    return $strip_end
}

# metal5 loop through the via4 of every dummy
proc cap_array::draw_ring {geometry} {
    variable ring_width
    variable via4_offset
    set half [dict get $geometry half]
    set offset [expr {$half - $via4_offset}]
    lassign [site_centre $geometry 0 0] left bottom
    set right [expr {-$left}]
    set top [expr {-$bottom}]
    set width [expr {$ring_width / 2}]
    set x1 [expr {$left - $offset - $width}]
    set x2 [expr {$right + $offset + $width}]
    guard_ring::rect metal5 $x1 [expr {$top - $width}] $x2 [expr {$top + $width}]
    guard_ring::rect metal5 $x1 [expr {$bottom - $width}] $x2 [expr {$bottom + $width}]
    guard_ring::rect metal5 $x1 [expr {$bottom - $width}] [expr {$x1 + $ring_width}] [expr {$top + $width}]
    guard_ring::rect metal5 [expr {$x2 - $ring_width}] [expr {$bottom - $width}] $x2 [expr {$top + $width}]
    return [list $x1 $top]
}

proc cap_array::label_ports {geometry strip_right ring} {
    variable group_order
    variable bus_pitch
    variable bus_width
    variable top_bus_width
    variable ring_width

    set right [dict get $geometry right]
    set top_bus [dict get $geometry top_bus]
    set bus_bottom [dict get $geometry bus_bottom]
    set index 1
    foreach side {p n} sign {1 -1} {
        label_box top$side $index metal4 [list [expr {$sign * ($strip_right - 400)}] [expr {$sign * $top_bus}] \
            [expr {$sign * $strip_right}] [expr {$sign * ($top_bus + $top_bus_width)}]]
        incr index
    }
    foreach side {p n} sign {1 -1} {
        foreach group $group_order {
            set bus [expr {$bus_bottom + [lsearch $group_order $group] * $bus_pitch}]
            label_box $side$group $index metal3 [list [expr {$sign * ($right - 400)}] [expr {$sign * $bus}] \
                [expr {$sign * $right}] [expr {$sign * ($bus + $bus_width)}]]
            incr index
        }
    }
    lassign $ring x y
    label_box vss $index metal5 [list $x [expr {$y - $ring_width / 2}] \
        [expr {$x + $ring_width}] [expr {$y + $ring_width / 2}]]
}

proc cap_array::label_box {name index layer box} {
    lassign $box x1 y1 x2 y2
    guard_ring::label_port $name $index [expr {min($x1, $x2) / 1000.0}] [expr {min($y1, $y2) / 1000.0}] \
        [expr {max($x1, $x2) / 1000.0}] [expr {max($y1, $y2) / 1000.0}] $layer
}

proc cap_array::plan {} {
    set map [read_map]
    set geometry [geometry [read_sizes] $map]
    set half [dict get $geometry half]
    set dummies {}
    dict for {site word} [dict get $map sites] {
        if {$word ne "d"} continue
        lassign $site column row
        lassign [site_centre $geometry $column $row] x y
        lappend dummies [dict create layers {mimcap mimcapcontact} \
            rect [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
            where "site $column $row"]
    }
    return [dict create dummies $dummies rings {}]
}

proc cap_array::build {} {
    set map [read_map]
    set side [read_sizes]
    set geometry [geometry $side $map]

    load cap_array
    draw_units $geometry $map
    set strip_end [draw_routing $geometry $map]
    set ring [draw_ring $geometry]
    label_ports $geometry $strip_end $ring

    guard_ring::check_drc cap_array
    guard_ring::write_views cap_array

    lassign $ring left
    set height [expr {2 * [dict get $geometry bus_top]}]
    puts [format "cap_array: %d sites of %.2f um units, %.3f um by %.3f um" \
        [dict size [dict get $map sites]] [expr {$side / 1000.0}] [expr {-2 * $left / 1000.0}] \
        [expr {$height / 1000.0}]]
}

if {[file normalize [info script]] eq [file normalize [lindex $::argv end]]} {
    if {[catch {cap_array::build} message]} {
        puts stderr "cap_array: $message"
        exit 1
    }
    quit -noprompt
}
