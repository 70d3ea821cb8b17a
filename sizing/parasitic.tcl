# Junctions and wiring of the sizing's comparator decks.
#
# The committed netlists are the schematics that LVS compares, so they carry
# w and l only. The netlists that the sizing writes into each run folder get
# the drain and source junctions that the layout generators draw, and a
# capacitance from every internal node to vss for its wiring, so that the
# candidates are ranked on what the layout keeps.

namespace eval size {
    # width of a diffusion contact column, in um: the rows of
    # layout/comparator.tcl, pair_cc and mirror_p, and the latch block
    variable row_column 0.42
    variable latch_column 0.29

    # Wiring of each internal node of the comparator, in F, from the
    # extracted cell (tclsh sizing/parasitic.tcl compares the two): every
    # coupling of the node's wires to other nets, counted as if to vss.
    variable node_wiring {
        da 20.3e-15 db 20.3e-15 s 27.1e-15 nb 21.9e-15 lt 7.7e-15
        xa 4.9e-15 xb 4.9e-15 la 5.2e-15 lb 5.2e-15 ba 1.2e-15 bb 1.2e-15
        clkb 5.9e-15 d1 11.4e-15 d2 12.3e-15 d3 12.2e-15 e1 5.7e-15 eq 18.6e-15
    }

    # largest relative difference of a node's wiring from the extraction
    variable wiring_tolerance 0.30
}

# The generators' finger rule. A row of fingers lies on one diffusion, finger
# g between columns g and g + 1. A column of width c under fingers of width w
# has area w c and perimeter 2 (w + c), which go in equal parts to the
# fingers beside it: an inner column is shared by two fingers, a column at a
# row end belongs to one. Returns the net, area and perimeter of the finger's
# left and then its right column share.
proc size::finger_share {columns finger width column} {
    set count [llength $columns]
    if {$count < 2} {
        fail "a row needs at least two columns, not $count"
    }
    if {![string is integer -strict $finger] || $finger < 0 || $finger > $count - 2} {
        fail "a row of [expr {$count - 1}] fingers has no finger $finger"
    }
    foreach value [list $width $column] {
        if {![string is double -strict $value] || $value <= 0.0} {
            fail "finger width and column width must be positive, not $width and $column"
        }
    }
    set share {}
    foreach index [list $finger [expr {$finger + 1}]] {
        set sharers [expr {$index == 0 || $index == $count - 1 ? 1.0 : 2.0}]
        lappend share [lindex $columns $index] [expr {$width * $column / $sharers}] \
            [expr {2.0 * ($width + $column) / $sharers}]
    }
    return $share
}

# junction area and perimeter of each net of a row, in um2 and um
proc size::net_junctions {columns width column} {
    set totals [dict create]
    for {set finger 0} {$finger < [llength $columns] - 1} {incr finger} {
        foreach {net area perimeter} [finger_share $columns $finger $width $column] {
            if {![dict exists $totals $net]} {
                dict set totals $net {0.0 0.0}
            }
            lassign [dict get $totals $net] a p
            dict set totals $net [list [expr {$a + $area}] [expr {$p + $perimeter}]]
        }
    }
    return $totals
}

