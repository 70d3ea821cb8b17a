namespace eval guard_ring {
    variable contact 170
    variable corner_gap 200
}

proc guard_ring::nm {value} {
    set length [expr {round($value * 1000.0)}]
    if {$length % 5 != 0} {
        error "$value um is off the 5 nm grid"
    }
    return $length
}

proc guard_ring::um {length} {
    return [format %.3fum [expr {$length / 1000.0}]]
}

proc guard_ring::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# closed p+ tap ring around an inner box in um, returns the outer box in nm
# The side contact strips stop short of the corners, so that Magic never
# generates a cut array across a corner.
proc guard_ring::draw {x1 y1 x2 y2 {width 0.6}} {
    variable contact
    variable corner_gap

    foreach name {x1 y1 x2 y2 width} {
        set $name [nm [set $name]]
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guard ring: empty inner box"
    }
    if {$width < 410} {
        error "guard ring: width under 0.41 um leaves no room for the tap contacts"
    }

    set left [expr {$x1 - $width}]
    set bottom [expr {$y1 - $width}]
    set right [expr {$x2 + $width}]
    set top [expr {$y2 + $width}]

    # tap, li and metal1 loop
    foreach layer {psd locali metal1} {
        rect $layer $left $bottom $right $y1
        rect $layer $left $y2 $right $top
        rect $layer $left $y1 $x1 $y2
        rect $layer $x2 $y1 $right $y2
    }

    # contact strips
    set inset [expr {($width - $contact) / 10 * 5}]
    foreach layer {psc mcon} {
        rect $layer [expr {$left + $inset}] [expr {$bottom + $inset}] \
            [expr {$right - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$left + $inset}] [expr {$y2 + $inset}] \
            [expr {$right - $inset}] [expr {$top - $inset}]
        rect $layer [expr {$left + $inset}] [expr {$y1 + $corner_gap}] \
            [expr {$x1 - $inset}] [expr {$y2 - $corner_gap}]
        rect $layer [expr {$x2 + $inset}] [expr {$y1 + $corner_gap}] \
            [expr {$right - $inset}] [expr {$y2 - $corner_gap}]
    }

    return [list $left $bottom $right $top]
}

# port label on a box in um
proc guard_ring::label_port {name index x1 y1 x2 y2 {layer metal1}} {
    box values [um [nm $x1]] [um [nm $y1]] [um [nm $x2]] [um [nm $y2]]
    label $name c $layer
    port make $index
    port use [expr {$name eq "vss" ? "ground" : "signal"}]
    port class inout
}

proc guard_ring::check_drc {} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts stderr "$why: [llength $boxes] at [lindex $boxes 0]"
        }
        error "$errors magic drc errors"
    }
}

# Saving from inside build/mag keeps the cell name free of the path.
proc guard_ring::write_views {cell} {
    file mkdir build/mag build/gds
    set root [pwd]
    cd build/mag
    set failed [catch {save $cell} message]
    cd $root
    if {$failed} {
        error $message
    }
    gds write build/gds/$cell.gds
}

proc guard_ring::build {} {
    set inner {0 0 5 5}
    set width 0.6

    load guard_ring
    lassign [draw {*}$inner $width] left bottom
    set outer_left [expr {$left / 1000.0}]
    set outer_bottom [expr {$bottom / 1000.0}]
    label_port vss 1 $outer_left [expr {$outer_bottom + 1.0}] \
        [expr {$outer_left + $width}] [expr {$outer_bottom + 2.0}]

    check_drc
    write_views guard_ring
}

if {[file normalize [info script]] eq [file normalize [lindex $::argv end]]} {
    if {[catch {guard_ring::build} message]} {
        puts stderr "guard_ring: $message"
        exit 1
    }
    quit -noprompt
}
