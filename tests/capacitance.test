package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches capacitance.tcl]
set cases [file join $here cases capacitance]

testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory $env(PDK_ROOT)/sky130A]}]

# 2 fF/um2 with 0.15 um of edge bias makes a 4.85 um square 50 fF
set ca 2e-15
set dw 0.15
set tops {p topp n topn}
set expected [dict create]
foreach name [placement::group_names] {
    dict set expected $name [placement::units $name]
}

proc case {name} {
    return [file join $::cases $name.spice]
}

proc netlist {name} {
    capacitance::read [case $name] cap_array $::ca $::dw
}

proc array_groups {name} {
    capacitance::groups [netlist $name] $::tops $::expected
}

proc femto {value} {
    format %.4f [expr {$value * 1e15}]
}

proc row {result name} {
    set row [dict get $result groups $name]
    list [femto [dict get $row mim]] [femto [dict get $row wiring]] [femto [dict get $row total]] \
        [format %+.4f [expr {100 * [dict get $row deviation]}]]
}

proc pick {result side} {
    set row [dict get $result sides $side]
    list [dict get $row largest] [format %+.4f [expr {100 * [dict get $row deviation]}]]
}

proc parasitics {result top} {
    lmap {net value} [dict get $result parasitics $top] {list $net [femto $value]}
}

proc bench {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root benches capacitance.tcl] {*}$args} output]
    list $status $output
}

# values

test value-1 {suffixes and exponents} {
    lmap text {4.14e-16 0.5p 1.5f 3K 0.05meg 2M 1u 7n 1e-3f .2f} {format %.4g [capacitance::value $text]}
} {4.14e-16 5e-13 1.5e-15 3000 5e+04 0.002 1e-06 7e-09 1e-18 2e-16}

test value-2 {a farad after a suffix} {
    lmap text {6fF 0.2pf} {format %.4g [capacitance::value $text f]}
} {6e-15 2e-13}

test value-3 {garbled values fail} {
    lmap text {4.1e-1x5 1e 1.2.3 f "" 1ff 1e999 6fF} {
        expr {[catch {capacitance::value $text}] ? "fail" : "pass"}
    }
} {fail fail fail fail fail fail fail fail}

# compact array

test array-1 {groups of the p side} {
    set result [array_groups array]
    lmap name {p16a p16b p8a p1 pterm} {row $result $name}
} {{400.0000 4.0000 404.0000 +0.6916} {400.0000 0.0000 400.0000 -0.3053} {200.0000 0.0000 200.0000 -0.3053} {50.0000 0.9000 50.9000 +1.4892} {50.0000 0.0000 50.0000 -0.3053}}

test array-2 {groups of the n side} {
    set result [array_groups array]
    lmap name {n16a n16b n8b n4a nterm} {row $result $name}
} {{400.0000 6.0000 406.0000 +0.3708} {400.0000 6.0000 406.0000 +0.3708} {200.0000 3.0000 203.0000 +0.3708} {100.0000 0.0000 100.0000 -1.1125} {50.0000 0.0000 50.0000 -1.1125}}

test array-3 {side units and largest deviations} {
    set result [array_groups array]
    list [femto [dict get $result sides p unit]] [pick $result p] \
        [femto [dict get $result sides n unit]] [pick $result n]
} {50.1531 {p1 +1.4892} 50.5625 {n4a -1.1125}}

test array-4 {top-plate parasitics per net} {
    set result [array_groups array]
    list [parasitics $result topp] [parasitics $result topn]
} {{{n16a 0.3000} {topn 1.5000} {vss 20.0000}} {{p8b 0.2000} {topp 1.5000} {vss 21.0000}}}

test array-5 {dummies and counts} {
    set data [netlist array]
    list [femto [dict get $data mim {vss vss}]] [dict get $data counts]
} {1800.0000 {mim 21 skipped 0 capacitor 12 resistor 0}}

test folded-1 {subnets, suffixes, continuations and case folded alike} {
    set folded [array_groups folded]
    set plain [array_groups array]
    expr {[capacitance::report $folded] eq [capacitance::report $plain] ? "same" : [capacitance::report $folded]}
} same

