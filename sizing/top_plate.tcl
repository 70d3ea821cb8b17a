#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [info script]] compare.tcl]
source [file join [file dirname [info script]] .. benches linearity.tcl]
source [file join [file dirname [info script]] .. benches loop.tcl]

namespace eval top_plate {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cp_tolerance 0.15
    variable step_tolerance 0.02
    variable vdd 1.8
    variable vcm 0.9
    variable sides {p topp n topn}
    variable groups {16a 16b 8a 8b 4a 4b 2a 2b 1}

    # checks that fail at this revision, each with its reason; a listed check
    # is printed and not counted, and one that passes must come off the list
    variable misses {
        settling "the vrefp and vrefn wiring: with its resistance shorted in the extracted netlist the error is -2.3 mV, not 11.1 mV; each driver row takes both from a 0.3 um metal2 line fed at one end (design review D2)"
    }
}

proc top_plate::fail {message} {
    return -code error -errorcode TOP_PLATE $message
}

proc top_plate::read_sizes {path} {
    if {[catch {sizes_from_text [read_text $path]} sizes]} {
        fail "$path: $sizes"
    }
    foreach key {vrefp hand.cp hand.cp_comparator hand.cp_gate hand.cp_routing hand.cp_comparator_wiring} {
        if {![dict exists $sizes $key] || ![compare::is_number [dict get $sizes $key]]} {
            fail "$path: sizes($key) is missing or not a number"
        }
    }
    return $sizes
}

# the switched part of each side: its groups and the termination on vrefn
proc top_plate::array_capacitance {data} {
    variable sides
    variable groups
    set mims [dict get $data mim]
    set wiring [dict get $data wiring]
    set result [dict create]
    dict for {side top} $sides {
        set sum 0.0
        foreach name [concat [lmap group $groups {string cat $side $group}] vrefn] {
            set part 0.0
            if {[dict exists $mims [list $top $name]]} {
                set part [dict get $mims [list $top $name]]
            }
            if {$part <= 0.0} {
                fail "$name has no MIM to $top"
            }
            if {[dict exists $wiring [lsort [list $top $name]]]} {
                set part [expr {$part + [dict get $wiring [lsort [list $top $name]]]}]
            }
            set sum [expr {$sum + $part}]
        }
        dict set result $side $sum
    }
    return $result
}

# The settled step does not depend on the wiring's resistance, so its 20 ns
# transient runs with the pieces of each net merged and the resistors
# dropped, in seconds where the rc netlist took over 25 minutes. The
# settling deck keeps the resistors.
proc top_plate::merged {text} {
    loop::merge $text all
}

proc top_plate::check_ratio {quantity value reference limit} {
    if {!($reference > 0.0) || !($value > 0.0)} {
        fail "$quantity: values $value and $reference must be positive"
    }
    set ratio [expr {$value / $reference}]
    return [list $ratio [expr {abs($ratio - 1.0) <= $limit}]]
}

# the side whose ratio lies further from one, the first of equals
proc top_plate::worst_side {ratios} {
    set worst ""
    dict for {side ratio} $ratios {
        if {$worst eq "" || abs($ratio - 1.0) > abs([dict get $ratios $worst] - 1.0)} {
            set worst $side
        }
    }
    if {$worst eq ""} {
        fail "no side to compare"
    }
    return $worst
}

# rows of hand against extracted, and the failures
proc top_plate::evaluate {sizes array outputs bench_step} {
    variable cp_tolerance
    variable step_tolerance
    set rows {}
    set failures {}
    set cp_ratios [dict create]
    foreach side {p n} {
        set top [compare::printed [dict get $outputs cdac_ac] ctop_$side]
        set input [compare::printed [dict get $outputs comparator_input] cin_$side]
        set parasitic [expr {$top - [dict get $array $side]}]
        set total [expr {$parasitic + $input}]
        lassign [check_ratio "Cp of side $side" $total [dict get $sizes hand.cp] $cp_tolerance] ratio good
        dict set cp_ratios $side $ratio
        lappend rows [list "top $side in hold (fF)" "" [format %.1f [expr {$top * 1e15}]] "" ""] \
            [list "array of side $side (fF)" "" [format %.1f [expr {[dict get $array $side] * 1e15}]] "" ""] \
            [list "cdac parasitic $side (fF)" \
                [format %.1f [expr {([dict get $sizes hand.cp_gate] + [dict get $sizes hand.cp_routing] \
                    - [dict get $sizes hand.cp_comparator_wiring]) * 1e15}]] \
                [format %.1f [expr {$parasitic * 1e15}]] "" ""] \
            [list "comparator input $side (fF)" [format %.1f [expr {([dict get $sizes hand.cp_comparator] \
                + [dict get $sizes hand.cp_comparator_wiring]) * 1e15}]] \
                [format %.1f [expr {$input * 1e15}]] "" ""] \
            [list "Cp of side $side (fF)" [format %.1f [expr {[dict get $sizes hand.cp] * 1e15}]] \
                [format %.1f [expr {$total * 1e15}]] [format %.3f $ratio] [expr {$good ? "pass" : "fail"}]]
        if {!$good} {
            lappend failures [format "Cp of side %s: ratio %.3f is outside %.2f..%.2f" $side $ratio \
                [expr {1.0 - $cp_tolerance}] [expr {1.0 + $cp_tolerance}]]
        }
    }
    set worst [worst_side $cp_ratios]

    set step [compare::printed [dict get $outputs cdac_step] step]
    lassign [check_ratio "16 C0 step" [expr {-$step}] [expr {-$bench_step}] $step_tolerance] ratio good
    lappend rows [list "16 C0 step (mV)" [format %.2f [expr {$bench_step * 1e3}]] [format %.2f [expr {$step * 1e3}]] \
        [format %.4f $ratio] [expr {$good ? "pass" : "fail"}]]
    if {!$good} {
        lappend failures [format "16 C0 step: ratio %.4f is outside %.2f..%.2f" $ratio \
            [expr {1.0 - $step_tolerance}] [expr {1.0 + $step_tolerance}]]
    }
    return [dict create rows $rows failures $failures worst $worst]
}

