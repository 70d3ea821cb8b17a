source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval mirror_p {
    # fixed geometry in nm
    variable diffusion 420
    variable contact 170
    variable endcap 150
    variable strap 260
    variable line_width 300
    variable line_gap 1100
    variable line_pitch 600
    variable bar_gap 250
    variable bar_height 330
    variable ring_gap 500
    variable ring_width 600
}

proc mirror_p::read_sizes {} {
    lassign [guard_ring::sizes {mirror.wf mirror.l mirror.fingers mirror.ratio}] wf l fingers ratio
    if {![string is integer -strict $fingers] || $fingers < 4 || $fingers % 4 != 0} {
        error "sizes(mirror.fingers) must be a positive multiple of 4, not $fingers"
    }
    if {$ratio != 1} {
        error "sizes(mirror.ratio) is $ratio, the row interleaves equal devices only"
    }
    set width [guard_ring::nm $wf]
    set length [guard_ring::nm $l]
    if {$width < 420} {
        error "finger width $wf um is under the 0.42 um minimum"
    }
    if {$length < 150} {
        error "gate length $l um is under the 0.15 um minimum"
    }
    return [list $width $length $fingers]
}

# Every position of the row, used by the drawing and by the plan alike.
# Column c holds the diffusion contact at x = first + c * pitch, gate g lies
# between columns g and g + 1, and gates 0 and the last are the dummies.
proc mirror_p::geometry {width length fingers} {
    variable diffusion
    variable endcap
    variable line_gap
    variable line_pitch
    variable line_width
    variable bar_gap
    variable bar_height
    variable ring_gap
    variable ring_width

    set pitch [expr {$length + $diffusion}]
    set gates [expr {2 * $fingers + 2}]
    set first [expr {-$gates / 2 * $pitch}]
    set edge [expr {$gates / 2 * $pitch + $diffusion / 2}]
    set pattern [string repeat ABBA [expr {$fingers / 4}]]

    # columns: outer dummy sides and sources on vdd, unit drains in between
    set columns {}
    for {set column 0} {$column <= $gates} {incr column} {
        if {$column == 0 || $column == $gates || $column % 2 == 1} {
            set net vdd
        } else {
            set net [string map {A ibias B out} [string index $pattern [expr {($column - 2) / 2}]]]
        }
        lappend columns [list [expr {$first + $column * $pitch}] $net]
    }
    set channels {}
    for {set gate 0} {$gate < $gates} {incr gate} {
        set left [expr {$first + $gate * $pitch + $diffusion / 2}]
        lappend channels [list $left [expr {$left + $length}]]
    }

    # levels, with the diffusion from 0 to width
    set bar_bottom [expr {$width + $bar_gap}]
    set bar_top [expr {$bar_bottom + $bar_height}]
    set pad_top [expr {-$bar_gap}]
    set pad_bottom [expr {$pad_top - $bar_height}]
    set near [expr {$width + $line_gap}]
    set far [expr {$near + $line_pitch}]

    set inner [list [expr {-$edge - $ring_gap}] [expr {$pad_bottom - $ring_gap}] \
        [expr {$edge + $ring_gap}] [expr {$far + $line_width / 2 + $ring_gap}]]
    lassign $inner x1 y1 x2 y2
    set outer [list [expr {$x1 - $ring_width}] [expr {$y1 - $ring_width}] \
        [expr {$x2 + $ring_width}] [expr {$y2 + $ring_width}]]

    return [dict create width $width length $length fingers $fingers pitch $pitch gates $gates \
        edge $edge pattern $pattern columns $columns channels $channels \
        bar_bottom $bar_bottom bar_top $bar_top pad_bottom $pad_bottom pad_top $pad_top \
        lines [dict create out $near ibias $far] inner $inner outer $outer]
}

proc mirror_p::plan {} {
    set geometry [geometry {*}[read_sizes]]
    dict with geometry {}
    set dummies {}
    foreach {gate where} [list 0 "row left end" [expr {$gates - 1}] "row right end"] {
        lassign [lindex $channels $gate] x1 x2
        lappend dummies [dict create layer pmos rect [list $x1 0 $x2 $width] where $where]
    }
    set rings [list [dict create layers {nsubdiff nsubdiffcont} outer $outer inner $inner]]
    return [dict create dummies $dummies rings $rings]
}

proc mirror_p::box {layer x y half_width y1 y2} {
    guard_ring::rect $layer [expr {$x - $half_width}] $y1 [expr {$x + $half_width}] $y2
}

