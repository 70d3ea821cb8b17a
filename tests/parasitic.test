package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing wiring.tcl]

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

proc rounded {table} {
    set result {}
    dict for {net values} $table {
        lappend result $net [lmap value $values {format %.4g $value}]
    }
    return $result
}

# The finger rule against a hand count. Fingers 2 um wide on 0.42 um columns:
# a column has 0.84 um2 and 4.84 um of perimeter, half of each to an inner
# finger.

test rule-1 {four fingers, outer diffusion on s: s has both ends and one inner column} {
    rounded [size::net_junctions {s d s d s} 2.0 0.42]
} {s {2.52 14.52} d {1.68 9.68}}

test rule-2 {four fingers, outer diffusion on d} {
    rounded [size::net_junctions {d s d s d} 2.0 0.42]
} {d {2.52 14.52} s {1.68 9.68}}

test rule-3 {three fingers, outer diffusion on s at the left and d at the right} {
    rounded [size::net_junctions {s d s d} 2.0 0.42]
} {s {1.68 9.68} d {1.68 9.68}}

test rule-4 {three fingers, outer diffusion on d at the left} {
    rounded [size::net_junctions {d s d s} 2.0 0.42]
} {d {1.68 9.68} s {1.68 9.68}}

test rule-5 {a single finger owns both columns} {
    rounded [size::net_junctions {d s} 2.0 0.42]
} {d {0.84 4.84} s {0.84 4.84}}

test rule-6 {a finger at a row end takes the whole outer column and half the inner one} {
    lmap value [size::finger_share {s d s} 0 2.0 0.42] {
        expr {[string is double -strict $value] ? [format %.4g $value] : $value}
    }
} {s 0.84 4.84 d 0.42 2.42}

test rule-7 {a finger past the row end fails} {
    failure {size::finger_share {s d s} 2 2.0 0.42}
} {a row of 2 fingers has no finger 2}

test rule-8 {a garbled width fails} {
    failure {size::finger_share {s d} 0 two 0.42}
} {finger width and column width must be positive, not two and 0.42}

test rule-9 {a row of one column fails} {
    failure {size::finger_share {s} 0 2.0 0.42}
} {a row needs at least two columns, not 1}

# junctions on a netlist

set cell {.subckt cell a b vss
xm1 a g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xm2 b g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xd1 s vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends}

test junction-1 {two fingers of each device share s, the last s column is xm2's alone, the dummy takes the outer vss} {
    set text [size::add_junctions $cell cell {{cell 0.5 {vss s a s b s} {xd1 xm1 xm1 xm2 xm2}}}]
    lmap line [lrange [split $text \n] 1 3] {lrange $line end-3 end}
} {{ad=1 as=1 pd=5 ps=5} {ad=1 as=1.5 pd=5 ps=7.5} {ad=0.5 as=1 pd=2.5 ps=5}}

test junction-2 {an instance in no row fails} {
    failure {size::add_junctions $cell cell {{cell 0.5 {s a s b s} {xm1 xm1 xm2 xm2}}}}
} {cell: xd1 is in no row of the finger rule}

test junction-3 {a row's instance that the netlist lacks fails} {
    failure {size::add_junctions $cell cell {{cell 0.5 {vss s a s b s x} {xd1 xm1 xm1 xm2 xm2 xm3}}}}
} {cell: the rows draw xm3, which the netlist lacks}

test junction-4 {a finger between nets other than its drain and source fails} {
    failure {size::add_junctions $cell cell {{cell 0.5 {vss s b s a s} {xd1 xm1 xm1 xm2 xm2}}}}
} {cell: xm1 has drain a and source s, but its finger lies between s and b}

test junction-5 {a row naming too few fingers fails} {
    failure {size::add_junctions $cell cell {{cell 0.5 {vss s a s b s} {xd1 xm1 xm1 xm2}}}}
} {cell: a row of 6 columns names 4 fingers}

test junction-6 {the comparator's rows draw every instance of its three netlists} {
    set sizes [dict merge $size::comparator_fixed {latch.model pfet_01v8_lvt latch.wf 2 latch.l 1
        latch.fingers 4 load.wf 1.25 load.l 2 load.fingers 4 cross.w 6 tail.fingers 10}]
    set text [wiring::sized_text $sizes]
    list [regexp -all -line {^x\S+ .* ad=} $text] [regexp -all -line {^x} $text]
} {106 106}

