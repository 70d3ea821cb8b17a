package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout placement.tcl]
set cases [file join $here cases placement]

proc map {name} {
    placement::read [file join $::cases $name.map]
}

proc read_error {path} {
    catch {placement::read $path} message
    string map [list $::cases/ ""] $message
}

# a 10 by 10 map of dummies with the named sites set
proc synthetic {sites} {
    set grid {}
    for {set row 9} {$row >= 0} {incr row -1} {
        set words {}
        for {set column 0} {$column < 10} {incr column} {
            lappend words [expr {[dict exists $sites "$column $row"] ? [dict get $sites "$column $row"] : "d"}]
        }
        lappend grid [join $words " "]
    }
    placement::read [makeFile [join $grid \n] synthetic.map]
}

set product [placement::read [file join $root layout cap_array.map]]

# the array of the library

test place-1 {size of the array} {
    list [dict get $product columns] [dict get $product rows] [dict size [dict get $product sites]]
} {10 10 100}

test place-2 {group counts} {
    placement::count_problems $product
} {}

test place-3 {complete dummy ring around an active core} {
    placement::ring_problems $product
} {}

test place-4 {both sides centred, so a linear gradient moves them alike} {
    placement::interleave_problems $product
} {}

test place-5 {each column holds one side, the n side the p side turned by 180 degrees} {
    placement::symmetry_problems $product
} {}

test place-6 {multi-unit halves and the 2 C0 halves within half a pitch of the centre} {
    placement::centroid_problems $product [lsearch -all -inline -not -regexp [placement::group_names] {^[pn](1|term)$}]
} {}

test place-7 {one-unit groups 1 C0 and termination within half a pitch of the centre} {
    placement::centroid_problems $product {p1 pterm n1 nterm}
} {}

test place-8 {hand-computed centroid of p4a, at sites 1 4 and 7 5} {
    list [placement::members $product p4a] [placement::offset $product [placement::members $product p4a]]
} {{{1 4} {7 5}} {-0.5 0.0}}

# limits and faults of a placement

test place-9 {offset of exactly half a pitch is within} {
    set sites [dict create]
    foreach column {1 2 3 4 5 6 7 8} {
        dict set sites "$column 4" p16a
    }
    placement::centroid_problems [synthetic $sites] p16a
} {}

test place-10 {offset one eighth of a pitch past half} {
    set sites [dict create]
    foreach column {1 2 3 4 5 6 7 8} {
        dict set sites "$column 4" p16a
    }
    dict unset sites "8 4"
    dict set sites "8 3" p16a
    placement::centroid_problems [synthetic $sites] p16a
} {{p16a centroid is +0.000, -0.625 pitches from the centre}}

test place-11 {offset past half in x, either sign} {
    set left [dict create {3 4} p2a]
    set right [dict create {6 4} p2a]
    list [placement::centroid_problems [synthetic $left] p2a] [placement::centroid_problems [synthetic $right] p2a]
} {{{p2a centroid is -1.500, -0.500 pitches from the centre}} {{p2a centroid is +1.500, -0.500 pitches from the centre}}}

test place-12 {a group with no units} {
    placement::centroid_problems [map small] p8a
} {{p8a has no units}}

test place-13 {counts of a small array} {
    lrange [placement::count_problems [map small]] 0 1
} {{p16a has 2 units, not 8} {p16b has 0 units, not 8}}

test place-14 {a ring site holding a unit and a core site a dummy} {
    placement::ring_problems [map open_ring]
} {{core site 8 5 holds a dummy} {ring site 9 5 holds n4a, not a dummy}}

test place-15 {sides apart, in both orders} {
    set apart [dict create {1 1} p16a {2 1} n16a {1 2} p16a {2 2} n16a]
    set swapped [dict create {1 1} n16a {2 1} p16a {1 2} n16a {2 2} p16a]
    list [placement::interleave_problems [synthetic $apart]] [placement::interleave_problems [synthetic $swapped]]
} {{{side p centroid is -3.500, -3.000 pitches from the centre} {side n centroid is -2.500, -3.000 pitches from the centre}} {{side p centroid is -2.500, -3.000 pitches from the centre} {side n centroid is -3.500, -3.000 pitches from the centre}}}

test place-16 {a column with both sides and a wrong image} {
    placement::symmetry_problems [map small]
} {{site 1 2 holds p16a, its turned image holds p16a} {site 2 2 holds n16a, its turned image holds n16a} {site 1 1 holds n16a, its turned image holds n16a} {site 2 1 holds p16a, its turned image holds p16a} {core column 1 holds sides {n p}} {core column 2 holds sides {p n}}}

test place-17 {ragged rows} {
    read_error [file join $cases ragged.map]
} {ragged.map: row 2 has 2 sites, the first has 3}

test place-18 {unknown site} {
    read_error [file join $cases garbled.map]
} {garbled.map: unknown site q16a in row 2}

test place-19 {no sites} {
    read_error [file join $cases empty.map]
} {empty.map holds no sites}

test place-20 {missing placement} {
    read_error [file join $cases nonexistent.map]
} {placement nonexistent.map cannot be read}

cleanupTests
