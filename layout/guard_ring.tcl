namespace eval guard_ring {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable contact 170
    variable corner_gap 200
    variable well_enclosure 180

    # the standalone cell, in um
    variable cell_inner {0 0 5 5}
    variable cell_width 0.6
}

proc guard_ring::nm {value} {
    set length [expr {round($value * 1000.0)}]
    if {$length % 5 != 0} {
        error "$value um is off the 5 nm grid"
    }
    return $length
}

# values of build/sizes.tcl, in the order of the keys, each a number
proc guard_ring::sizes {keys} {
    variable root
    set file [file join $root build sizes.tcl]
    if {![file exists $file]} {
        error "$file is missing, run the sizing script first"
    }
    source $file
    set values {}
    foreach key $keys {
        if {![info exists sizes($key)]} {
            error "sizes($key) is not set in $file"
        }
        if {![string is double -strict $sizes($key)]} {
            error "sizes($key) is not a number: $sizes($key)"
        }
        lappend values $sizes($key)
    }
    return $values
}

proc guard_ring::um {length} {
    return [format %.3fum [expr {$length / 1000.0}]]
}

proc guard_ring::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# closed tap ring around an inner box in um, returns the outer box in nm
# Kind p is a substrate tap. Kind n is an n+ tap in an n-well that covers
# the ring and the inner box. The side contact strips stop short of the
# corners, so that Magic never generates a cut array across a corner.
proc guard_ring::draw {x1 y1 x2 y2 {width 0.6} {kind p}} {
    variable contact
    variable corner_gap
    variable well_enclosure

    switch -- $kind {
        p { lassign {psd psc} tap cut }
        n { lassign {nsubdiff nsubdiffcont} tap cut }
        default { error "guard ring: kind $kind is neither p nor n" }
    }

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
    foreach layer [list $tap locali metal1] {
        rect $layer $left $bottom $right $y1
        rect $layer $left $y2 $right $top
        rect $layer $left $y1 $x1 $y2
        rect $layer $x2 $y1 $right $y2
    }

    # contact strips
    set inset [expr {($width - $contact) / 10 * 5}]
    foreach layer [list $cut mcon] {
        rect $layer [expr {$left + $inset}] [expr {$bottom + $inset}] \
            [expr {$right - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$left + $inset}] [expr {$y2 + $inset}] \
            [expr {$right - $inset}] [expr {$top - $inset}]
        rect $layer [expr {$left + $inset}] [expr {$y1 + $corner_gap}] \
            [expr {$x1 - $inset}] [expr {$y2 - $corner_gap}]
        rect $layer [expr {$x2 + $inset}] [expr {$y1 + $corner_gap}] \
            [expr {$right - $inset}] [expr {$y2 - $corner_gap}]
    }

    if {$kind eq "n"} {
        rect nwell [expr {$left - $well_enclosure}] [expr {$bottom - $well_enclosure}] \
            [expr {$right + $well_enclosure}] [expr {$top + $well_enclosure}]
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

# Magic's count is printed only. The sign-off DRC judges the cell, and a
# planted spacing fault must still reach it as a built layout.
proc guard_ring::check_drc {cell} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts stderr "$cell: magic drc: $why: [llength $boxes] at [lindex $boxes 0]"
        }
        puts stderr "$cell: warning: $errors magic drc errors"
    }
    return $errors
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

proc guard_ring::plan {} {
    variable cell_inner
    variable cell_width
    set inner [lmap value $cell_inner {nm $value}]
    lassign $inner x1 y1 x2 y2
    set width [nm $cell_width]
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    return [dict create dummies {} \
        rings [list [dict create layers {psubdiff psubdiffcont} outer $outer inner $inner]]]
}

proc guard_ring::build {} {
    variable cell_inner
    variable cell_width
    set inner $cell_inner
    set width $cell_width

    load guard_ring
    lassign [draw {*}$inner $width] left bottom
    set outer_left [expr {$left / 1000.0}]
    set outer_bottom [expr {$bottom / 1000.0}]
    label_port vss 1 $outer_left [expr {$outer_bottom + 1.0}] \
        [expr {$outer_left + $width}] [expr {$outer_bottom + 2.0}]

    check_drc guard_ring
    write_views guard_ring
}

if {[file normalize [info script]] eq [file normalize [lindex $::argv end]]} {
    if {[catch {guard_ring::build} message]} {
        puts stderr "guard_ring: $message"
        exit 1
    }
    quit -noprompt
}
