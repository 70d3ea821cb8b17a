namespace eval check_layout {
    variable here [file dirname [file normalize [info script]]]
    variable cells {guard_ring pair_cc cap_array mirror_p comparator cdac}
    variable margin 1000
}

proc check_layout::fail {message} {
    return -code error -errorcode CHECK_LAYOUT $message
}

# geometry, in nm

# paint of a flattened .mag as lists of rectangles per type
proc check_layout::read_mag {path scale} {
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set tiles [dict create]
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        switch -- $section {
            "" {
                if {![regexp {^(magic|tech |magscale |timestamp )} $line]} {
                    fail "$path:$number: unparsed line: $line"
                }
            }
            checkpaint - labels - properties - end {}
            default {
                set words [regexp -all -inline {\S+} $line]
                if {[lindex $words 0] ne "rect" || [llength $words] != 5} {
                    fail "$path:$number: unparsed line in $section: $line"
                }
                set rect {}
                foreach value [lrange $words 1 end] {
                    if {![string is integer -strict $value]} {
                        fail "$path:$number: unparsed line in $section: $line"
                    }
                    lappend rect [expr {$value * $scale}]
                }
                dict lappend tiles $section $rect
            }
        }
    }
    if {$section ne "end"} {
        fail "$path ends before << end >>"
    }
    return $tiles
}

proc check_layout::layer_tiles {tiles layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $tiles $layer]} {
            lappend found {*}[dict get $tiles $layer]
        }
    }
    return $found
}

# empty when the rectangle is filled by exactly one unit of its own size
proc check_layout::dummy_problem {tiles layers rect} {
    lassign $rect x1 y1 x2 y2
    set area 0
    set larger 0
    foreach tile [layer_tiles $tiles $layers] {
        lassign $tile a1 b1 a2 b2
        if {$a1 > $x2 || $a2 < $x1 || $b1 > $y2 || $b2 < $y1} continue
        set width [expr {min($a2, $x2) - max($a1, $x1)}]
        set height [expr {min($b2, $y2) - max($b1, $y1)}]
        if {$width > 0 && $height > 0} {
            set area [expr {$area + $width * $height}]
        }
        if {($width > 0 || $height > 0) && ($a1 < $x1 || $a2 > $x2 || $b1 < $y1 || $b2 > $y2)} {
            set larger 1
        }
    }
    set wanted [expr {($x2 - $x1) * ($y2 - $y1)}]
    if {$area == 0} {
        return "nothing drawn"
    }
    if {$area < $wanted} {
        return [format "%.0f %% of the unit drawn" [expr {100.0 * $area / $wanted}]]
    }
    if {$larger} {
        return "the unit there is larger than planned"
    }
    return ""
}

# The ring is closed when the space outside it cannot reach the inner box
# without crossing tap. Space is flooded with diagonal steps too, so that two
# tap tiles meeting at a corner only count as open.
proc check_layout::ring_problem {tiles layers outer inner margin} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    if {!($ox1 < $ix1 && $oy1 < $iy1 && $ix2 < $ox2 && $iy2 < $oy2)} {
        fail "ring plan: the inner box does not lie inside the outer box"
    }
    set rx1 [expr {$ox1 - $margin}]
    set ry1 [expr {$oy1 - $margin}]
    set rx2 [expr {$ox2 + $margin}]
    set ry2 [expr {$oy2 + $margin}]

    set walls {}
    set xs [list $rx1 $rx2 $ix1 $ix2 $ox1 $ox2]
    set ys [list $ry1 $ry2 $iy1 $iy2 $oy1 $oy2]
    foreach tile [layer_tiles $tiles $layers] {
        lassign $tile a1 b1 a2 b2
        set a1 [expr {max($a1, $rx1)}]
        set b1 [expr {max($b1, $ry1)}]
        set a2 [expr {min($a2, $rx2)}]
        set b2 [expr {min($b2, $ry2)}]
        if {$a1 >= $a2 || $b1 >= $b2} continue
        lappend walls [list $a1 $b1 $a2 $b2]
        lappend xs $a1 $a2
        lappend ys $b1 $b2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set index_x [dict create]
    set index_y [dict create]
    set k 0
    foreach x $xs { dict set index_x $x $k; incr k }
    set k 0
    foreach y $ys { dict set index_y $y $k; incr k }

    set wall [dict create]
    foreach tile $walls {
        lassign $tile a1 b1 a2 b2
        for {set i [dict get $index_x $a1]} {$i < [dict get $index_x $a2]} {incr i} {
            for {set j [dict get $index_y $b1]} {$j < [dict get $index_y $b2]} {incr j} {
                dict set wall $i,$j 1
            }
        }
    }

    # flood from the edge of the region
    set queue {}
    set seen [dict create]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
                if {![dict exists $wall $i,$j]} {
                    dict set seen $i,$j 1
                    lappend queue [list $i $j]
                }
            }
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} continue
            if {[dict exists $seen $a,$b] || [dict exists $wall $a,$b]} continue
            dict set seen $a,$b 1
            lappend queue [list $a $b]
        }
    }

    # the reached space inside the outer box marks the gap
    set inside 0
    set gap {}
    foreach cell $queue {
        lassign $cell i j
        set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
        if {$x > $ix1 && $x < $ix2 && $y > $iy1 && $y < $iy2} {
            set inside 1
        } elseif {$x > $ox1 && $x < $ox2 && $y > $oy1 && $y < $oy2} {
            set box [list [lindex $xs $i] [lindex $ys $j] [lindex $xs [expr {$i + 1}]] [lindex $ys [expr {$j + 1}]]]
            if {$gap eq ""} {
                set gap $box
            } else {
                lassign $gap g1 h1 g2 h2
                set gap [list [expr {min($g1, [lindex $box 0])}] [expr {min($h1, [lindex $box 1])}] \
                    [expr {max($g2, [lindex $box 2])}] [expr {max($h2, [lindex $box 3])}]]
            }
        }
    }
    if {!$inside} {
        return ""
    }
    if {$gap eq ""} {
        set gap $outer
    }
    return [format "near %.3f %.3f to %.3f %.3f um" {*}[lmap value $gap {expr {$value / 1000.0}}]]
}