test folded-2 {the transistor is skipped and a net's own pieces are not parasitics} {
    set data [netlist folded]
    list [dict get $data counts] [femto [dict get $data wiring {topp topp}]] \
        [parasitics [array_groups folded] topp]
} {{mim 25 skipped 1 capacitor 15 resistor 4} 5.0000 {{n16a 0.3000} {topn 1.5000} {vss 20.0000}}}

proc mim {parameters} {
    if {[catch {capacitance::mim_cap {topp p1} $parameters $::ca $::dw here} value]} {
        return $value
    }
    femto $value
}

test mim-1 {sizes just above zero pass, zero fails} {
    list [mim {w 0.001 l 4.85}] [mim {w 0 l 4.85}] [mim {w 4.85 l 0.001}] [mim {w 4.85 l -0.001}]
} {1.5100 {here: w=0 is not positive} 1.5100 {here: l=-0.001 is not positive}}

test mim-2 {one copy passes, none or a fraction fails} {
    list [mim {w 4.85 l 4.85 m 1}] [mim {w 4.85 l 4.85 m 0}] [mim {w 4.85 l 4.85 mult 1.5}] [mim {w 4.85 l 4.85 mult 2}]
} {50.0000 {here: m=0 is not a positive whole number} {here: mult=1.5 is not a positive whole number} 100.0000}

test mim-3 {sizes in hexadecimal or not finite fail} {
    list [mim {w 0x5 l 4.85}] [mim {w 4.85 l Inf}] [mim {w 4.85 l 1e999}]
} {{garbled value 0x5} {garbled value Inf} {garbled value 1e999}}

test mim-4 {an unknown parameter fails} {
    mim {w 4.85 l 4.85 sa 1}
} {here: unexpected MIM parameter sa}

# unreadable netlists

proc read_error {name} {
    catch {netlist $name} message
    string map [list $::cases/ ""] $message
}

test read-1 {missing netlist} {
    read_error nonexistent
} {netlist nonexistent.spice cannot be read}

test read-2 {a capacitor without its value} {
    read_error garbled_line
} {garbled_line.spice:5: unparsed element c1 topp p1}

test read-3 {an element that is not read} {
    read_error other_element
} {other_element.spice:4: unexpected element l0 topp vss 1n}

test read-4 {a device that is not from the kit} {
    read_error not_kit
} {not_kit.spice:3: unit_cap is not a kit device}

test read-5 {missing .ends} {
    read_error missing_ends
} {missing_ends.spice: subcircuit cap_array has no .ends}

test read-6 {another cell} {
    read_error other_cell
} {other_cell.spice:2: unexpected subcircuit pair_cc, cap_array must be flat and alone}

test read-7 {no subcircuit} {
    read_error empty
} {empty.spice: no subcircuit cap_array}

test read-8 {a garbled capacitance} {
    read_error garbled_value
} {garbled_value.spice:4: garbled value 4.1e-1x5}

test read-9 {a garbled MIM width} {
    read_error garbled_size
} {garbled value 4.8.5}

test read-10 {a MIM width with a suffix} {
    read_error size_suffix
} {garbled value 4.85u}

test read-11 {a garbled transistor parameter} {
    read_error garbled_parameter
} {garbled_parameter.spice:3: garbled value w=5.3x5}

test read-12 {a continuation before any statement} {
    read_error continued_first
} {continued_first.spice:2: continuation without a statement}

test read-13 {a negative capacitance} {
    read_error negative
} {negative.spice:3: negative capacitor -20f}

test read-14 {a resistor across two nets} {
    read_error joined
} {joined.spice:3: resistor joins topp and p1}

proc wiring_of {name} {
    set found {}
    dict for {pair amount} [dict get [netlist $name] wiring] {
        lappend found [list {*}$pair [femto $amount]]
    }
    return $found
}

test read-14b {a short folds the substrate into ground, an open is left out} {
    wiring_of shorts
} {{topp untied_substrate 3.0000} {p1 untied_substrate 3.0000} {untied_substrate vss 5.0000}}

