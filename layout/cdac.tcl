source [file join [file dirname [info script]] guard_ring.tcl]
source [file join [file dirname [info script]] cap_array.tcl]
source [file join [file dirname [info script]] comparator.tcl]

namespace eval cdac {
    # fixed geometry in nm
    variable band_gap 700
    variable strip 600
    variable strip_gap 100
    variable tap_inset 400
    variable well_margin 400
    variable gate_gap 1500
    variable side_gap 700
    variable zone 1200
    variable riser_width 400
    variable riser_pitch 800
    variable track_width 300
    variable track_pitch 600
    variable rail_width 1000
    variable rail_pitch 1400
    variable ring_gap 300
    variable ring_width 600
    variable drop_width 400
    variable wire_width 600

    variable groups {16a 16b 8a 8b 4a 4b 2a 2b 1}
    variable ports {vinp vinn sample ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctlp[0] ctln[4] ctln[3] ctln[2] ctln[1]
        ctln[0] topp topn vrefp vrefn vdd vss}
    variable layer_order {nwell pdiff ndiff psubdiff nsubdiff poly pmoslvt nmoslvt pdc ndc psubdiffcont
        nsubdiffcont pc locali mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
}

proc cdac::read_sizes {} {
    set names {gate.nfingers gate.wnf gate.ln gate.pfingers gate.wpf gate.lp sample.wn sample.wp
        driver.fingers driver.wf driver.l driver.inverter_wn driver.inverter_wp}
    set sizes [dict create]
    foreach name $names value [guard_ring::sizes $names] {
        if {[string match *fingers $name]} {
            if {![string is integer -strict $value] || $value < 1} {
                error "sizes($name) must be a positive integer, not $value"
            }
            dict set sizes $name $value
            continue
        }
        set length [guard_ring::nm $value]
        if {[string match *.l* $name] && $length < 150} {
            error "sizes($name) is $value um, under the 0.15 um minimum"
        }
        if {![string match *.l* $name] && $length < 420} {
            error "sizes($name) is $value um, under the 0.42 um minimum width"
        }
        dict set sizes $name $length
    }
    if {[dict get $sizes driver.fingers] < 2} {
        error "a driver switch of one finger leaves no room for its riser beside the output drop"
    }
    if {[dict get $sizes gate.lp] < 350} {
        error "sizes(gate.lp) is under the 0.35 um minimum of the lvt pfet"
    }
    return $sizes
}

# names

# the n side's name of a p side net
proc cdac::partner {net} {
    switch -glob -- $net {
        topp { return topn }
        topn { return topp }
        vinp { return vinn }
        vinn { return vinp }
        hold_p { return hold_n }
        hold_n { return hold_p }
        track_p { return track_n }
        track_n { return track_p }
        ctlp* { return ctln[string range $net 4 end] }
        ctln* { return ctlp[string range $net 4 end] }
        p[0-9]* { return n[string range $net 1 end] }
        n[0-9]* { return p[string range $net 1 end] }
    }
    return $net
}

# control and rails of a p side driver; a control high selects the first rail
proc cdac::driver_nets {group} {
    variable groups
    set bit [expr {4 - [lsearch $groups $group] / 2}]
    if {[string index $group end] eq "a"} {
        return [list ctlp\[$bit\] vrefn vrefp]
    }
    return [list ctln\[$bit\] vrefp vrefn]
}

# shapes

proc cdac::shape {layer x1 y1 x2 y2} {
    return [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc cdac::square {layer x y half} {
    return [shape $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc cdac::turned {shape} {
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]]
}

# via stack from metal2 (via2) or metal1 (via1) up to metal4 at one point
proc cdac::stack {x y from} {
    set shapes {}
    if {$from eq "metal1"} {
        lappend shapes [square via1 $x $y 130] [square metal2 $x $y 200]
    }
    lappend shapes [square via2 $x $y 140] [square metal3 $x $y 250] [square via3 $x $y 160]
    return $shapes
}

# A tap strip with its contacts, which stop short of the ends so that they
# never meet the contacts of the ring.
proc cdac::tap_strip {kind x1 y1 x2 y2 {metal_x2 ""}} {
    variable tap_inset
    lassign [dict get {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}} $kind] tap cut
    set inset [expr {($y2 - $y1 - 170) / 10 * 5}]
    if {$metal_x2 eq ""} {
        set metal_x2 $x2
    }
    return [list [shape $tap $x1 $y1 $x2 $y2] [shape locali $x1 $y1 $x2 $y2] [shape metal1 $x1 $y1 $metal_x2 $y2] \
        [shape $cut [expr {$x1 + $tap_inset}] [expr {$y1 + $inset}] [expr {$x2 - $tap_inset}] [expr {$y2 - $inset}]] \
        [shape mcon [expr {$x1 + $tap_inset}] [expr {$y1 + $inset}] [expr {$x2 - $tap_inset}] [expr {$y2 - $inset}]]]
}

# frame of the array, from its own geometry
proc cdac::array_frame {} {
    set map [cap_array::read_map]
    set geometry [cap_array::geometry [cap_array::read_sizes] $map]
    set half [dict get $geometry half]
    set strips {}
    set tracks {}
    foreach column [cap_array::p_columns $map] {
        lassign [cap_array::site_centre $geometry $column 1] cx
        lappend strips [expr {$cx + $half - $cap_array::strip_inset - $cap_array::strip_width}]
        lappend tracks [expr {$cx + [cap_array::track_x $geometry 0] - $cap_array::track_width / 2}]
    }
    return [dict create right [dict get $geometry right] bus_bottom [dict get $geometry bus_bottom] \
        bus_top [dict get $geometry bus_top] top_bus [dict get $geometry top_bus] \
        strip_left [tcl::mathfunc::min {*}$strips] track_left [tcl::mathfunc::min {*}$tracks] \
        dummy_y [lindex [cap_array::site_centre $geometry 0 [expr {[dict get $map rows] / 2}]] 1]]
}

proc cdac::bus_y {frame group} {
    set index [lsearch $cap_array::group_order $group]
    return [expr {[dict get $frame bus_bottom] + $index * $cap_array::bus_pitch + $cap_array::bus_width / 2}]
}

# rows

proc cdac::row {name islands} {
    return [dict create name $name islands $islands reach both symmetric 0]
}

proc cdac::framed {row risers} {
    set tracks [comparator::tracks $row $risers {}]
    return [dict merge $row [comparator::row_frame $row $tracks] [dict create tracks $tracks]]
}

proc cdac::line_y {row net side} {
    foreach track [dict get $row tracks] {
        if {[dict get $track net] eq $net && [dict get $track side] eq $side} {
            return [comparator::line_y $row $track]
        }
    }
    error "row [dict get $row name] has no $side line of $net"
}

# The switch fingers share the output column between the two halves: the
# first rail's fingers start on the rail when their count is odd, so that
# both halves meet on an output column.
proc cdac::switch_island {sizes output on off first second} {
    set fingers [dict get $sizes driver.fingers]
    set columns {}
    set gates {}
    set net [expr {$fingers % 2 ? $first : $output}]
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns $net
        set net [expr {$net eq $output ? $first : $output}]
    }
    set net $second
    for {set index 0} {$index < $fingers} {incr index} {
        lappend columns $net
        set net [expr {$net eq $output ? $second : $output}]
    }
    return [comparator::island nfet [dict get $sizes driver.wf] [dict get $sizes driver.l] $columns \
        [concat [lrepeat $fingers $on] [lrepeat $fingers $off]]]
}

proc cdac::alternating {kind width length fingers outer inner gate} {
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns [expr {$index % 2 ? $inner : $outer}]
    }
    return [comparator::island $kind $width $length $columns [lrepeat $fingers $gate]]
}