proc check_layout::findings {cell plan tiles} {
    variable margin
    set found {}
    foreach dummy [dict get $plan dummies] {
        set layers [expr {[dict exists $dummy layers] ? [dict get $dummy layers] : [dict get $dummy layer]}]
        set problem [dummy_problem $tiles $layers [dict get $dummy rect]]
        if {$problem ne ""} {
            lappend found "$cell: dummy missing at [dict get $dummy where] ($problem)"
        }
    }
    foreach ring [dict get $plan rings] {
        set problem [ring_problem $tiles [dict get $ring layers] [dict get $ring outer] [dict get $ring inner] $margin]
        if {$problem ne ""} {
            lappend found "$cell: guard ring open $problem"
        }
    }
    return $found
}

# magic

proc check_layout::flat_copy {cell gds dir} {
    if {![file readable $gds]} {
        fail "$gds cannot be read"
    }
    file mkdir $dir
    if {[catch {gds read $gds} message]} {
        fail "$gds: $message"
    }
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "$gds holds no cell $cell"
    }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    set path [file join $dir ${cell}_flat.mag]
    file delete $path
    save [file rootname $path]
    return $path
}

proc check_layout::check_cell {cell gds dir} {
    variable here
    set generator [file join $here $cell.tcl]
    if {![file readable $generator]} {
        fail "no generator $generator for $cell"
    }
    namespace eval :: [list source $generator]
    set plan [${cell}::plan]
    set scale [expr {round(1000.0 * [cif scale out])}]
    set tiles [read_mag [flat_copy $cell $gds $dir] $scale]
    return [list $plan [findings $cell $plan $tiles]]
}

# cells and layouts from CHECK_LAYOUT ("cell=path ..."), else every cell
proc check_layout::main {} {
    variable cells
    foreach command {gds cif flatten} {
        if {[info commands $command] eq ""} {
            fail "Magic's $command command is missing, run the check inside Magic"
        }
    }
    set jobs {}
    if {[info exists ::env(CHECK_LAYOUT)] && [string trim $::env(CHECK_LAYOUT)] ne ""} {
        foreach job $::env(CHECK_LAYOUT) {
            if {![regexp {^([a-z_0-9]+)=(.+)$} $job -> cell gds]} {
                fail "CHECK_LAYOUT: unparsed entry $job"
            }
            lappend jobs $cell $gds
        }
    } else {
        foreach cell $cells {
            lappend jobs $cell build/gds/$cell.gds
        }
    }
    set bad 0
    foreach {cell gds} $jobs {
        if {[catch {check_cell $cell $gds build/check_layout} result]} {
            puts "$cell: cannot be checked: $result"
            incr bad
            continue
        }
        lassign $result plan found
        foreach line $found {
            puts $line
        }
        if {[llength $found]} {
            incr bad
        } else {
            puts [format "%s: %d dummies and %d rings as planned" $cell \
                [llength [dict get $plan dummies]] [llength [dict get $plan rings]]]
        }
    }
    puts "check-layout: [expr {[llength $jobs] / 2 - $bad}] of [expr {[llength $jobs] / 2}] cells pass"
    return $bad
}

# run as Magic's script, or by mistake from tclsh, where main fails
set check_layout::main_script [file normalize [info script]]
if {$check_layout::main_script eq [file normalize [lindex $::argv end]]
        || ([info exists ::argv0] && $check_layout::main_script eq [file normalize $::argv0])} {
    if {[catch {check_layout::main} bad]} {
        puts "check-layout: $bad"
        exit 1
    }
    if {$bad} {
        exit 1
    }
    quit -noprompt
}
