source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval pair_cc {
    # fixed geometry in nm
    variable diffusion 420
    variable contact 170
    variable endcap 150
    variable strap 260
    variable line_width 300
    variable line_pitch 600
    variable row_bottom 1600
    variable bar_gap 250
    variable bar_height 330
    variable gate_line_gap 1100
    variable riser_width 500
    variable ring_gap 500
    variable ring_width 600
}

proc pair_cc::read_sizes {} {
    lassign [guard_ring::sizes {pair.wf pair.l pair.quads pair.fingers}] wf l quads fingers
    if {![string is integer -strict $quads] || $quads < 1} {
        error "sizes(pair.quads) must be a positive integer, not $quads"
    }
    if {$fingers != 8 * $quads} {
        error "sizes(pair.fingers) is $fingers, but $quads quads give [expr {8 * $quads}]"
    }
    set width [guard_ring::nm $wf]
    set length [guard_ring::nm $l]
    if {$width < 420} {
        error "finger width $wf um is under the 0.42 um minimum"
    }
    if {$length < 150} {
        error "gate length $l um is under the 0.15 um minimum"
    }
    return [list $width $length $quads]
}

# Each shape is painted together with its copy turned by 180 degrees about
# the origin, which maps device A onto device B and keeps their wiring equal.
proc pair_cc::shape {layer x1 y1 x2 y2} {
    guard_ring::rect $layer $x1 $y1 $x2 $y2
    guard_ring::rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

proc pair_cc::via {layer x y size} {
    set half [expr {$size / 2}]
    shape $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pair_cc::label_port {name index layer x y} {
    set x [expr {$x / 1000.0}]
    set y [expr {$y / 1000.0}]
    guard_ring::label_port $name $index [expr {$x - 0.1}] [expr {$y - 0.1}] \
        [expr {$x + 0.1}] [expr {$y + 0.1}] $layer
}

# row, gate and ring positions shared by the drawing and the layout check
proc pair_cc::frame {width length quads} {
    variable diffusion
    variable line_width
    variable line_pitch
    variable row_bottom
    variable gate_line_gap
    variable riser_width
    variable ring_gap

    set pitch [expr {$length + $diffusion}]
    set gates [expr {8 * $quads + 2}]
    set edge [expr {$gates / 2 * $pitch + $diffusion / 2}]
    set top [expr {$row_bottom + $width}]
    set gate_far [expr {$top + $gate_line_gap + $line_pitch}]
    set gate_riser [expr {-($edge + 1600)}]
    set ring_bottom [expr {-($gate_far + $line_width / 2 + $ring_gap)}]
    set ring_left [expr {$gate_riser - $riser_width / 2 - $ring_gap}]
    return [dict create pitch $pitch gates $gates first [expr {-$gates / 2 * $pitch}] edge $edge \
        bottom $row_bottom top $top ring_left $ring_left ring_bottom $ring_bottom \
        ring_right [expr {-$ring_left}] ring_top [expr {-$ring_bottom}]]
}

proc pair_cc::plan {} {
    variable diffusion
    variable ring_width
    lassign [read_sizes] width length quads
    set frame [frame $width $length $quads]
    dict with frame {}
    set dummies {}
    foreach gate [list 0 [expr {$gates - 1}]] end {left right} {
        set x [expr {$first + $gate * $pitch + $diffusion / 2}]
        lappend dummies [dict create layers nmos rect [list $x $bottom [expr {$x + $length}] $top] \
            where "upper row $end end"]
        lappend dummies [dict create layers nmos rect [list [expr {-$x - $length}] [expr {-$top}] \
            [expr {-$x}] [expr {-$bottom}]] where "lower row [string map {left right right left} $end] end"]
    }
    set inner [list $ring_left $ring_bottom $ring_right $ring_top]
    set outer [list [expr {$ring_left - $ring_width}] [expr {$ring_bottom - $ring_width}] \
        [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]]
    return [dict create dummies $dummies \
        rings [list [dict create layers {psubdiff psubdiffcont} outer $outer inner $inner]]]
}

proc pair_cc::draw {width length quads} {
    variable diffusion
    variable contact
    variable endcap
    variable strap
    variable line_width
    variable line_pitch
    variable row_bottom
    variable bar_gap
    variable bar_height
    variable gate_line_gap
    variable riser_width
    variable ring_gap
    variable ring_width

    set frame [frame $width $length $quads]
    dict with frame {}
    set pattern [string repeat ABBA $quads]

    # top row levels; the bottom row is the turned copy
    set contact_bottom [expr {$bottom + 100}]
    set contact_top [expr {$top - 100}]
    set bar_bottom [expr {$top + $bar_gap}]
    set bar_top [expr {$bar_bottom + $bar_height}]
    set pad_bottom [expr {$bar_bottom + 60}]
    set pad_top [expr {$bar_top - 60}]
    set gate_contact_bottom [expr {$bar_bottom + 80}]
    set gate_contact_top [expr {$gate_contact_bottom + $contact}]
    set gate_near [expr {$top + $gate_line_gap}]
    set gate_far [expr {$gate_near + $line_pitch}]
    set drain_near $line_pitch
    set drain_far [expr {2 * $line_pitch}]
    set drain_line(A) $drain_far
    set drain_line(B) $drain_near
    set gate_line(A) $gate_near
    set gate_line(B) $gate_far

    set half_contact [expr {$contact / 2}]
    set half_strap [expr {$strap / 2}]
    set half_line [expr {$line_width / 2}]
    set half_riser [expr {$riser_width / 2}]
    set drain_riser [expr {-($edge + 700)}]
    set gate_riser [expr {-($edge + 1600)}]

    # diffusion and contact columns
    shape ndiff [expr {-$edge}] $bottom $edge $top
    for {set column 0} {$column <= $gates} {incr column} {
        set x [expr {$first + $column * $pitch}]
        shape ndc [expr {$x - $half_contact}] $contact_bottom \
            [expr {$x + $half_contact}] $contact_top
        shape mcon [expr {$x - $half_contact}] $contact_bottom \
            [expr {$x + $half_contact}] $contact_top
        shape locali [expr {$x - $half_contact}] [expr {$contact_bottom - 80}] \
            [expr {$x + $half_contact}] [expr {$contact_top + 80}]

        set strap_bottom [expr {$contact_bottom - 60}]
        set strap_top [expr {$contact_top + 60}]
        if {$column == 0} {
            # row ends tie the outer dummy diffusion to the ring
            shape metal1 [expr {$ring_left - 300}] $strap_bottom [expr {$x + $half_strap}] $strap_top
        } elseif {$column == $gates} {
            shape metal1 [expr {$x - $half_strap}] $strap_bottom [expr {$ring_right + 300}] $strap_top
        } elseif {$column % 2 == 1} {
            shape metal1 [expr {$x - $half_strap}] 0 [expr {$x + $half_strap}] $strap_top
            via via1 $x 0 260
        } else {
            set letter [string index $pattern [expr {($column - 2) / 2}]]
            set line $drain_line($letter)
            shape metal1 [expr {$x - $half_strap}] [expr {$line - 160}] \
                [expr {$x + $half_strap}] $strap_top
            via via1 $x $line 260
        }
    }

    # gate fingers
    for {set gate 0} {$gate < $gates} {incr gate} {
        set x [expr {$first + $gate * $pitch + $diffusion / 2}]
        shape poly $x [expr {$bottom - $endcap}] [expr {$x + $length}] $bar_bottom
    }

    # unit gate straps and risers
    for {set unit 0} {$unit < 4 * $quads} {incr unit} {
        set letter [string index $pattern $unit]
        set left [expr {$first + (2 * $unit + 1) * $pitch + $diffusion / 2}]
        set x [expr {$first + (2 * $unit + 2) * $pitch}]
        set line $gate_line($letter)
        shape poly $left $bar_bottom [expr {$left + $pitch + $length}] $bar_top
        shape pc [expr {$x - $half_contact}] $gate_contact_bottom \
            [expr {$x + $half_contact}] $gate_contact_top
        shape mcon [expr {$x - $half_contact}] $gate_contact_bottom \
            [expr {$x + $half_contact}] $gate_contact_top
        shape locali [expr {$x - 165}] $pad_bottom [expr {$x + 165}] $pad_top
        shape metal1 [expr {$x - $half_strap}] [expr {$gate_contact_bottom - 60}] \
            [expr {$x + $half_strap}] [expr {$line + 160}]
        via via1 $x $line 260
    }

    # dummy gates tied to the ring
    foreach gate [list 0 [expr {$gates - 1}]] {
        set left [expr {$first + $gate * $pitch + $diffusion / 2}]
        set right [expr {$left + $length}]
        set x [expr {$left + $length / 10 * 5}]
        shape poly [expr {min($left, $x - 165)}] $bar_bottom [expr {max($right, $x + 165)}] $bar_top
        shape pc [expr {$x - $half_contact}] $gate_contact_bottom \
            [expr {$x + $half_contact}] $gate_contact_top
        shape locali [expr {$x - 165}] $pad_bottom [expr {$x + 165}] [expr {$ring_top + 300}]
    }

    # horizontal lines
    shape metal2 [expr {-$edge}] [expr {-$half_line}] $edge $half_line
    foreach {line from to} [list \
            $drain_far [expr {$drain_riser - 250}] $edge \
            $drain_near [expr {-$edge}] [expr {250 - $drain_riser}] \
            $gate_near [expr {$gate_riser - 250}] $edge \
            $gate_far [expr {-$edge}] [expr {250 - $gate_riser}]] {
        shape metal2 $from [expr {$line - $half_line}] $to [expr {$line + $half_line}]
    }

    # side risers joining the rows
    shape metal3 [expr {$drain_riser - $half_riser}] [expr {-$drain_near - 250}] \
        [expr {$drain_riser + $half_riser}] [expr {$drain_far + 250}]
    via via2 $drain_riser $drain_far 280
    via via2 [expr {-$drain_riser}] $drain_near 280
    shape metal3 [expr {$gate_riser - $half_riser}] [expr {-$gate_far - 250}] \
        [expr {$gate_riser + $half_riser}] [expr {$gate_near + 250}]
    via via2 $gate_riser $gate_near 280
    via via2 [expr {-$gate_riser}] $gate_far 280

    # ring
    set ring [guard_ring::draw [expr {$ring_left / 1000.0}] [expr {$ring_bottom / 1000.0}] \
        [expr {$ring_right / 1000.0}] [expr {$ring_top / 1000.0}] [expr {$ring_width / 1000.0}]]

    # ports
    set middle [expr {($drain_far - $drain_near) / 2}]
    label_port da 1 metal3 $drain_riser $middle
    label_port db 2 metal3 [expr {-$drain_riser}] [expr {-$middle}]
    label_port ga 3 metal3 $gate_riser 0
    label_port gb 4 metal3 [expr {-$gate_riser}] 0
    label_port s 5 metal2 0 0
    set ring_middle [expr {([lindex $ring 0] + $ring_left) / 2}]
    label_port vss 6 metal1 $ring_middle 0

    return $ring
}

proc pair_cc::build {} {
    lassign [read_sizes] width length quads
    load pair_cc
    set ring [draw $width $length $quads]

    guard_ring::check_drc pair_cc
    guard_ring::write_views pair_cc

    lassign $ring left bottom right top
    puts [format "pair_cc: %d fingers per device, %.3f um by %.3f um" \
        [expr {8 * $quads}] [expr {($right - $left) / 1000.0}] [expr {($top - $bottom) / 1000.0}]]
}

if {[file normalize [info script]] eq [file normalize [lindex $::argv end]]} {
    if {[catch {pair_cc::build} message]} {
        puts stderr "pair_cc: $message"
        exit 1
    }
    quit -noprompt
}