test wire-1 {wiring capacitors go inside the subcircuit} {
    lrange [split [size::add_wiring $cell {a 1e-15 b 2e-15}] \n] end-2 end
} {{cwire_a a vss 1e-15} {cwire_b b vss 2e-15} .ends}

test wire-2 {a netlist without .ends fails} {
    failure {size::add_wiring [string map {.ends ""} $cell] {a 1e-15}}
} {the comparator netlist has no .ends for its wiring}

test wire-3 {a garbled wiring value fails} {
    failure {size::add_wiring $cell {a one}}
} {wiring of a is not a capacitance: one}

# reading an extracted netlist

set extracted {* comparator, extracted by Magic
.subckt comparator inp inn vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=1 l=0.15
X1 b g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.25 ps=1.5 w=1 l=0.15
Cw0 a b 1e-15
Cw1 a vss 2e-15
.ends}

test read-1 {areas from ad and as, wiring counted at both nodes} {
    set result [wiring::read_netlist $extracted test]
    list [dict get $result area] [rounded [dict map {node value} [dict get $result wires] {list $value}]]
} {{a 0.5 s 0.5 b 0.5} {a 3e-15 b 1e-15 vss 2e-15}}

test read-2 {a device line without as fails} {
    failure {wiring::read_netlist [string map {"as=0.25 " ""} $extracted] test}
} {test: device line without as: X0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 ps=1.5 w=1 l=0.15}

test read-3 {a garbled capacitor fails} {
    failure {wiring::read_netlist [string map {"Cw1 a vss 2e-15" "Cw1 a vss two"} $extracted] test}
} {test: capacitor line not read: Cw1 a vss two}

test read-4 {an unknown line fails} {
    failure {wiring::read_netlist [string map {"Cw1" "Rw1"} $extracted] test}
} {test: line not read: Rw1 a vss 2e-15}

test read-5 {a netlist without devices fails} {
    failure {wiring::read_netlist "* empty\n.subckt comparator a\n.ends" test}
} {test: no comparator subcircuit with devices}

# node comparison: 30 % for the wiring

proc wires {value} {
    set result [wiring::compare_nodes wiring [dict create la $value] {la 1e-15} la 0.30 1e15 fF]
    list [format %.4f [lindex [dict get $result rows] 0 3]] [llength [dict get $result failures]]
}

test compare-1 {wiring just inside above} {wires 1.2999e-15} {1.2999 0}
test compare-2 {wiring just past above} {wires 1.3001e-15} {1.3001 1}
test compare-3 {wiring just inside below} {wires 0.7001e-15} {0.7001 0}
test compare-4 {wiring just past below} {wires 0.6999e-15} {0.6999 1}

test compare-5 {the node that differs most, first larger} {
    lassign [dict get [wiring::compare_nodes wiring {la 1.5e-15 lb 1.1e-15} {la 1e-15 lb 1e-15} {la lb} 0.30 1e15 fF] \
        worst] node ratio
    list $node [format %.3f $ratio]
} {la 1.500}

test compare-6 {the node that differs most, second larger} {
    lassign [dict get [wiring::compare_nodes wiring {la 1.1e-15 lb 0.5e-15} {la 1e-15 lb 1e-15} {la lb} 0.30 1e15 fF] \
        worst] node ratio
    list $node [format %.3f $ratio]
} {lb 0.500}

test compare-7 {a node the extraction lacks fails} {
    failure {wiring::compare_nodes wiring {la 1e-15} {} la 0.30 1e15 fF}
} {wiring: the extraction has no la}

test compare-8 {a node without wiring in the extraction fails} {
    failure {wiring::compare_nodes wiring {la 1e-15} {la 0.0} la 0.30 1e15 fF}
} {wiring: the extraction gives la no wiring}

test compare-9 {the failure names the node and both figures} {
    dict get [wiring::compare_nodes wiring {la 2e-15} {la 1e-15} la 0.30 1e15 fF] failures
} {{wiring of la: sizing 2.000 fF against 1.000 fF extracted, ratio 2.000}}

# decision time: 10 %