test read-14c {short limit, just inside and just past} {
    list [llength [wiring_of short_inside]] [read_error short_past]
} {3 {short_past.spice:9: resistor joins untied_substrate and 0}}

test read-14d {open limit, just inside and just past} {
    list [llength [wiring_of open_inside]] [read_error open_past]
} {3 {open_past.spice:8: resistor joins untied_substrate and 0}}

test read-15 {m and mult disagree} {
    read_error multiplier_disagree
} {multiplier_disagree.spice:3: m and mult disagree}

test read-16 {a MIM model that is not read} {
    read_error mim_m4
} {mim_m4.spice:3: sky130_fd_pr__cap_mim_m3_2 is not read, only sky130_fd_pr__cap_mim_m3_1}

test read-17 {a MIM without its length} {
    read_error no_length
} {no_length.spice:3: MIM without l}

test read-18 {a statement inside the cell} {
    read_error statement
} {statement.spice:3: unexpected statement .option scale=1e-6}

test read-19 {a MIM density that is not a number} -body {
    capacitance::read [case array] cap_array 2e-1x5 $dw
} -returnCodes error -result {garbled value 2e-1x5}

# groups that do not add up

proc group_error {name} {
    catch {array_groups $name} message
    return $message
}

test groups-1 {a group without its MIM} {
    group_error no_mim
} {p4b has no MIM to topp}

test groups-2 {a MIM to the other side's group} {
    group_error wrong_net
} {MIM from topp to n4a, which is not one of its groups}

test groups-3 {a MIM with its bottom plate on the top net} {
    group_error reversed
} {MIM from p4a to topp has its bottom plate on a top plate; p4a has no MIM to topp}

test groups-4 {a netlist without extracted capacitance} {
    group_error no_wiring
} {topp has no extracted capacitance; topn has no extracted capacitance}

test groups-5 {a group missing from the ports} {
    group_error missing_port
} {pterm is not a port of cap_array}

# largest deviation, larger group late or early in the file and in the group order

test order-1 {p16b above p16a, negative n1 above positive n8a} {
    set result [array_groups order_a]
    list [row $result p16a] [row $result p16b] [pick $result p] \
        [row $result n8a] [row $result n1] [pick $result n]
} {{400.0000 3.0000 403.0000 +0.1865} {400.0000 6.0000 406.0000 +0.9323} {p16b +0.9323} {200.0000 4.0000 204.0000 +1.8714} {48.0200 0.0000 48.0200 -4.0811} {n1 -4.0811}}

test order-2 {p16a above p16b, positive n8a above negative n1} {
    set result [array_groups order_b]
    list [row $result p16a] [row $result p16b] [pick $result p] \
        [row $result n8a] [row $result n1] [pick $result n]
} {{400.0000 6.0000 406.0000 +0.9323} {400.0000 3.0000 403.0000 +0.1865} {p16a +0.9323} {200.0000 8.0000 208.0000 +3.5467} {49.0050 0.0000 49.0050 -2.4172} {n8a +3.5467}}

test largest-1 {signed value of largest magnitude, both orders} {
    list [capacitance::largest {a 0.01 b -0.02}] [capacitance::largest {b -0.02 a 0.01}] \
        [capacitance::largest {a -0.01 b 0.02}] [capacitance::largest {b 0.02 a -0.01}]
} {{b -0.02} {b -0.02} {b 0.02} {b 0.02}}

test largest-2 {nothing to pick from} -body {
    capacitance::largest {}
} -returnCodes error -result {no value to pick from}

# hand comparison, 400 fF for eight units of 4.85 um

proc judge {values {part total} {cover 0.0}} {
    set groups [dict create]
    foreach {name value} $values {
        set mim [expr {$part eq "mim" ? $value : 400.0}]
        set total [expr {$part eq "mim" ? 400.0 + 8 * $cover : $value}]
        dict set groups $name [dict create units 8 mim [expr {$mim * 1e-15}] total [expr {$total * 1e-15}]]
    }
    set comparison [capacitance::hand [dict create groups $groups] 4.85 $::ca $::dw [expr {$cover * 1e-15}]]
    lassign [dict get $comparison largest $part] name ratio
    list [expr {[llength [dict get $comparison problems]] ? "fail" : "pass"}] $name [format %.4f $ratio]
}