# Rows of layout/comparator.tcl, pair_cc and mirror_p as
# {cell column {nets of the columns} {instance of each finger}}. A dummy
# finger names its dummy instance; an instance drawn as several fingers, such
# as half the clock inverter on each side of the latch, is named at each.
proc size::comparator_rows {sizes pair_fingers mirror_fingers} {
    variable row_column
    variable latch_column
    set rows {}

    # tail: two-finger units on s, a dummy at each end; the bias diode beside
    set units [expr {[dict get $sizes tail.fingers] / 2}]
    set columns {vss vss}
    set fingers {xtaild1}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend columns s vss
        lappend fingers xtail[expr {2 * $unit + 1}] xtail[expr {2 * $unit + 2}]
    }
    lappend columns vss
    lappend fingers xtaild2
    lappend rows [list comparator $row_column $columns $fingers]
    set columns {vss}
    set fingers {}
    for {set finger 1} {$finger <= [dict get $sizes bias.fingers]} {incr finger} {
        lappend columns [lindex {nb vss} [expr {($finger - 1) % 2}]]
        lappend fingers xbias$finger
    }
    lappend rows [list comparator $row_column $columns $fingers]

    # loads: A units left, B units right, drains on da and db
    set half [expr {[dict get $sizes load.fingers] / 2}]
    set columns {vdd vdd}
    set fingers {xloadd1}
    foreach side {a b} drain {da db} {
        for {set unit 0} {$unit < $half} {incr unit} {
            lappend columns $drain vdd
            lappend fingers xload$side[expr {2 * $unit + 1}] xload$side[expr {2 * $unit + 2}]
        }
    }
    lappend columns vdd
    lappend fingers xloadd2
    lappend rows [list comparator $row_column $columns $fingers]

    # equaliser: fingers alternate da and db
    set columns {da}
    set fingers {}
    for {set finger 1} {$finger <= [dict get $sizes equal.fingers]} {incr finger} {
        lappend columns [lindex {db da} [expr {($finger - 1) % 2}]]
        lappend fingers xequal$finger
    }
    lappend rows [list comparator $row_column $columns $fingers]

    # delay chain and nor
    foreach type {p n} supply {vdd vss} {
        lappend rows [list comparator $row_column [list d1 $supply d2] [list xdelay1$type xdelay2$type]] \
            [list comparator $row_column [list $supply d3] [list xdelay3$type]]
    }
    lappend rows [list comparator $row_column {vdd e1 eq e1 vdd} {xnor1p xnor2p xnor2p xnor1p}] \
        [list comparator $row_column {eq vss eq} {xnor1n xnor2n}]

    # latch input row: dummy, A fingers, B fingers, dummy, lt at the axis
    set fingers [dict get $sizes latch.fingers]
    set columns {vdd}
    set names {xlatchd1}
    for {set finger $fingers} {$finger >= 1} {incr finger -1} {
        lappend columns [expr {$finger % 2 ? "xa" : "lt"}]
        lappend names xlatcha$finger
    }
    lappend columns lt
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend columns [expr {$finger % 2 ? "xb" : "lt"}]
        lappend names xlatchb$finger
    }
    lappend columns vdd
    lappend names xlatchd2
    lappend rows [list comparator $latch_column $columns $names]

    # Each side of the latch block: the cross pair and the regeneration pair
    # as two fingers each with row-end dummies, the tail over the resets on
    # the same clkb fingers, the buffers and half the clock inverter.
    foreach side {a b} x {xa xb} l {la lb} {
        lappend rows \
            [list comparator $latch_column [list vdd $x $l $x vdd] \
                [list xcrossd${side}1 xcross$side xcross$side xcrossd${side}2]] \
            [list comparator $latch_column [list vss vss $l vss vss] \
                [list xregend${side}1 xregen$side xregen$side xregend${side}2]] \
            [list comparator $latch_column {vdd lt vdd} [list xltail[expr {$side eq "a" ? 1 : 2}] \
                xltail[expr {$side eq "a" ? 1 : 2}]]] \
            [list comparator $latch_column [list $x vss $l] [list xreset${side}1 xreset${side}2]] \
            [list comparator $latch_column [list vdd b$side] [list xbuffer${side}1p]] \
            [list comparator $latch_column [list vss b$side] [list xbuffer${side}1n]] \
            [list comparator $latch_column [list vdd [expr {$side eq "a" ? "outp" : "outn"}]] [list xbuffer${side}2p]] \
            [list comparator $latch_column [list vss [expr {$side eq "a" ? "outp" : "outn"}]] [list xbuffer${side}2n]] \
            [list comparator $latch_column {vdd clkb} {xclockp}] \
            [list comparator $latch_column {vss clkb} {xclockn}]
    }

    # pair_cc: two rows of ABBA units between a dummy at each end
    set per_row [expr {$pair_fingers / 2}]
    if {$per_row % 4 != 0} {
        fail "pair_cc has $pair_fingers fingers per side, not a whole number of ABBA units per row"
    }
    set next [dict create a 1 b 1]
    set dummy 1
    foreach row {upper lower} {
        set columns {vss s}
        set names [list xd$dummy]
        incr dummy
        foreach letter [split [string repeat abba [expr {$per_row / 4}]] ""] {
            lappend columns d$letter s
            foreach k {1 2} {
                lappend names x$letter[dict get $next $letter]
                dict incr next $letter
            }
        }
        lappend columns vss
        lappend names xd$dummy
        incr dummy
        lappend rows [list pair_cc $row_column $columns $names]
    }

    # mirror_p: one row of ABBA units between sources on vdd, a dummy at
    # each end
    if {$mirror_fingers % 4 != 0} {
        fail "mirror_p has $mirror_fingers fingers per device, not a whole number of ABBA units"
    }
    set columns {vdd vdd}
    set names {xd1}
    set next [dict create a 1 b 1]
    foreach letter [split [string repeat abba [expr {$mirror_fingers / 4}]] ""] {
        lappend columns [dict get {a ibias b out} $letter] vdd
        foreach k {1 2} {
            lappend names x$letter[dict get $next $letter]
            dict incr next $letter
        }
    }
    lappend columns vdd
    lappend names xd2
    lappend rows [list mirror_p $row_column $columns $names]
    return $rows
}