proc decision {sizing} {
    set result [wiring::compare_decision $sizing 1e-9 0.10]
    list [format %.4f [dict get $result ratio]] [llength [dict get $result failures]]
}

test decision-1 {sizing just inside above} {decision 1.0999e-9} {1.0999 0}
test decision-2 {sizing just past above} {decision 1.1001e-9} {1.1001 1}
test decision-3 {sizing just inside below} {decision 0.9001e-9} {0.9001 0}
test decision-4 {sizing just past below} {decision 0.8999e-9} {0.8999 1}

test decision-5 {the bench's 99 ns for a wrong decision fails} {
    failure {wiring::compare_decision 1e-9 99e-9 0.10}
} {decision time 99e-9 is not a decision}

test decision-6 {a garbled figure fails} {
    failure {wiring::compare_decision none 1e-9 0.10}
} {decision time none is not a decision}

# the recovery and kickback assertions on the extracted cell

proc transients {quarter kick_ss} {
    set results [dict create \
        recovery [dict create zero_at 4.3e-9 quarter_at $quarter right_at 5.5e-9 wrong_peak 1e-3] \
        kick_tt {kick_p 0.8e-3 kick_n 0.7e-3} kick_ss [dict create kick_p 0.9e-3 kick_n $kick_ss] \
        kick_ff {kick_p 0.9e-3 kick_n 0.9e-3}]
    dict keys [dict get [wiring::transient_checks $results] failures]
}

test transient-1 {recovery just inside the window, kickback just inside 1.5 mV} {
    transients [expr {4.05e-9 + 0.7499e-9}] 1.4999e-3
} {}

test transient-2 {recovery just past the window} {
    transients [expr {4.05e-9 + 0.7501e-9}] 1.2e-3
} {recovery}

test transient-3 {kickback just past 1.5 mV on the second plate at ss} {
    transients 4.5e-9 1.5001e-3
} {kickback}

test transient-4 {a kickback run without kick_n fails} {
    failure {wiring::transient_checks [dict create recovery {quarter_at 4.5e-9 right_at 5.5e-9 wrong_peak 0} \
        kick_tt {kick_p 1e-3} kick_ss {kick_p 1e-3 kick_n 1e-3} kick_ff {kick_p 1e-3 kick_n 1e-3}]}
} {the kickback run at tt on the extracted cell printed no kick_n}

test transient-5 {a recovery that never reached a quarter lsb fails apart from the window} {
    set results [dict create recovery {right_at 5.5e-9 wrong_peak 0} kick_tt {kick_p 1e-3 kick_n 1e-3} \
        kick_ss {kick_p 1e-3 kick_n 1e-3} kick_ff {kick_p 1e-3 kick_n 1e-3}]
    dict get [wiring::transient_checks $results] failures
} {recovery_sign {extracted cell: recovery: quarter_at was not reached} recovery {extracted cell: recovery: quarter_at was not reached}}

test transient-7 {a wrong decision late in the window fails apart from the window, and is not a listed miss} {
    set results [dict create recovery {quarter_at 4.9e-9 right_at 5.5e-9 wrong_peak 0.82} \
        kick_tt {kick_p 1e-3 kick_n 1e-3} kick_ss {kick_p 1e-3 kick_n 1e-3} kick_ff {kick_p 1e-3 kick_n 1e-3}]
    set failures [dict get [wiring::transient_checks $results] failures]
    lassign [wiring::sorted $failures {recovery "listed here"}] counted listed
    list [llength $counted] [llength $listed]
} {1 1}

test transient-6 {a candidate whose sizing wrote no deck fails} {
    failure {wiring::rerun nosuchcandidate /dev/null}
} "the sizing wrote no recovery deck for nosuchcandidate ([file join $wiring::root build sizing comparator_nosuchcandidate_recovery run.sp])"

# listed misses

test misses-1 {a listed failure is listed, another is counted} {
    wiring::sorted {wiring "la off" decision "slow"} {decision "reason"}
} {{{la off}} {{listed miss decision: slow (reason)}}}

test misses-2 {a listed miss that passes fails} {
    wiring::sorted {} {decision "reason"}
} {{{decision is listed as a miss but passes; take it off the list}} {}}

cleanupTests