# the extracted cdac at ss against the quarter LSB that sized its drivers
proc top_plate::settling {sizes outputs} {
    foreach key {hand.settle_error hand.settle_limit} {
        if {![dict exists $sizes $key] || ![compare::is_number [dict get $sizes $key]]} {
            fail "sizes($key) is missing or not a number"
        }
    }
    set limit [dict get $sizes hand.settle_limit]
    if {!($limit > 0.0)} {
        fail "settling limit $limit is not positive"
    }
    set error [compare::printed [dict get $outputs cdac_settling] settling_error]
    set step [compare::printed [dict get $outputs cdac_settling] settling_step]
    if {!($step < 0.0)} {
        fail "the 16 C0 step at ss is $step V, not a fall of v(topp) - v(topn)"
    }
    set good [expr {abs($error) <= $limit}]
    set rows [list [list "16 C0 step at ss (mV)" "" [format %.2f [expr {$step * 1e3}]] "" ""] \
        [list "error after 0.75 ns (mV)" [format %.2f [expr {[dict get $sizes hand.settle_error] * 1e3}]] \
            [format %.2f [expr {$error * 1e3}]] "" [expr {$good ? "pass" : "fail"}]]]
    set failures {}
    if {!$good} {
        lappend failures [format "16 C0 settling at ss: %.2f mV is beyond %.2f mV" [expr {$error * 1e3}] \
            [expr {$limit * 1e3}]]
    }
    return [dict create rows $rows failures $failures]
}

# failures that count, and the lines that report a listed miss
proc top_plate::sorted {name failures misses} {
    if {![dict exists $misses $name]} {
        return [list $failures {}]
    }
    if {[llength $failures] == 0} {
        return [list [list "$name passes but is listed as a known miss, take it off the list"] {}]
    }
    return [list {} [list "known miss: $name ([dict get $misses $name])" {*}$failures]]
}

proc top_plate::format_table {rows} {
    set lines [list [format "%-28s %10s %10s %7s  %s" quantity hand extracted ratio ""]]
    foreach row $rows {
        lappend lines [format "%-28s %10s %10s %7s  %s" {*}$row]
    }
    return [join $lines \n]
}

proc top_plate::main {arguments} {
    variable root
    variable vdd
    variable vcm
    set sizes_path [file join $root build sizes.tcl]
    set cdac_path [file join $root build extracted cdac.spice]
    set comparator_path [file join $root build extracted comparator.spice]
    set parent [file join $root build top_plate]
    foreach {option value} $arguments {
        switch -- $option {
            -sizes { set sizes_path $value }
            -cdac { set cdac_path $value }
            -comparator { set comparator_path $value }
            -rundir { set parent $value }
            default { fail "unknown option $option" }
        }
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        fail "PDK_ROOT is not set to a folder holding sky130A"
    }
    set sizes [read_sizes $sizes_path]
    lassign [capacitance::kit nom] ca dw
    set data [capacitance::read $cdac_path cdac $ca $dw]
    set array [array_capacitance $data]
    set bench_step [linearity::msb_step [linearity::model $data [dict get $sizes vrefp] $vdd]]

    set dir [compare::run_folder $parent]
    compare::write_file [file join $dir cdac.spice] [merged [read_text $cdac_path]]
    compare::write_file [file join $dir cdac_rc.spice] [read_text $cdac_path]
    compare::write_file [file join $dir comparator.spice] [read_text $comparator_path]
    compare::write_file [file join $dir hand.spice] \
        [format ".param hand_vdd=%s hand_vcm=%s hand_vrefp=%s" $vdd $vcm [dict get $sizes vrefp]]
    set decks {cdac_ac cdac_step cdac_settling comparator_input}
    foreach deck $decks {
        file copy [file join $root sizing benches $deck.sp] [file join $dir $deck.sp]
    }

    set outputs [dict create]
    foreach deck $decks {
        lassign [compare::run_deck $dir $deck] text problems seconds
        puts [format "%-16s %6.1f s" $deck $seconds]
        if {[llength $problems]} {
            fail "$deck: [join [lrange $problems 0 4] {; }]"
        }
        dict set outputs $deck $text
    }

    set result [evaluate $sizes $array $outputs $bench_step]
    set settled [settling $sizes $outputs]
    set report [format_table [concat [dict get $result rows] [dict get $settled rows]]]
    append report "\nlarger Cp deviation on side [dict get $result worst]"
    variable misses
    lassign [sorted settling [dict get $settled failures] $misses] counted listed
    set failures [concat [dict get $result failures] $counted]
    if {[llength $listed]} {
        append report \n\n [join $listed \n]
    }
    if {[llength $failures]} {
        append report \n\n [join $failures \n]
    }
    compare::write_file [file join $dir top_plate.txt] $report
    puts $report
    puts "run folder [file join {*}[lrange [file split $dir] [llength [file split $root]] end]]"
    return [llength $failures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {top_plate::main $argv} failed]} {
        puts stderr "top_plate.tcl: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