test hand-1 {total just inside above} {
    judge {p16a 407.6}
} {pass p16a 1.0190}

test hand-2 {total just past above} {
    judge {p16a 408.4}
} {fail p16a 1.0210}

test hand-3 {total just inside below} {
    judge {p16a 392.4}
} {pass p16a 0.9810}

test hand-4 {total just past below} {
    judge {p16a 391.6}
} {fail p16a 0.9790}

test hand-5 {the ratio farthest from one is named, both orders} {
    list [judge {p16a 406 p16b 395.2}] [judge {p16b 395.2 p16a 406}] \
        [judge {p16a 404 p16b 393.6}] [judge {p16b 393.6 p16a 404}]
} {{pass p16a 1.0150} {pass p16a 1.0150} {pass p16b 0.9840} {pass p16b 0.9840}}

test hand-6 {the compact array against its hand values} {
    set comparison [capacitance::hand [array_groups array] 4.85 $ca $dw]
    lassign [dict get $comparison largest total] name ratio
    list [dict get $comparison problems] [list $name [format %.4f $ratio]] \
        [format %.4f [dict get $comparison rows n16a total ratio]] [femto [dict get $comparison rows p8a mim hand]]
} {{} {p1 1.0180} 1.0150 200.0000}

test hand-7 {the failure names the group and the part} {
    lrange [dict get [capacitance::hand [array_groups array] 4.75 $ca $dw] problems] 0 3
} {{p16a MIM ratio 1.0412 is outside 0.98..1.02} {p16a total ratio 1.0516 is outside 0.98..1.02} {p16b MIM ratio 1.0412 is outside 0.98..1.02} {p16b total ratio 1.0412 is outside 0.98..1.02}}

test hand-8 {MIM part just past, total as planned} {
    list [judge {p8a 408.4} mim] [judge {p8a 407.6} mim] [judge {p8a 391.6} mim]
} {{fail p8a 1.0210} {pass p8a 1.0190} {fail p8a 0.9790}}

test hand-9 {cover added to the total, just inside and just past} {
    list [judge {p16a 424.3} total 2.0] [judge {p16a 424.4} total 2.0] [judge {p16a 407.6} total 2.0]
} {{pass p16a 1.0200} {fail p16a 1.0202} {fail p16a 0.9798}}