# The netlist text of one cell with ad, as, pd and ps on every instance,
# summed over its fingers in the rows. The finger width is the instance's w
# over its finger count. An instance that no row draws, or a row's instance
# that the netlist lacks, fails.
proc size::add_junctions {text cell rows} {
    set counts [dict create]
    foreach row $rows {
        lassign $row row_cell column columns names
        if {$row_cell ne $cell} continue
        foreach name $names {
            dict incr counts $name
        }
    }
    set instances [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(x\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__\S+\s.*\mw=(\S+)} $line -> name drain source w]} {
            dict set instances $name [dict create drain $drain source $source w $w ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
    }
    dict for {name count} $counts {
        if {![dict exists $instances $name]} {
            fail "$cell: the rows draw $name, which the netlist lacks"
        }
    }
    dict for {name instance} $instances {
        if {![dict exists $counts $name]} {
            fail "$cell: $name is in no row of the finger rule"
        }
    }
    foreach row $rows {
        lassign $row row_cell column columns names
        if {$row_cell ne $cell} continue
        if {[llength $names] != [llength $columns] - 1} {
            fail "$cell: a row of [llength $columns] columns names [llength $names] fingers"
        }
        foreach name $names finger [lsearch -all $names *] {
            set instance [dict get $instances $name]
            set width [expr {[dict get $instance w] / double([dict get $counts $name])}]
            lassign [finger_share $columns $finger $width $column] left left_area left_perimeter \
                right right_area right_perimeter
            set drain [dict get $instance drain]
            set source [dict get $instance source]
            if {$left eq $drain && $right eq $source} {
                set terminals {d s}
            } elseif {$left eq $source && $right eq $drain} {
                set terminals {s d}
            } else {
                fail "$cell: $name has drain $drain and source $source, but its finger lies between $left and $right"
            }
            foreach terminal $terminals area [list $left_area $right_area] \
                    perimeter [list $left_perimeter $right_perimeter] {
                dict set instances $name a$terminal [expr {[dict get $instances $name a$terminal] + $area}]
                dict set instances $name p$terminal [expr {[dict get $instances $name p$terminal] + $perimeter}]
            }
        }
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(x\S+)\s} $line -> name] && [dict exists $instances $name]} {
            set instance [dict get $instances $name]
            append line [format " ad=%.6g as=%.6g pd=%.6g ps=%.6g" [dict get $instance ad] [dict get $instance as] \
                [dict get $instance pd] [dict get $instance ps]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# a capacitor to vss for the wiring of each internal node, inside the
# comparator's subcircuit
proc size::add_wiring {text wiring} {
    set lines {}
    set added 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.ends} $line] && !$added} {
            lappend lines "* wiring of each internal node, from the sizing's table"
            dict for {node value} $wiring {
                if {![string is double -strict $value] || $value < 0.0} {
                    fail "wiring of $node is not a capacitance: $value"
                }
                lappend lines [format "cwire_%s %s vss %.4g" $node $node $value]
            }
            set added 1
        }
        lappend lines $line
    }
    if {!$added} {
        fail "the comparator netlist has no .ends for its wiring"
    }
    return [join $lines \n]
}