proc cdac::placed {island x} {
    dict set island x $x
    return $island
}

# The p side, in nm about the array centre: the sampling gate and its
# buffer at the left end of the band over the array, the drivers to the
# right of it, the control channel above the band and the side channel
# right of the array. The n side is its image turned about the centre.
proc cdac::geometry {} {
    variable band_gap
    variable strip
    variable strip_gap
    variable well_margin
    variable gate_gap
    variable side_gap
    variable zone
    variable riser_width
    variable riser_pitch
    variable track_width
    variable track_pitch
    variable rail_width
    variable rail_pitch
    variable ring_gap
    variable ring_width
    variable drop_width
    variable wire_width
    variable groups

    set sizes [read_sizes]
    set frame [array_frame]
    set right [dict get $frame right]
    set diffusion $comparator::diffusion

    # x plan of the band
    set band_left [expr {-$right - $side_gap}]
    set band_right [expr {$right + $side_gap}]
    set vinp_x [expr {$band_left + $riser_width / 2}]
    set gate_x [expr {$band_left + $riser_width + 200}]
    set gate_n [alternating nfet [dict get $sizes gate.wnf] [dict get $sizes gate.ln] \
        [dict get $sizes gate.nfingers] vinp topp track_p]
    set gate_p [alternating lvt [dict get $sizes gate.wpf] [dict get $sizes gate.lp] \
        [dict get $sizes gate.pfingers] vinp topp hold_p]
    set gate_width [expr {max([comparator::island_width $gate_n], [comparator::island_width $gate_p])}]
    set topp_x [expr {$gate_x + $gate_width + $riser_pitch / 2 + 100}]
    if {$topp_x + $riser_width / 2 + 500 > [dict get $frame track_left]} {
        error "the sampling gate reaches over the array's bottom-plate tracks"
    }
    set buffer_x [expr {$topp_x + $gate_gap}]
    set buffer_n [comparator::island nfet [dict get $sizes sample.wn] 150 {hold_p vss track_p} {sample hold_p}]
    set buffer_p [comparator::island pfet [dict get $sizes sample.wp] 150 {hold_p vdd track_p} {sample hold_p}]
    set buffer_width [comparator::island_width $buffer_n]
    set sample_x [comparator::gate_x [placed $buffer_n $buffer_x] 0]
    set hold_x [expr {$buffer_x + $buffer_width + $riser_pitch / 2 + 100}]
    set track_x [expr {$hold_x + $riser_pitch}]
    set driver_left [expr {$track_x + $riser_pitch + 200}]

    set risers [dict create vinp $vinp_x topp $topp_x sample $sample_x hold_p $hold_x track_p $track_x]
    set gate_rows [list \
        [row gate_n [list [placed $gate_n $gate_x] [placed $buffer_n $buffer_x]]] \
        [row gate_p [list [placed $gate_p $gate_x] [placed $buffer_p $buffer_x]]]]

    # drivers
    set fingers [dict get $sizes driver.fingers]
    set inverter_n [comparator::island nfet [dict get $sizes driver.inverter_wn] 150 {off vss on} {ctl off}]
    set switch_width [comparator::island_width [switch_island $sizes G on off r1 r2]]
    set inverter_width [comparator::island_width $inverter_n]
    set driver_width [expr {$switch_width + $comparator::island_gap + $inverter_width + 2 * $riser_width}]
    set pitch [expr {($band_right - $driver_left) / [llength $groups] / 10 * 10}]
    if {$pitch < $driver_width + $riser_pitch} {
        error "nine drivers of [expr {$driver_width / 1000.0}] um do not fit beside the sampling gate"
    }
    set switches {}
    set inverters_n {}
    set inverters_p {}
    set drivers {}
    foreach group $groups index [lsearch -all $groups *] {
        lassign [driver_nets $group] control first second
        set net p$group
        set x [expr {$driver_left + $index * $pitch}]
        set switch [placed [switch_island $sizes $net ${net}_on ${net}_off $first $second] $x]
        set inverter_x [expr {$x + $switch_width + $comparator::island_gap}]
        lappend switches $switch
        lappend inverters_n [placed [comparator::island nfet [dict get $sizes driver.inverter_wn] \
            [dict get $sizes driver.l] [list ${net}_off vss ${net}_on] [list $control ${net}_off]] $inverter_x]
        lappend inverters_p [placed [comparator::island pfet [dict get $sizes driver.inverter_wp] \
            [dict get $sizes driver.l] [list ${net}_off vdd ${net}_on] [list $control ${net}_off]] $inverter_x]
        set on_x [comparator::gate_x $switch 0]
        set off_x [comparator::gate_x $switch [expr {2 * $fingers - 1}]]
        set drop_x [comparator::column_x $switch $fingers]
        set control_x [comparator::gate_x [lindex $inverters_n end] 0]
        dict set risers ${net}_on $on_x
        dict set risers ${net}_off $off_x
        dict set risers $control $control_x
        dict set risers $net $drop_x
        lappend drivers [dict create group $group net $net control $control drop $drop_x \
            on $on_x off $off_x control_x $control_x edge [expr {$inverter_x + $inverter_width}]]
    }
    set term_x [expr {[dict get [lindex $drivers end] edge] + $riser_width}]

    # side channel: control lines, then the rails
    set side [expr {$right + $zone}]
    set verticals [dict create]
    foreach net {ctlp[4] ctlp[3] ctlp[2] ctlp[1] sample} index {0 1 2 3 4} {
        dict set verticals $net [expr {$side + $riser_width / 2 + $index * $riser_pitch}]
    }
    set rail_left [expr {$side + 5 * $riser_pitch}]
    set rails [dict create]
    foreach net {vrefn vrefp vdd} index {0 1 2} {
        dict set rails $net [expr {$rail_left + $rail_width / 2 + $index * $rail_pitch}]
    }
    set inner_x [expr {$rail_left + 2 * $rail_pitch + $rail_width + $ring_gap}]
    dict set risers vrefn [list $term_x [dict get $rails vrefn]]
    dict set risers vrefp [dict get $rails vrefp]

    set driver_rows [list [row drivers_n [concat $switches $inverters_n]] [row drivers_p $inverters_p]]

    # y plan of the band
    set strip_bottom [expr {[dict get $frame bus_top] + $band_gap}]
    set strip_top [expr {$strip_bottom + $strip}]
    set rows [dict create]
    set y [expr {$strip_top + $strip_gap}]
    foreach row [list [lindex $gate_rows 0] [lindex $driver_rows 0]] {
        set row [framed $row $risers]
        dict set row y $y
        dict set rows [dict get $row name] $row
    }
    set well_bottom [expr {$y + max([dict get $rows gate_n height], [dict get $rows drivers_n height])}]
    set tap_bottom [expr {$well_bottom + $well_margin}]
    set tap_top [expr {$tap_bottom + $strip}]
    set y [expr {$tap_top + $strip_gap}]
    foreach row [list [lindex $gate_rows 1] [lindex $driver_rows 1]] {
        set row [framed $row $risers]
        dict set row y $y
        dict set rows [dict get $row name] $row
    }
    set well_top [expr {$y + max([dict get $rows gate_p height], [dict get $rows drivers_p height])}]

    # control channel
    set channel [expr {$well_top + $ring_gap}]
    set channel_nets {ctlp[4] ctlp[3] ctlp[2] ctlp[1] sample ctln[4] ctln[3] ctln[2] ctln[1]}
    set levels [dict create]
    foreach net $channel_nets index [lsearch -all $channel_nets *] {
        dict set levels $net [expr {$channel + $track_pitch / 2 + $index * $track_pitch}]
    }
    set channel_top [expr {$channel + [llength $channel_nets] * $track_pitch}]
    set rail_levels [dict create]
    foreach net {vrefn vrefp vdd} index {0 1 2} {
        dict set rail_levels $net [expr {$channel + $rail_width / 2 + 100 + $index * $rail_pitch}]
    }
    set inner_y [expr {$channel_top + $ring_gap}]

    # everything drawn besides the rows
    set shapes {}
    set labels {}
    set inner [list [expr {-$inner_x}] [expr {-$inner_y}] $inner_x $inner_y]

    # substrate strip, which runs into the ring, and the tap strip of the well
    lappend shapes {*}[tap_strip p [expr {-$inner_x - 300}] $strip_bottom [expr {$inner_x + 300}] $strip_top]
    set well_left [expr {$gate_x - $well_margin}]
    set well_right [expr {$band_right - 200}]
    lappend shapes [shape nwell $well_left $well_bottom $well_right $well_top] \
        {*}[tap_strip n [expr {$well_left + $well_margin}] $tap_bottom [expr {$well_right - $well_margin}] $tap_top \
            [expr {[dict get $rails vdd] + $rail_width / 2}]] \
        {*}[stack [dict get $rails vdd] [expr {($tap_bottom + $tap_top) / 2}] metal1]

    # supply columns down to their strips
    set strap [expr {$comparator::strap / 2}]
    foreach name {gate_n drivers_n gate_p drivers_p} net {vss vss vdd vdd} \
            reach [list $strip_top $strip_top $tap_top $tap_top] {
        set row [dict get $rows $name]
        set bottom [expr {[dict get $row y] + [dict get $row diffusion_bottom]}]
        foreach island [dict get $row islands] {
            foreach column [lsearch -all -exact [dict get $island columns] $net] {
                set x [comparator::column_x $island $column]
                lappend shapes [shape metal1 [expr {$x - $strap}] [expr {$reach - 100}] [expr {$x + $strap}] \
                    [expr {$bottom + 200}]]
            }
        }
    }

    # risers between the rows and up to the channel
    set riser_half [expr {$riser_width / 2}]
    set n_rows [list [dict get $rows gate_n] [dict get $rows drivers_n]]
    set p_rows [list [dict get $rows gate_p] [dict get $rows drivers_p]]
    set ends [dict create]
    foreach row [concat $n_rows $p_rows] {
        foreach track [dict get $row tracks] {
            set net [dict get $track net]
            if {![dict exists $risers $net]} continue
            dict lappend ends $net [comparator::line_y $row $track]
        }
    }
    foreach net {sample ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctln[4] ctln[3] ctln[2] ctln[1]} {
        dict lappend ends $net [dict get $levels $net]
    }
    dict lappend ends ctln\[0\] [expr {$channel_top - 300}]
    set riser_shapes [dict create]
    foreach net {vinp topp sample hold_p track_p} {
        set ys [dict get $ends $net]
        set bottom [tcl::mathfunc::min {*}$ys]
        if {$net eq "topp"} {
            set bottom [expr {[dict get $frame top_bus] + $cap_array::top_bus_width / 2 + 250}]
        }
        set x [dict get $risers $net]
        dict set riser_shapes $net [shape metal3 [expr {$x - $riser_half}] [expr {$bottom - 250}] \
            [expr {$x + $riser_half}] [expr {[tcl::mathfunc::max {*}$ys] + 250}]]
    }
    foreach driver $drivers {
        dict with driver {}
        foreach name [list ${net}_on ${net}_off $control] x [list $on $off $control_x] {
            set ys [dict get $ends $name]
            dict set riser_shapes $name [shape metal3 [expr {$x - $riser_half}] [expr {[tcl::mathfunc::min {*}$ys] - 250}] \
                [expr {$x + $riser_half}] [expr {[tcl::mathfunc::max {*}$ys] + 250}]]
        }
    }
    dict for {net shape} $riser_shapes {
        lappend shapes $shape
    }
    foreach net [dict keys $levels] {
        if {[dict exists $risers $net]} {
            lappend shapes [square via2 [dict get $risers $net] [dict get $levels $net] 140]
        }
    }

    # top plate down the left of the bottom-plate tracks to the array's bus
    # The via sits high on the wire, as metal3 keeps 1.34 um from the
    # dummies' mim caps below.
    set topp_y [expr {[dict get $frame top_bus] + $cap_array::top_bus_width / 2}]
    set wire_half [expr {$wire_width / 2}]
    lappend shapes [square via3 $topp_x [expr {$topp_y + 300}] 160] \
        [shape metal4 [expr {$topp_x - 250}] [expr {$topp_y - $wire_half}] \
            [expr {[dict get $frame strip_left] + 200}] [expr {$topp_y + $wire_half + 250}]]

    # outputs down to their buses, and the termination bus to vrefn
    set drop_half [expr {$drop_width / 2}]
    set n_row [dict get $rows drivers_n]
    foreach driver $drivers {
        dict with driver {}
        set top [line_y $n_row $net below]
        set bus [bus_y $frame $group]
        lappend shapes {*}[stack $drop $top metal2] [square via3 $drop $bus 160] \
            [shape metal4 [expr {$drop - $drop_half}] [expr {$bus - $drop_half}] [expr {$drop + $drop_half}] \
                [expr {$top + $drop_half}]]
        lappend labels [list $net metal4 [shape metal4 [expr {$drop - $drop_half}] [expr {$bus + 300}] \
            [expr {$drop + $drop_half}] [expr {$bus + 700}]]]
        foreach name [list ${net}_on ${net}_off] {
            lassign [dict get $riser_shapes $name] - x1 y1 x2 y2
            lappend labels [list $name metal3 [list metal3 $x1 $y1 $x2 [expr {$y1 + 400}]]]
        }
    }
    set top [line_y $n_row vrefn below]
    set bus [bus_y $frame term]
    lappend shapes {*}[stack $term_x $top metal2] [square via3 $term_x $bus 160] \
        [shape metal4 [expr {$term_x - $drop_half}] [expr {$bus - $drop_half}] [expr {$term_x + $drop_half}] \
            [expr {$top + $drop_half}]]
    foreach net {vrefn vrefp} {
        lappend shapes {*}[stack [dict get $rails $net] [line_y $n_row $net below] metal2]
    }

    # channel lines: each control of an a driver runs right, down the side
    # channel and left again below the array to its b driver on the n side
    set half_track [expr {$track_width / 2}]
    foreach driver $drivers {
        dict with driver {}
        if {[string match ctlp* $control]} {
            set x $control_x
            set vertical [dict get $verticals $control]
            set level [dict get $levels $control]
            set low [expr {-[dict get $levels [partner $control]]}]
            set partner_x [expr {-[dict get [lindex $drivers [expr {[lsearch $groups $group] + 1}]] control_x]}]
            lappend shapes [shape metal2 [expr {$x - 200}] [expr {$level - $half_track}] [expr {$vertical + 200}] \
                    [expr {$level + $half_track}]] \
                [square via2 $vertical $level 140] [square via2 $vertical $low 140] \
                [shape metal3 [expr {$vertical - $riser_half}] [expr {$low - 250}] [expr {$vertical + $riser_half}] \
                    [expr {$level + 250}]] \
                [shape metal2 [expr {$partner_x - 200}] [expr {$low - $half_track}] [expr {$vertical + 200}] \
                    [expr {$low + $half_track}]]
            lappend labels [list $control metal2 [shape metal2 [expr {$vertical - 600}] [expr {$level - $half_track}] \
                [expr {$vertical - 200}] [expr {$level + $half_track}]]]
        }
    }
    set level [dict get $levels sample]
    set vertical [dict get $verticals sample]
    lappend shapes [shape metal2 [expr {$sample_x - 200}] [expr {$level - $half_track}] [expr {$vertical + 200}] \
            [expr {$level + $half_track}]] \
        [square via2 $vertical $level 140] [square via2 $vertical [expr {-$level}] 140] \
        [shape metal3 [expr {$vertical - $riser_half}] [expr {-$level - 250}] [expr {$vertical + $riser_half}] \
            [expr {$level + 250}]] \
        [shape metal2 [expr {-$sample_x - 200}] [expr {-$level - $half_track}] [expr {$vertical + 200}] \
            [expr {-$level + $half_track}]]

    # rails round the cell
    set rail_half [expr {$rail_width / 2}]
    foreach net {vrefn vrefp vdd} {
        set x [dict get $rails $net]
        set level [dict get $rail_levels $net]
        lappend shapes [shape metal4 [expr {-$x - $rail_half}] [expr {$level - $rail_half}] [expr {$x + $rail_half}] \
                [expr {$level + $rail_half}]] \
            [shape metal4 [expr {$x - $rail_half}] [expr {-$level - $rail_half}] [expr {$x + $rail_half}] \
                [expr {$level + $rail_half}]]
        lappend labels [list $net metal4 [shape metal4 [expr {$x - $rail_half}] -$rail_half [expr {$x + $rail_half}] \
            $rail_half]]
    }

    # array dummies to the ring
    set y [dict get $frame dummy_y]
    set x [expr {-$right - 500}]
    set ring_x [expr {-$inner_x - $ring_width / 2}]
    lappend shapes [shape metal3 [expr {-$right - 800}] [expr {$y - 300}] [expr {-$right + 200}] [expr {$y + 300}]] \
        [square via2 $x $y 140] [shape metal2 [expr {$ring_x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]] \
        [square via1 $ring_x $y 130]

    # the lvt nfets take the marking over their channels
    set row [dict get $rows gate_n]
    set bottom [expr {[dict get $row y] + [dict get $row diffusion_bottom]}]
    set island [lindex [dict get $row islands] 0]
    foreach gate [lsearch -all [dict get $island gates] *] {
        lassign [comparator::channel $island $gate] left right_edge
        lappend shapes [shape nmoslvt $left $bottom $right_edge [expr {$bottom + [dict get $island width]}]]
    }

    # labels of the gate and the controls
    foreach net {vinp topp hold_p track_p sample} {
        lassign [dict get $riser_shapes $net] - x1 y1 x2 y2
        if {$net eq "sample"} {
            set y1 [expr {$y2 - 400}]
        }
        lappend labels [list $net metal3 [list metal3 $x1 $y1 $x2 [expr {$y1 + 400}]]]
    }
    lassign [dict get $riser_shapes ctln\[0\]] - x1 y1 x2 y2
    lappend labels [list ctln\[0\] metal3 [list metal3 $x1 [expr {$y2 - 400}] $x2 $y2]]

    return [dict create rows $rows risers $risers shapes $shapes labels $labels inner $inner \
        frame $frame drivers $drivers]
}

# the rows as shapes; comparator::draw_row paints through guard_ring::rect,
# which is caught here so that the n side can be painted as the image
proc cdac::row_shapes {geometry} {
    variable caught
    set caught {}
    rename ::guard_ring::rect ::guard_ring::painted_rect
    proc ::guard_ring::rect {layer x1 y1 x2 y2} {
        lappend ::cdac::caught [::cdac::shape $layer $x1 $y1 $x2 $y2]
    }
    set risers [dict create]
    dict for {net x} [dict get $geometry risers] {
        dict set risers $net $x
    }
    set failed [catch {
        dict for {name row} [dict get $geometry rows] {
            comparator::draw_row $row $risers {}
        }
    } message options]
    rename ::guard_ring::rect ""
    rename ::guard_ring::painted_rect ::guard_ring::rect
    if {$failed} {
        return -options $options $message
    }
    return $caught
}

# the p side's shapes and their images
proc cdac::all_shapes {geometry} {
    set half [concat [row_shapes $geometry] [dict get $geometry shapes]]
    return [concat $half [lmap shape $half {turned $shape}]]
}

proc cdac::all_labels {geometry} {
    set labels {}
    foreach label [dict get $geometry labels] {
        lassign $label net layer shape
        lappend labels [list $net $layer $shape]
        set other [partner $net]
        if {$other ne $net} {
            lappend labels [list $other $layer [turned $shape]]
        }
    }
    return $labels
}

proc cdac::outer {geometry} {
    variable ring_width
    lassign [dict get $geometry inner] x1 y1 x2 y2
    return [list [expr {$x1 - $ring_width}] [expr {$y1 - $ring_width}] [expr {$x2 + $ring_width}] [expr {$y2 + $ring_width}]]
}

proc cdac::draw {geometry} {
    variable layer_order
    variable ports
    variable ring_width
    set shapes [all_shapes $geometry]
    foreach layer $layer_order {
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                guard_ring::rect {*}$shape
            }
        }
    }
    comparator::draw_instance cap_array 0 0

    lassign [dict get $geometry inner] x1 y1 x2 y2
    guard_ring::draw {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 1000.0}}] [expr {$ring_width / 1000.0}]

    foreach label [all_labels $geometry] {
        lassign $label net layer shape
        lassign $shape - a1 b1 a2 b2
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            guard_ring::label_port $net [expr {$index + 1}] [expr {$a1 / 1000.0}] [expr {$b1 / 1000.0}] \
                [expr {$a2 / 1000.0}] [expr {$b2 / 1000.0}] $layer
        } else {
            box values [guard_ring::um $a1] [guard_ring::um $b1] [guard_ring::um $a2] [guard_ring::um $b2]
            label $net c $layer
        }
    }
    lassign [outer $geometry] left bottom
    guard_ring::label_port vss [expr {[lsearch -exact $ports vss] + 1}] [expr {$left / 1000.0}] -0.2 \
        [expr {($left + $ring_width) / 1000.0}] 0.2
}

# layout check plan

proc cdac::plan {} {
    set geometry [geometry]
    set array [cap_array::plan]
    return [dict create dummies [dict get $array dummies] \
        rings [list [dict create layers {psubdiff psubdiffcont} outer [outer $geometry] \
            inner [dict get $geometry inner]]]]
}

proc cdac::build {} {
    set geometry [geometry]
    # Loaded before build/mag joins the search path, so that an older build
    # is not read back and painted over.
    load cdac
    addpath build/mag
    draw $geometry

    guard_ring::check_drc cdac
    guard_ring::write_views cdac

    lassign [outer $geometry] left bottom right top
    set width [expr {($right - $left) / 1000.0}]
    set height [expr {($top - $bottom) / 1000.0}]
    puts [format "cdac: %.3f um by %.3f um, %.0f um2" $width $height [expr {$width * $height}]]
}

if {[file normalize [info script]] eq [file normalize [lindex $::argv end]]} {
    if {[catch {cdac::build} message]} {
        puts stderr "cdac: $message"
        exit 1
    }
    quit -noprompt
}
