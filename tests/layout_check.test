package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $root layout check_layout.tcl]
source [file join $root layout pair_cc.tcl]
source [file join $root layout cap_array.tcl]
if {[file exists [file join $root layout mirror_p.tcl]]} {
    source [file join $root layout mirror_p.tcl]
}

set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set scratch [file join $root build tests layout_check]
file delete -force $scratch
file mkdir $scratch

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# a copy of a built layout with the given layers erased in the given boxes (nm)
proc damaged {cell name cuts} {
    set out [file join $::scratch $name.gds]
    set lines [list "gds read [file join $::root build gds $cell.gds]" "load $cell"]
    foreach {box layers} $cuts {
        lappend lines "box values [join [lmap value $box {um $value}] { }]" "erase $layers"
    }
    lappend lines "gds write $out" "quit -noprompt"
    set script [file join $::scratch $name.tcl]
    set handle [open $script w]
    puts $handle [join $lines \n]
    close $handle
    exec {*}$::magic $script < /dev/null > [file join $::scratch $name.log] 2>@1
    return $out
}

# the check's own lines and whether it passed
proc check {jobs} {
    set ::env(CHECK_LAYOUT) $jobs
    set status [catch {exec {*}$::magic [file join $::root layout check_layout.tcl] < /dev/null 2>@1} output]
    unset ::env(CHECK_LAYOUT)
    set lines [lsearch -all -inline -regexp [split $output \n] {^(check-layout|guard_ring|pair_cc|cap_array|mirror_p|comparator|cdac):}]
    return [list [expr {$status ? "fail" : "pass"}] {*}$lines]
}

proc ring_gap {plan} {
    set ring [lindex [dict get $plan rings] 0]
    lassign [dict get $ring outer] x1 y1
    lassign [dict get $ring inner] - - - y2
    set middle [expr {($y1 + $y2) / 2 / 5 * 5}]
    return [list [list [expr {$x1 - 100}] [expr {$middle - 250}] [expr {[lindex [dict get $ring inner] 0] + 100}] \
        [expr {$middle + 250}]] [join [dict get $ring layers] ,]]
}

proc planned {plan where} {
    foreach dummy [dict get $plan dummies] {
        if {[dict get $dummy where] eq $where} {
            return $dummy
        }
    }
    error "no dummy at $where"
}

testConstraint mirror [expr {[info commands mirror_p::plan] ne ""}]

# geometry

test geometry-1 {a closed ring} {
    check_layout::ring_problem {tap {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}} \
        tap {0 0 100 100} {10 10 90 90} 20
} {}

test geometry-2 {a gap in the left side} {
    check_layout::ring_problem {tap {{0 0 100 10} {0 90 100 100} {0 10 10 40} {0 60 10 90} {90 10 100 90}}} \
        tap {0 0 100 100} {10 10 90 90} 20
} {near 0.000 0.040 to 0.010 0.060 um}

test geometry-3 {tap meeting at a corner only is open} {
    check_layout::ring_problem {tap {{0 0 100 10} {0 90 100 100} {0 10 10 50} {10 50 20 90} {90 10 100 90}}} \
        tap {0 0 100 100} {20 10 90 90} 20
} {near 0.000 0.010 to 0.020 0.090 um}

test geometry-4 {a cut stepped across the band} {
    string match near* [check_layout::ring_problem \
        {tap {{0 0 100 10} {0 90 100 100} {0 10 10 40} {5 40 10 50} {0 50 5 60} {0 60 10 90} {90 10 100 90}}} \
        tap {0 0 100 100} {10 10 90 90} 20]
} 1

test geometry-5 {tap split between two layers still closes} {
    check_layout::ring_problem {tap {{0 0 100 10} {0 90 100 100} {0 10 10 50} {90 10 100 90}} \
        contact {{0 50 10 90}}} {tap contact} {0 0 100 100} {10 10 90 90} 20
} {}

test geometry-6 {no ring at all} {
    check_layout::ring_problem {} tap {0 0 100 100} {10 10 90 90} 20
} {near 0.000 0.000 to 0.100 0.100 um}

test geometry-7 {inner box outside the outer box} -body {
    check_layout::ring_problem {} tap {0 0 100 100} {10 10 110 90} 20
} -returnCodes error -result {ring plan: the inner box does not lie inside the outer box}

test geometry-8 {a unit as planned} {
    check_layout::dummy_problem {cap {{0 0 100 10} {0 10 100 100}}} cap {0 0 100 100}
} {}

test geometry-9 {no unit} {
    check_layout::dummy_problem {cap {{200 0 300 100}}} cap {0 0 100 100}
} {nothing drawn}

test geometry-10 {part of a unit} {
    check_layout::dummy_problem {cap {{0 0 100 50}}} cap {0 0 100 100}
} {50 % of the unit drawn}

test geometry-11 {a larger unit} {
    check_layout::dummy_problem {cap {{0 0 100 100} {100 0 110 100}}} cap {0 0 100 100}
} {the unit there is larger than planned}

# reading

test read-1 {missing file} -body {
    check_layout::read_mag [file join $scratch nonexistent.mag] 5
} -returnCodes error -match glob -result {*nonexistent.mag cannot be read}

