#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [info script]] size.tcl]

# The sizing's junction and wiring model of the comparator against the
# extracted cell: the junction area of each internal node from the finger
# rule against the extraction's ad and as, the wiring table against the sum
# of the extracted couplings of each node, and the chosen candidate's
# decision time at ss against the decision bench on the extracted cell.

namespace eval wiring {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable nodes {da db s nb lt xa xb la lb ba bb clkb d1 d2 d3 e1 eq}
    variable junction_tolerance 0.10
    variable decision_tolerance 0.10

    # the sizing's transient decks that run again on the extracted cell
    variable decks {recovery recovery recovery_tt recovery kick_tt kick kick_ss kick kick_ff kick}

    # checks that fail at this revision, each with its reason; a listed check
    # is printed and not counted, and one that passes must come off the list
    variable misses {}
}

proc wiring::fail {message} {
    return -code error -errorcode WIRING $message
}

proc wiring::added {table key value} {
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
    return $table
}

# Per node of an extracted or sized netlist: the junction area from ad and
# as, and the capacitance of every C element, counted at both its nodes.
# Instances of subcircuits and comments are passed over; any other line that
# is not read fails.
proc wiring::read_netlist {text what} {
    set area [dict create]
    set wires [dict create]
    set devices 0
    set subckt 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            incr subckt
            continue
        }
        if {$word in {.ends .end}} continue
        switch -regexp -- $word {
            {^x} {
                if {![regexp {\msky130_fd_pr__\S+} $line]} continue
                if {![regexp {^\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s(.*)$} $line -> drain source rest]} {
                    fail "$what: device line not read: $line"
                }
                foreach {key node} [list ad $drain as $source] {
                    if {![regexp "\\m$key=(\\S+)" $rest -> value] || ![string is double -strict $value]} {
                        fail "$what: device line without $key: $line"
                    }
                    set area [added $area $node $value]
                }
                incr devices
            }
            {^c} {
                if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]] || [lindex $line 3] < 0.0} {
                    fail "$what: capacitor line not read: $line"
                }
                lassign $line - a b value
                foreach node [list $a $b] {
                    set wires [added $wires $node $value]
                }
            }
            default {
                fail "$what: line not read: $line"
            }
        }
    }
    if {$subckt != 1 || $devices == 0} {
        fail "$what: no comparator subcircuit with devices"
    }
    return [dict create area $area wires $wires]
}

# {node figure reference ratio} rows and failures: each node's figure against
# its reference within the tolerance, and the node that differs most
proc wiring::compare_nodes {what figures references nodes tolerance scale unit} {
    set rows {}
    set failures {}
    set worst ""
    foreach node $nodes {
        foreach {name table} [list sizing $figures extraction $references] {
            if {![dict exists $table $node]} {
                fail "$what: the $name has no $node"
            }
        }
        set figure [dict get $figures $node]
        set reference [dict get $references $node]
        if {$reference <= 0.0} {
            fail "$what: the extraction gives $node no $what"
        }
        set ratio [expr {$figure / $reference}]
        lappend rows [list $node $figure $reference $ratio]
        if {$worst eq "" || abs($ratio - 1.0) > abs([lindex $worst 1] - 1.0)} {
            set worst [list $node $ratio]
        }
        if {abs($ratio - 1.0) > $tolerance} {
            lappend failures [format "%s of %s: sizing %.3f %s against %.3f %s extracted, ratio %.3f" $what $node \
                [expr {$figure * $scale}] $unit [expr {$reference * $scale}] $unit $ratio]
        }
    }
    return [dict create rows $rows failures $failures worst $worst]
}

proc wiring::compare_decision {sizing extracted tolerance} {
    foreach value [list $sizing $extracted] {
        if {![string is double -strict $value] || $value <= 0.0 || $value >= 99e-9} {
            fail "decision time $value is not a decision"
        }
    }
    set ratio [expr {$sizing / $extracted}]
    set failures {}
    if {abs($ratio - 1.0) > $tolerance} {
        lappend failures [format "decision at ss: sizing %.3f ns against %.3f ns extracted, ratio %.3f" \
            [expr {$sizing * 1e9}] [expr {$extracted * 1e9}] $ratio]
    }
    return [dict create ratio $ratio failures $failures]
}

