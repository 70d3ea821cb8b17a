package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $root layout cdac.tcl]

set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set geometry [cdac::geometry]
set plan [cdac::plan]
set shapes [cdac::all_shapes $geometry]

# ports and nets of the schematic
proc netlist {} {
    set handle [open [file join $::root netlist cdac.spice]]
    set text [read $handle]
    close $handle
    set ports {}
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt cdac (.*)$} $line -> list]} {
            set ports [regexp -all -inline {\S+} $list]
        } elseif {[regexp {^x(\S+) (\S+) (\S+) (\S+) (\S+)} $line -> name a b c d] && $name ne "array"} {
            lappend nets $a $b $c $d
        }
    }
    return [list $ports [lsort -unique $nets]]
}

# port labels of the built cell, in the order of their indices
proc built_ports {} {
    set handle [open [file join $::root build mag cdac.mag]]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    foreach line $lines {
        if {[regexp {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $line -> name]} {
            set last $name
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            lappend found [list $index $last]
        }
    }
    return [lmap entry [lsort -integer -index 0 $found] {lindex $entry 1}]
}

proc check {gds} {
    set ::env(CHECK_LAYOUT) cdac=$gds
    set status [catch {exec {*}$::magic [file join $::root layout check_layout.tcl] < /dev/null 2>@1} output]
    unset ::env(CHECK_LAYOUT)
    set lines [lsearch -all -inline -regexp [split $output \n] {^(check-layout|cdac):}]
    return [list [expr {$status ? "fail" : "pass"}] {*}$lines]
}

# symmetry

test symmetry-1 {every drawn shape has its image under the half turn} {
    set drawn [dict create]
    foreach shape $shapes {
        dict set drawn $shape 1
    }
    set odd {}
    foreach shape $shapes {
        if {![dict exists $drawn [cdac::turned $shape]]} {
            lappend odd $shape
        }
    }
    lrange $odd 0 4
} {}

test symmetry-2 {the n side's labels are the images of the p side's} {
    set odd {}
    set labels [cdac::all_labels $geometry]
    foreach label $labels {
        lassign $label net layer shape
        set image [list [cdac::partner $net] $layer [cdac::turned $shape]]
        if {[cdac::partner $net] ne $net && $image ni $labels} {
            lappend odd $net
        }
    }
    set odd
} {}

# names

test names-1 {every internal net of the schematic has a label} {
    lassign [netlist] ports nets
    set labelled [lsort -unique [lmap label [cdac::all_labels $geometry] {lindex $label 0}]]
    set missing {}
    foreach net $nets {
        if {$net ni $ports && $net ni $labelled} {
            lappend missing $net
        }
    }
    set missing
} {}

test names-2 {the built cell's ports are the schematic's, in order} {
    lassign [netlist] ports
    expr {[built_ports] eq $ports ? "same" : [built_ports]}
} same

# plan

test plan-1 {the ring encloses every drawn shape} {
    lassign [dict get [lindex [dict get $plan rings] 0] outer] x1 y1 x2 y2
    set outside {}
    foreach shape $shapes {
        lassign $shape layer a1 b1 a2 b2
        if {$a1 < $x1 || $b1 < $y1 || $a2 > $x2 || $b2 > $y2} {
            lappend outside $shape
        }
    }
    lrange $outside 0 4
} {}

test plan-2 {the ring is centred on the array} {
    lassign [dict get [lindex [dict get $plan rings] 0] outer] x1 y1 x2 y2
    list [expr {$x1 + $x2}] [expr {$y1 + $y2}]
} {0 0}

# built layout

test built-1 {the built cdac passes the layout check} -body {
    check [file join $root build gds cdac.gds]
} -match glob -result {pass {cdac: * dummies and 1 rings as planned} {check-layout: 1 of 1 cells pass}}

cleanupTests