test cover-1 {overlap coefficient from the kit's Magic technology} -constraints pdk -body {
    capacitance::cover_coefficient [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
} -result 84.03

test cover-2 {missing technology file} -body {
    capacitance::cover_coefficient [file join $cases nonexistent.tech]
} -returnCodes error -match glob -result {technology file *nonexistent.tech cannot be read}

test cover-3 {garbled coefficient} -body {
    capacitance::cover_coefficient [file join $cases garbled.tech]
} -returnCodes error -match glob -result {*garbled.tech: unparsed overlap line: *}

test cover-4 {only other variants} -body {
    capacitance::cover_coefficient [file join $cases other_variant.tech]
} -returnCodes error -match glob -result {*other_variant.tech: no nominal metal4 to metal3 overlap in the extract section}

test cover-5 {nominal variant picked after another} {
    capacitance::cover_coefficient [file join $cases two_variants.tech]
} 84.03

test cover-6 {metal4 cover of a 5.75 um unit} {
    cap_array::cover_side 5750
} 5360

test sizes-1 {unit side from the sizes} {
    capacitance::read_sizes [file join $cases sizes.tcl]
} 4.85

test sizes-2 {missing unit side} -body {
    capacitance::read_sizes [file join $cases sizes_missing.tcl]
} -returnCodes error -match glob -result {*sizes_missing.tcl: sizes(unit.side) is missing or not a positive number}

test sizes-3 {garbled unit side} -body {
    capacitance::read_sizes [file join $cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {*sizes_garbled.tcl: sizes(unit.side) is missing or not a positive number}

test sizes-4 {missing sizes} -body {
    capacitance::read_sizes [file join $cases nonexistent.tcl]
} -returnCodes error -match glob -result {sizes *nonexistent.tcl cannot be read}

test sizes-5 {commands beyond set are refused} -body {
    capacitance::read_sizes [file join $cases sizes_unsafe.tcl]
} -returnCodes error -match glob -result {*sizes_unsafe.tcl: invalid command name "exec"}

# command line, with the kit's nominal 2 fF/um2 and 0.15 um

test bench-1 {table at nominal capacitance} {
    lassign [bench [case array]] status output
    list $status [regexp -all -inline -line {^(?:p1 |pterm|largest).*$} $output]
} {0 {{p1     topp      1     50.000      0.900     50.900      +1.489} {pterm  topp      1     50.000      0.000     50.000      -0.305} {largest deviation on topp: p1 +1.489 % (unit 50.153 fF)} {largest deviation on topn: n4a -1.112 % (unit 50.563 fF)}}}

test bench-2 {parasitics printed per net} {
    lassign [bench [case array]] status output
    string range $output [string first "parasitics of topn" $output] [string first "largest" $output]-3
} {parasitics of topn (fF)
  p8b               0.200
  topp              1.500
  vss              21.000
  total            22.700}

test bench-3 {hand comparison passes with the metal4 cover in the wiring} -constraints pdk -body {
    lassign [bench -hand [file join $cases sizes.tcl] [case array_cover]] status output
    list $status [regexp -all -inline -line {^(?:hand comparison|p16a  ).*$} $output]
} -result {0 {{p16a   topp      8    400.000     13.372    413.372      +0.000} {hand comparison at nominal capacitance, unit side 4.85 um, 1.671 fF of cover a unit} {p16a      400.000    1.0000    413.372    1.0000} {hand comparison: pass, largest MIM ratio 1.0000 (p16a), largest total ratio 1.0000 (p16a)}}}

test bench-4 {hand comparison fails without the cover} -constraints pdk -body {
    lassign [bench -hand [file join $cases sizes.tcl] [case array]] status output
    list $status [regexp -all -inline -line {^(?:hand comparison:|p16b total).*$} $output]
} -result {1 {{hand comparison: fail, largest MIM ratio 1.0000 (p16a), largest total ratio 0.9677 (p16b)} {p16b total ratio 0.9677 is outside 0.98..1.02}}}

test bench-4b {hand comparison fails on the MIM part} -constraints pdk -body {
    lassign [bench -hand [file join $cases sizes_small.tcl] [case array_cover]] status output
    list $status [regexp -all -inline -line {^(?:hand comparison:|p1 MIM).*$} $output]
} -result {1 {{hand comparison: fail, largest MIM ratio 1.0412 (p16a), largest total ratio 1.0414 (p16a)} {p1 MIM ratio 1.0412 is outside 0.98..1.02}}}

test bench-5 {cap high moves the MIM part} {
    lassign [bench -cap high -cell cap_array [case array]] status output
    list $status [regexp -all -inline -line {^(?:p16a|p1 ) .*$} $output]
} {0 {{p16a   topp      8    463.109      4.000    467.109      +0.598} {p1     topp      1     57.889      0.900     58.789      +1.287}}}

test bench-6 {hand values only at nominal capacitance} {
    bench -cap low -hand [file join $cases sizes.tcl] [case array]
} {1 {capacitance.tcl: the hand values are at nominal capacitance, so -hand needs -cap nom}}

test bench-7 {missing netlist} {
    lassign [bench [case nonexistent]] status output
    list $status [string match "capacitance.tcl: netlist *nonexistent.spice cannot be read*" $output]
} {1 1}

test bench-8 {unknown corner} {
    lindex [bench -cap typical [case array]] 0
} 1

test bench-9 {no netlist} {
    lindex [bench -cap nom] 0
} 1

test bench-10 {a group that does not add up} {
    bench [case no_mim]
} {1 {capacitance.tcl: p4b has no MIM to topp}}

cleanupTests