# failures split into counted and listed, by the misses' names
proc wiring::sorted {failures misses} {
    set counted {}
    set listed {}
    foreach {name failure} $failures {
        if {[dict exists $misses $name]} {
            lappend listed "listed miss $name: $failure ([dict get $misses $name])"
        } else {
            lappend counted $failure
        }
    }
    dict for {name reason} $misses {
        if {$name ni [dict keys $failures]} {
            lappend counted "$name is listed as a miss but passes; take it off the list"
        }
    }
    return [list $counted $listed]
}

# the sizing's netlists with the finger rule's junctions and the wiring table
proc wiring::sized_text {sizes} {
    variable root
    set texts {}
    foreach cell {comparator pair_cc mirror_p} {
        dict set texts $cell [read_text [file join $root netlist $cell.spice] netlist]
    }
    set rows [size::comparator_rows $sizes [regexp -all -line {^xa\d+\s} [dict get $texts pair_cc]] \
        [regexp -all -line {^xa\d+\s} [dict get $texts mirror_p]]]
    set text ""
    foreach cell {comparator pair_cc mirror_p} {
        set body [size::add_junctions [dict get $texts $cell] $cell $rows]
        # the instances of pair_cc and mirror_p become the comparator's own
        if {$cell eq "pair_cc"} {
            set body [string map {" da " " da " " ga " " inp " " gb " " inn "} $body]
        } elseif {$cell eq "mirror_p"} {
            set body [string map {" out " " nb "} $body]
        }
        append text [join [lmap line [split $body \n] {
            expr {[regexp -nocase {^(\.subckt|\.ends|x\S+(\s+\S+)+\s+(pair_cc|mirror_p)\s*$)} $line] ? [continue] : $line}
        }] \n] \n
    }
    return ".subckt comparator\n$text\n.ends"
}

# Each deck of the chosen candidate's sizing runs again in its own folder
# with the extracted cell as comparator.spice, one ngspice thread each.
proc wiring::rerun {choice netlist} {
    variable root
    variable decks
    set dir [file join $root build wiring]
    file delete -force $dir
    set runs {}
    foreach {name kind} $decks {
        set source [file join $root build sizing comparator_${choice}_$name]
        set deck [file join $source run.sp]
        if {![file readable $deck]} {
            fail "the sizing wrote no $name deck for $choice ($deck)"
        }
        set folder [file join $dir $name]
        file mkdir $folder
        file copy $deck [file join $folder run.sp]
        foreach cell {pair_cc mirror_p} {
            file copy [file join $source $cell.spice] [file join $folder $cell.spice]
        }
        file copy $netlist [file join $folder comparator.spice]
        lappend runs $name [open "|sh -c {cd [list $folder] && exec ngspice -b run.sp 2>&1}" r]
    }
    set results [dict create]
    foreach {name pipe} $runs {
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            fail "ngspice run $name on the extracted cell failed: $message"
        }
        foreach line [regexp -all -inline -line {^.*(?:Error|error:).*$} $output] {
            fail "ngspice run $name on the extracted cell: $line"
        }
        dict set results $name [size::figures $output]
    }
    return $results
}

# the sizing's recovery and kickback assertions on the extracted cell's runs
proc wiring::transient_checks {results} {
    set window $size::window
    set half [expr {[lindex [size::spec_corner ss] 2] / 2.0}]
    set failures {}
    set rows {}
    set recovery [dict get $results recovery]
    if {[catch {size::check_recovery_sign $recovery $half} value]} {
        lappend failures recovery_sign "extracted cell: $value"
    }
    if {[catch {size::check_recovery $recovery $window $half} value]} {
        lappend failures recovery "extracted cell: $value"
    }
    # the instants of the sizing's recovery deck: the step at 4.05 ns, the
    # window's end 0.025 ns after the next clkc rise
    if {[dict exists $recovery quarter_at]} {
        lappend rows [format "recovery at ss: a quarter lsb %.3f ns after the step" \
            [expr {([dict get $recovery quarter_at] - 4.05e-9) * 1e9}]]
    }
    if {[dict exists $recovery right_at]} {
        lappend rows [format "recovery at ss: decided %.3f ns after the window" \
            [expr {([dict get $recovery right_at] - 4.025e-9 - $window) * 1e9}]]
    }

    # at tt the sizing reports the recovery and asserts nothing, and so here
    if {[dict exists $results recovery_tt]} {
        set tt [dict get $results recovery_tt]
        set line "recovery at tt, reported:"
        if {[dict exists $tt quarter_at]} {
            append line [format " a quarter lsb %.3f ns after the step" [expr {([dict get $tt quarter_at] - 4.05e-9) * 1e9}]]
        }
        if {[dict exists $tt wrong_peak]} {
            append line [format ", wrong output up to %.3f V" [dict get $tt wrong_peak]]
        }
        lappend rows $line
    }
    set kicks [dict create]
    foreach corner {tt ss ff} {
        set figures [dict get $results kick_$corner]
        foreach key {kick_p kick_n} {
            if {![dict exists $figures $key]} {
                fail "the kickback run at $corner on the extracted cell printed no $key"
            }
        }
        dict set kicks $corner [expr {max([dict get $figures kick_p], [dict get $figures kick_n])}]
        lappend rows [format "kickback at %s: %.3f mV" $corner [expr {[dict get $kicks $corner] * 1e3}]]
    }
    if {[catch {size::check_at_most kickback $kicks [expr {$size::kick_row - $size::kick_margin}] 1e3 mV} value]} {
        lappend failures kickback "extracted cell: $value"
    }
    return [dict create rows $rows failures $failures]
}