proc mirror_p::via {layer x y size} {
    set half [expr {$size / 2}]
    guard_ring::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mirror_p::label_port {name index layer x y} {
    set x [expr {$x / 1000.0}]
    set y [expr {$y / 1000.0}]
    guard_ring::label_port $name $index [expr {$x - 0.1}] [expr {$y - 0.1}] \
        [expr {$x + 0.1}] [expr {$y + 0.1}] $layer
}

proc mirror_p::draw {geometry} {
    variable contact
    variable endcap
    variable strap
    variable line_width
    variable ring_width
    dict with geometry {}

    set half_contact [expr {$contact / 2}]
    set half_strap [expr {$strap / 2}]
    set half_line [expr {$line_width / 2}]
    set contact_bottom 100
    set contact_top [expr {$width - 100}]
    set strap_bottom [expr {$contact_bottom - 60}]
    set strap_top [expr {$contact_top + 60}]
    lassign $inner ring_left ring_bottom ring_right ring_top
    set ring_metal [expr {$ring_bottom - $ring_width / 2}]

    # diffusion and contact columns, the vdd ones running down into the ring
    guard_ring::rect pdiff [expr {-$edge}] 0 $edge $width
    foreach column $columns {
        lassign $column x net
        box pdc $x 0 $half_contact $contact_bottom $contact_top
        box mcon $x 0 $half_contact $contact_bottom $contact_top
        box locali $x 0 $half_contact [expr {$contact_bottom - 80}] [expr {$contact_top + 80}]
        if {$net eq "vdd"} {
            box metal1 $x 0 $half_strap $ring_metal $strap_top
        } else {
            set line [dict get $lines $net]
            box metal1 $x 0 $half_strap $strap_bottom [expr {$line + 160}]
            via via1 $x $line 260
        }
    }

    # gate fingers, the active ones joined by a poly bar above the row
    set dummy_channels [list [lindex $channels 0] [lindex $channels end]]
    foreach channel [lrange $channels 1 end-1] {
        lassign $channel left right
        guard_ring::rect poly $left [expr {-$endcap}] $right $bar_bottom
    }
    lassign [lindex $channels 1] bar_left
    lassign [lindex $channels end-1] - bar_right
    guard_ring::rect poly $bar_left $bar_bottom $bar_right $bar_top

    # gate contacts over the inner source columns
    set gate_contact_bottom [expr {$bar_bottom + 80}]
    set gate_contact_top [expr {$gate_contact_bottom + $contact}]
    set line [dict get $lines ibias]
    for {set column 3} {$column < $gates - 2} {incr column 2} {
        set x [lindex $columns $column 0]
        box pc $x 0 $half_contact $gate_contact_bottom $gate_contact_top
        box mcon $x 0 $half_contact $gate_contact_bottom $gate_contact_top
        box locali $x 0 165 [expr {$bar_bottom + 60}] [expr {$bar_top - 60}]
        box metal1 $x 0 $half_strap [expr {$gate_contact_bottom - 60}] [expr {$line + 160}]
        via via1 $x $line 260
    }

    # dummy gates end below the row in a contact pad on vdd
    foreach channel $dummy_channels {
        lassign $channel left right
        set x [expr {($left + $right) / 10 * 5}]
        guard_ring::rect poly $left [expr {-$endcap}] $right [expr {$width + $endcap}]
        guard_ring::rect poly [expr {min($left, $x - 165)}] $pad_bottom [expr {max($right, $x + 165)}] [expr {-$endcap}]
        set bottom [expr {$pad_bottom + 80}]
        box pc $x 0 $half_contact $bottom [expr {$bottom + $contact}]
        box mcon $x 0 $half_contact $bottom [expr {$bottom + $contact}]
        box locali $x 0 165 [expr {$pad_bottom + 60}] [expr {$pad_top - 60}]
        box metal1 $x 0 $half_strap $ring_metal [expr {$bottom + $contact + 60}]
    }

    # lines
    dict for {net line} $lines {
        guard_ring::rect metal2 [expr {-$edge}] [expr {$line - $half_line}] $edge [expr {$line + $half_line}]
    }

    # ring and well
    set drawn [guard_ring::draw {*}[lmap value $inner {expr {$value / 1000.0}}] \
        [expr {$ring_width / 1000.0}] n]
    if {$drawn ne $outer} {
        error "ring drawn at $drawn, planned at $outer"
    }

    # ports
    label_port ibias 1 metal2 0 [dict get $lines ibias]
    label_port out 2 metal2 0 [dict get $lines out]
    label_port vdd 3 metal1 [expr {$ring_left - $ring_width / 2}] [expr {($ring_bottom + $ring_top) / 2}]
}

proc mirror_p::build {} {
    set geometry [geometry {*}[read_sizes]]
    load mirror_p
    draw $geometry

    guard_ring::check_drc mirror_p
    guard_ring::write_views mirror_p

    lassign [dict get $geometry outer] left bottom right top
    puts [format "mirror_p: %d fingers per device, %.3f um by %.3f um" \
        [dict get $geometry fingers] [expr {($right - $left) / 1000.0}] [expr {($top - $bottom) / 1000.0}]]
}

if {[file normalize [info script]] eq [file normalize [lindex $::argv end]]} {
    if {[catch {mirror_p::build} message]} {
        puts stderr "mirror_p: $message"
        exit 1
    }
    quit -noprompt
}