test read-2 {garbled rectangle} -body {
    set path [makeFile "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 x\n<< end >>" garbled.mag $scratch]
    check_layout::read_mag $path 5
} -returnCodes error -match glob -result {*garbled.mag:4: unparsed line in metal1: rect 0 0 10 x}

test read-3 {a subcell is not flat} -body {
    set path [makeFile "magic\ntech sky130A\nuse unit unit_0\n<< end >>" nested.mag $scratch]
    check_layout::read_mag $path 5
} -returnCodes error -match glob -result {*nested.mag:3: unparsed line: use unit unit_0}

test read-4 {cut short} -body {
    set path [makeFile "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 10" short.mag $scratch]
    check_layout::read_mag $path 5
} -returnCodes error -match glob -result {*short.mag ends before << end >>}

test read-5 {scaled to nm} {
    set path [makeFile "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 -2 10 10\n<< end >>" scaled.mag $scratch]
    check_layout::read_mag $path 5
} {metal1 {{0 -10 50 50}}}

# built layouts

test built-1 {every clean cell passes} -constraints mirror -body {
    check ""
} -result {pass {guard_ring: 0 dummies and 1 rings as planned} {pair_cc: 4 dummies and 1 rings as planned} {cap_array: 36 dummies and 0 rings as planned} {mirror_p: 2 dummies and 1 rings as planned} {comparator: 20 dummies and 5 rings as planned} {cdac: 36 dummies and 1 rings as planned} {check-layout: 6 of 6 cells pass}}

test built-2 {array dummy removed} -body {
    set dummy [planned [cap_array::plan] "site 0 6"]
    check cap_array=[damaged cap_array array_dummy [list [dict get $dummy rect] mimcap,mimcc]]
} -result {fail {cap_array: dummy missing at site 0 6 (nothing drawn)} {check-layout: 0 of 1 cells pass}}

test built-3 {array dummy cut to half} -body {
    set dummy [planned [cap_array::plan] "site 0 9"]
    lassign [dict get $dummy rect] x1 y1 x2 y2
    set cut [list $x1 $y1 $x2 [expr {($y1 + $y2) / 2}]]
    check cap_array=[damaged cap_array array_half [list $cut mimcap,mimcc]]
} -result {fail {cap_array: dummy missing at site 0 9 (50 % of the unit drawn)} {check-layout: 0 of 1 cells pass}}

test built-4 {finger-row dummy removed} -body {
    set dummy [planned [pair_cc::plan] "upper row right end"]
    check pair_cc=[damaged pair_cc finger_dummy [list [dict get $dummy rect] nmos]]
} -result {fail {pair_cc: dummy missing at upper row right end (nothing drawn)} {check-layout: 0 of 1 cells pass}}

test built-5 {gap in the p ring of pair_cc} -body {
    check pair_cc=[damaged pair_cc pair_gap [ring_gap [pair_cc::plan]]]
} -match glob -result {fail {pair_cc: guard ring open near * um} {check-layout: 0 of 1 cells pass}}

test built-6 {gap in the standalone p ring} -body {
    check guard_ring=[damaged guard_ring ring_gap [ring_gap [guard_ring::plan]]]
} -match glob -result {fail {guard_ring: guard ring open near * um} {check-layout: 0 of 1 cells pass}}

test built-7 {gap in the n ring of mirror_p} -constraints mirror -body {
    check mirror_p=[damaged mirror_p n_gap [ring_gap [mirror_p::plan]]]
} -match glob -result {fail {mirror_p: guard ring open near * um} {check-layout: 0 of 1 cells pass}}

test built-8 {finger-row dummy of mirror_p removed} -constraints mirror -body {
    set dummy [lindex [dict get [mirror_p::plan] dummies] 0]
    set layers [expr {[dict exists $dummy layers] ? [dict get $dummy layers] : [dict get $dummy layer]}]
    check mirror_p=[damaged mirror_p mirror_dummy [list [dict get $dummy rect] [join $layers ,]]]
} -match glob -result {fail {mirror_p: dummy missing at * (nothing drawn)} {check-layout: 0 of 1 cells pass}}

test built-9 {missing layout} -body {
    check pair_cc=[file join $scratch nonexistent.gds]
} -match glob -result {fail {pair_cc: cannot be checked: *nonexistent.gds cannot be read} {check-layout: 0 of 1 cells pass}}

test built-10 {unparsed cell list} {
    check pair_cc
} {fail {check-layout: CHECK_LAYOUT: unparsed entry pair_cc}}

test built-11 {a cell that the layout does not hold} -body {
    check cap_array=[file join $root build gds pair_cc.gds]
} -match glob -result {fail {cap_array: cannot be checked: *pair_cc.gds holds no cell cap_array} {check-layout: 0 of 1 cells pass}}

test built-12 {run outside Magic} {
    list [catch {exec [info nameofexecutable] [file join $root layout check_layout.tcl] 2>@1} output] \
        [lindex [split $output \n] 0]
} {1 {check-layout: Magic's gds command is missing, run the check inside Magic}}

cleanupTests