proc wiring::decision_at_ss {netlist} {
    variable root
    set output [exec tclsh [file join $root benches run.tcl] -corner ss -netlist $netlist \
        [file join $root benches decision.sp] 2>@1]
    if {![regexp -line {^tdec_ns\s*=\s*(\S+)} $output -> value] || ![string is double -strict $value]} {
        fail "the decision bench printed no tdec_ns"
    }
    return [expr {$value * 1e-9}]
}

proc wiring::main {arguments} {
    variable root
    variable nodes
    variable junction_tolerance
    variable decision_tolerance
    variable misses
    set sizes_path [file join $root build sizes.tcl]
    set figures_path [file join $root build sizing comparator.tcl]
    set extracted_path [file join $root build extracted comparator.spice]
    foreach {option value} $arguments {
        switch -- $option {
            -sizes { set sizes_path $value }
            -figures { set figures_path $value }
            -extracted { set extracted_path $value }
            default { fail "unknown option $option" }
        }
    }
    if {[catch {sizes_from_text [read_text $sizes_path]} sizes]} {
        fail "$sizes_path: $sizes"
    }
    if {[catch {read_text $figures_path} text]} {
        fail $text
    }
    namespace eval figures [list eval $text]
    if {![info exists figures::figures] || ![dict exists $figures::figures decisions ss]} {
        fail "$figures_path holds no decision time at ss"
    }
    set extracted [read_netlist [read_text $extracted_path "extracted netlist"] $extracted_path]
    set sized [read_netlist [sized_text $sizes] "the sizing's netlist"]

    set junctions [compare_nodes "junction area" [dict get $sized area] [dict get $extracted area] $nodes \
        $junction_tolerance 1.0 um2]
    set wires [compare_nodes wiring $size::node_wiring [dict get $extracted wires] $nodes \
        $size::wiring_tolerance 1e15 fF]
    set sizing_decision [dict get $figures::figures decisions ss]
    set extracted_decision [decision_at_ss $extracted_path]
    set decision [compare_decision $sizing_decision $extracted_decision $decision_tolerance]
    set transients [transient_checks [rerun [dict get $figures::figures chosen] $extracted_path]]

    set lines [list [format "%-6s %12s %12s %7s %12s %12s %7s" node "area sized" extracted ratio \
        "wiring fF" extracted ratio]]
    foreach junction [dict get $junctions rows] wire [dict get $wires rows] {
        lassign $junction node area area_extracted area_ratio
        lassign $wire - wiring wiring_extracted wiring_ratio
        lappend lines [format "%-6s %12.3f %12.3f %7.3f %12.2f %12.2f %7.3f" $node $area $area_extracted $area_ratio \
            [expr {$wiring * 1e15}] [expr {$wiring_extracted * 1e15}] $wiring_ratio]
    }
    lappend lines [format "decision at ss: sizing %.3f ns, extracted %.3f ns, ratio %.3f" \
        [expr {$sizing_decision * 1e9}] [expr {$extracted_decision * 1e9}] [dict get $decision ratio]]
    lappend lines {*}[dict get $transients rows]
    set failures {}
    foreach {name result} [list junctions $junctions wiring $wires decision $decision] {
        foreach failure [dict get $result failures] {
            lappend failures $name $failure
        }
    }
    lappend failures {*}[dict get $transients failures]
    lassign [sorted $failures $misses] counted listed
    set report [join $lines \n]
    if {[llength $listed]} {
        append report \n\n [join $listed \n]
    }
    if {[llength $counted]} {
        append report \n\n [join $counted \n]
    }
    puts $report
    return [llength $counted]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} failed]} {
        puts stderr "wiring.tcl: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
