package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing top_plate.tcl]
set cases [file join $here cases top_plate]

# scratch files stay out of the shared tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] top_plate_test_[pid]]
configure -tmpdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

proc ratio {value reference limit} {
    lassign [top_plate::check_ratio quantity $value $reference $limit] ratio good
    list [format %.4f $ratio] $good
}

# cp limit

test ratio-1 {cp just inside above} {
    ratio 1.1499e-13 1e-13 $top_plate::cp_tolerance
} {1.1499 1}

test ratio-2 {cp just past above} {
    ratio 1.1501e-13 1e-13 $top_plate::cp_tolerance
} {1.1501 0}

test ratio-3 {cp just inside below} {
    ratio 0.8501e-13 1e-13 $top_plate::cp_tolerance
} {0.8501 1}

test ratio-4 {cp just past below} {
    ratio 0.8499e-13 1e-13 $top_plate::cp_tolerance
} {0.8499 0}

# step limit

test ratio-5 {step just inside above} {
    ratio 1.0199 1.0 $top_plate::step_tolerance
} {1.0199 1}

test ratio-6 {step just past above} {
    ratio 1.0201 1.0 $top_plate::step_tolerance
} {1.0201 0}

test ratio-7 {step just inside below} {
    ratio 0.9801 1.0 $top_plate::step_tolerance
} {0.9801 1}

test ratio-8 {step just past below} {
    ratio 0.9799 1.0 $top_plate::step_tolerance
} {0.9799 0}

# values that are not positive

test ratio-9 {zero value} {
    failure {top_plate::check_ratio Cp 0.0 1e-13 0.15}
} {Cp: values 0.0 and 1e-13 must be positive}

test ratio-10 {zero reference} {
    failure {top_plate::check_ratio Cp 1e-13 0.0 0.15}
} {Cp: values 1e-13 and 0.0 must be positive}

test ratio-11 {negative value} {
    failure {top_plate::check_ratio Cp -1e-13 1e-13 0.15}
} {Cp: values -1e-13 and 1e-13 must be positive}

test ratio-12 {negative reference} {
    failure {top_plate::check_ratio Cp 1e-13 -1e-13 0.15}
} {Cp: values 1e-13 and -1e-13 must be positive}

test ratio-13 {garbled value} {
    catch {top_plate::check_ratio Cp 1.0e-1x3 1e-13 0.15}
} 1

test ratio-14 {empty value} {
    catch {top_plate::check_ratio Cp {} 1e-13 0.15}
} 1

# worst side

test worst-1 {p further from one, p given first} {
    top_plate::worst_side {p 1.10 n 0.95}
} p

test worst-2 {p further from one, n given first} {
    top_plate::worst_side {n 0.95 p 1.10}
} p

test worst-3 {n further from one, p given first} {
    top_plate::worst_side {p 1.05 n 0.88}
} n

test worst-4 {n further from one, n given first} {
    top_plate::worst_side {n 0.88 p 1.05}
} n

test worst-5 {equal deviations keep the first} {
    list [top_plate::worst_side {p 1.25 n 0.75}] [top_plate::worst_side {n 0.75 p 1.25}]
} {p n}

test worst-6 {no side} {
    failure {top_plate::worst_side {}}
} {no side to compare}

# merged pieces

test merged-1 {resistors dropped and pieces folded} {
    top_plate::merged [join {
        {* cdac, extracted by Magic}
        {.subckt cdac ctln[1] topp topn p16a p2b vrefn vdd vss}
        {X0 topp__label66xt19 p16a__label2xt5 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5}
        {Rw0 topn topn__label67xn24 3.87049}
        {X1 vrefn__label19xt68 p2b_off__label51xt4 p2b__label14xt8 vss__label76xt214 sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 w=5 l=0.15}
        {rw1 topn__label67xn3 topn__label67xt7 1149.84}
        {X22 vdd__label20xt79 ctln[1]__label75xt3 p2b_off__label51xt1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15}
        {Cw0 ctln[1]__label75xn0 topp__label66xn0 5.12625e-17}
        {cw1 topp__label66xn3 vss 1.26313e-14}
        {.ends cdac}
    } \n]
} [join {
    {* cdac, extracted by Magic}
    {.subckt cdac ctln[1] topp topn p16a p2b vrefn vdd vss}
    {X0 topp p16a sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5}
    {X1 vrefn p2b_off p2b vss sky130_fd_pr__nfet_01v8 ad=1.05 pd=5.42 w=5 l=0.15}
    {X22 vdd ctln[1] p2b_off vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15}
    {Cw0 ctln[1] topp 5.12625e-17}
    {cw1 topp vss 1.26313e-14}
    {.ends cdac}
} \n]

test merged-2 {a model name with a double underscore is kept without parameters} {
    top_plate::merged "X3 a__1 b__2 sky130_fd_pr__cap_mim_m3_1"
} {X3 a b sky130_fd_pr__cap_mim_m3_1}

test merged-3 {a resistor joining two nets} {
    failure {top_plate::merged "X0 topp__1 p1__1 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5\nRw5 topp__label66xn1 topn__label67xn2 12.0"}
} {line 2: resistor joins topp and topn}

test merged-4 {a resistor joining two nets, the other way round} {
    failure {top_plate::merged "Rw5 topn__label67xn2 topp 12.0"}
} {line 1: resistor joins topn and topp}

test merged-5 {a resistor without a value} {
    failure {top_plate::merged "* pieces\nRw5 topp__a topp__b"}
} {line 2: unparsed resistor: Rw5 topp__a topp__b}

test merged-6 {a resistor with a word too many} {
    failure {top_plate::merged "Rw5 topp__a topp__b 1.0 tc=0"}
} {line 1: unparsed resistor: Rw5 topp__a topp__b 1.0 tc=0}

test merged-7 {a capacitor without a value} {
    failure {top_plate::merged "Cw7 topp__a vss"}
} {line 1: unparsed capacitor: Cw7 topp__a vss}

test merged-8 {a capacitor with a word too many} {
    failure {top_plate::merged "Cw7 topp__a vss 1e-15 m=2"}
} {line 1: unparsed capacitor: Cw7 topp__a vss 1e-15 m=2}

# sizes

set sizes_text {set sizes(vrefp) 0.641
set sizes(hand.cp) 2.625e-13
set sizes(hand.cp_comparator) 1.272e-13
set sizes(hand.cp_gate) 3.53e-14
set sizes(hand.cp_routing) 1e-13
set sizes(hand.cp_comparator_wiring) 2.2e-14
}

proc sizes_file {name text} {
    makeFile $text $name
}

test sizes-1 {every key read} {
    set sizes [top_plate::read_sizes [sizes_file sizes_full.tcl $sizes_text]]
    lmap key {vrefp hand.cp hand.cp_comparator hand.cp_gate hand.cp_routing hand.cp_comparator_wiring} {
        dict get $sizes $key
    }
} {0.641 2.625e-13 1.272e-13 3.53e-14 1e-13 2.2e-14}

test sizes-2 {a missing key} {
    set path [sizes_file sizes_missing.tcl [regsub -line {^set sizes\(hand.cp_comparator_wiring\).*$} $sizes_text ""]]
    string match "*sizes(hand.cp_comparator_wiring) is missing or not a number" \
        [failure {top_plate::read_sizes $path}]
} 1

test sizes-3 {a garbled Cp} {
    set path [sizes_file sizes_garbled.tcl [string map {2.625e-13 2.62S5e-13} $sizes_text]]
    string match "*sizes(hand.cp) is missing or not a number" [failure {top_plate::read_sizes $path}]
} 1

test sizes-4 {a garbled vrefp} {
    set path [sizes_file sizes_vrefp.tcl [string map {0.641 0.6.41} $sizes_text]]
    string match "*sizes(vrefp) is missing or not a number" [failure {top_plate::read_sizes $path}]
} 1

test sizes-5 {a value that is not finite} {
    set path [sizes_file sizes_nan.tcl [string map {3.53e-14 nan} $sizes_text]]
    string match "*sizes(hand.cp_gate) is missing or not a number" [failure {top_plate::read_sizes $path}]
} 1

test sizes-6 {an unparsed file} {
    set path [sizes_file sizes_unparsed.tcl "set sizes(vrefp) \{0.641\n"]
    string match "$path: *" [failure {top_plate::read_sizes $path}]
} 1

test sizes-7 {an empty file} {
    set path [sizes_file sizes_empty.tcl ""]
    string match "*sizes(vrefp) is missing or not a number" [failure {top_plate::read_sizes $path}]
} 1

test sizes-8 {a missing file} {
    set path [file join [temporaryDirectory] sizes_absent.tcl]
    string match "*sizes_absent.tcl cannot be read" [failure {top_plate::read_sizes $path}]
} 1

# array

# the dictionary capacitance::read gives, 50 fF a unit, with entries replaced or removed
proc array_data {{changes {}} {wiring {}}} {
    set mims [dict create]
    foreach {side top} {p topp n topn} {
        foreach {group units} {16a 8 16b 8 8a 4 8b 4 4a 2 4b 2 2a 1 2b 1 1 1} {
            dict set mims [list $top $side$group] [expr {$units * 50e-15}]
        }
        dict set mims [list $top vrefn] 50e-15
    }
    dict for {key amount} $changes {
        if {$amount eq ""} {
            dict unset mims $key
        } else {
            dict set mims $key $amount
        }
    }
    set pairs [dict create]
    dict for {key amount} $wiring {
        dict set pairs [lsort $key] $amount
    }
    dict create cell cdac ports {} mim $mims wiring $pairs counts {}
}

proc femto {sums} {
    dict map {side amount} $sums {format %.3f [expr {$amount * 1e15}]}
}

test array-1 {mim alone, termination included} {
    femto [top_plate::array_capacitance [array_data]]
} {p 1600.000 n 1600.000}

test array-2 {wiring to own groups and the termination counted, other wiring not} {
    femto [top_plate::array_capacitance [array_data {} {
        {topp p16a} 2e-15 {p8b topp} 1e-15 {topp vrefn} 4e-15 {topn n1} 0.5e-15
        {topp vss} 20e-15 {topp n16a} 0.7e-15 {topp topn} 1.5e-15 {p16a vss} 12e-15
    }]]
} {p 1607.000 n 1600.500}

test array-3 {unequal groups on each side} {
    femto [top_plate::array_capacitance [array_data {{topp p16b} 410e-15 {topn n2a} 47e-15}]]
} {p 1610.000 n 1597.000}

test array-4 {a group without mim} {
    failure {top_plate::array_capacitance [array_data {{topn n8b} {}}]}
} {n8b has no MIM to topn}

test array-5 {a termination without mim} {
    failure {top_plate::array_capacitance [array_data {{topp vrefn} {}}]}
} {vrefn has no MIM to topp}

test array-6 {a group on the other top plate} {
    failure {top_plate::array_capacitance [array_data {{topp p2a} {} {topn p2a} 50e-15}]}
} {p2a has no MIM to topp}

test array-7 {a group of zero mim} {
    failure {top_plate::array_capacitance [array_data {{topp p1} 0.0}]}
} {p1 has no MIM to topp}

test array-8 {case netlist read with pieces and wiring} {
    # 32 units of 50 fF, plus 1.5 + 0.5 fF from topp to p16a and 3 fF from topn to vrefn
    femto [top_plate::array_capacitance [capacitance::read [file join $cases cdac.spice] cdac 2e-15 0.15]]
} {p 1602.000 n 1603.000}

# hand against extracted

# Cp of a side = ctop - array + cin, its ratio Cp / hand.cp. The hand Cp is
# 100 fF, of which the cdac holds 20 + 50 - 10 = 60 fF and the comparator
# input 30 + 10 = 40 fF. The array is 1650 fF on topp and 1700 fF on topn.
set hand [dict create vrefp 0.641 hand.cp 100e-15 hand.cp_comparator 30e-15 hand.cp_gate 20e-15 \
    hand.cp_routing 50e-15 hand.cp_comparator_wiring 10e-15]
set array {p 1650e-15 n 1700e-15}

proc outputs {ctop_p ctop_n cin_p cin_n step} {
    dict create \
        cdac_ac "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nctop_p = $ctop_p\nctop_n = $ctop_n\n" \
        comparator_input "cin_p = $cin_p\ncin_n = $cin_n\n" \
        cdac_step "before_p            =  8.999985e-01\nstep = $step\n"
}

proc evaluate {outputs {bench_step -0.0375}} {
    top_plate::evaluate $::hand $::array $outputs $bench_step
}

proc verdict {result} {
    list [dict get $result worst] [dict get $result failures]
}

# p: 1710 - 1650 + 40 = 100 fF, ratio 1.000
# n: 1765 - 1700 + 42 = 107 fF, ratio 1.070
test evaluate-1 {a passing run} {
    set result [evaluate [outputs 1.710000e-12 1.765000e-12 4.000000e-14 4.200000e-14 -3.750000e-02]]
    list {*}[verdict $result] {*}[lmap index {2 3 4 9 10} {lindex [dict get $result rows] $index}]
} {n {} {{cdac parasitic p (fF)} 60.0 60.0 {} {}} {{comparator input p (fF)} 40.0 40.0 {} {}} {{Cp of side p (fF)} 100.0 100.0 1.000 pass} {{Cp of side n (fF)} 100.0 107.0 1.070 pass} {{16 C0 step (mV)} -37.50 -37.50 1.0000 pass}}

test evaluate-2 {every row present} {
    set result [evaluate [outputs 1.71e-12 1.765e-12 4.0e-14 4.2e-14 -3.75e-02]]
    lmap row [dict get $result rows] {lindex $row 0}
} {{top p in hold (fF)} {array of side p (fF)} {cdac parasitic p (fF)} {comparator input p (fF)} {Cp of side p (fF)} {top n in hold (fF)} {array of side n (fF)} {cdac parasitic n (fF)} {comparator input n (fF)} {Cp of side n (fF)} {16 C0 step (mV)}}

# p: 1725.1 - 1650 + 40 = 115.1 fF, ratio 1.151
test evaluate-3 {cp just past above on p} {
    verdict [evaluate [outputs 1.7251e-12 1.76e-12 4.0e-14 4.0e-14 -3.75e-02]]
} {p {{Cp of side p: ratio 1.151 is outside 0.85..1.15}}}

# p: 1724.9 - 1650 + 40 = 114.9 fF, ratio 1.149
test evaluate-4 {cp just inside above on p} {
    verdict [evaluate [outputs 1.7249e-12 1.76e-12 4.0e-14 4.0e-14 -3.75e-02]]
} {p {}}

# n: 1742.9 - 1700 + 42 = 84.9 fF, ratio 0.849
test evaluate-5 {cp just past below on n} {
    verdict [evaluate [outputs 1.71e-12 1.7429e-12 4.0e-14 4.2e-14 -3.75e-02]]
} {n {{Cp of side n: ratio 0.849 is outside 0.85..1.15}}}

# n: 1743.1 - 1700 + 42 = 85.1 fF, ratio 0.851
test evaluate-6 {cp just inside below on n} {
    verdict [evaluate [outputs 1.71e-12 1.7431e-12 4.0e-14 4.2e-14 -3.75e-02]]
} {n {}}

# p: 1720 - 1650 + 40 = 110 fF, ratio 1.10; n: 1746 - 1700 + 42 = 88 fF, ratio 0.88
test evaluate-7 {worst side n, below one} {
    verdict [evaluate [outputs 1.72e-12 1.746e-12 4.0e-14 4.2e-14 -3.75e-02]]
} {n {}}

# p: 1698 - 1650 + 40 = 88 fF, ratio 0.88; n: 1768 - 1700 + 42 = 110 fF, ratio 1.10
test evaluate-8 {worst side p, below one} {
    verdict [evaluate [outputs 1.698e-12 1.768e-12 4.0e-14 4.2e-14 -3.75e-02]]
} {p {}}

# p: 1690 - 1650 + 40 = 80 fF, ratio 0.80; n: 1820 - 1700 + 42 = 162 fF, ratio 1.62
test evaluate-9 {both sides past, worst n} {
    verdict [evaluate [outputs 1.69e-12 1.82e-12 4.0e-14 4.2e-14 -3.75e-02]]
} {n {{Cp of side p: ratio 0.800 is outside 0.85..1.15} {Cp of side n: ratio 1.620 is outside 0.85..1.15}}}

test evaluate-10 {step just past above} {
    verdict [evaluate [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 -3.8288e-02]]
} {n {{16 C0 step: ratio 1.0210 is outside 0.98..1.02}}}

test evaluate-11 {step just inside below} {
    lindex [dict get [evaluate [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 -3.6788e-02]] rows] end
} {{16 C0 step (mV)} -37.50 -36.79 0.9810 pass}

test evaluate-12 {step just past below} {
    verdict [evaluate [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 -3.6712e-02]]
} {n {{16 C0 step: ratio 0.9790 is outside 0.98..1.02}}}

test evaluate-13 {step of the swapped sign} {
    failure {evaluate [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 3.75e-02]}
} {16 C0 step: values -0.0375 and 0.0375 must be positive}

test evaluate-14 {bench step of the swapped sign} {
    failure {evaluate [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 -3.75e-02] 0.0375}
} {16 C0 step: values 0.0375 and -0.0375 must be positive}

test evaluate-15 {a step of zero} {
    failure {evaluate [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 0.0]}
} {16 C0 step: values -0.0 and 0.0375 must be positive}

test evaluate-16 {a top plate capacitance missing} {
    set outputs [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 -3.75e-02]
    dict set outputs cdac_ac "ctop_p = 1.71e-12\n"
    failure {evaluate $outputs}
} {ngspice printed no value for ctop_n}

test evaluate-17 {an input capacitance missing} {
    set outputs [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 -3.75e-02]
    dict set outputs comparator_input "cin_n = 4.2e-14\n"
    failure {evaluate $outputs}
} {ngspice printed no value for cin_p}

test evaluate-18 {the step missing} {
    set outputs [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 -3.75e-02]
    dict set outputs cdac_step "before_p = 8.999985e-01\nafter_p = 8.8e-01\n"
    failure {evaluate $outputs}
} {ngspice printed no value for step}

test evaluate-19 {a garbled top plate capacitance} {
    failure {evaluate [outputs 1.7l0e-12 1.76e-12 4.0e-14 4.2e-14 -3.75e-02]}
} {unparsed value for ctop_p: ctop_p = 1.7l0e-12}

test evaluate-20 {a deck without output} {
    set outputs [outputs 1.71e-12 1.76e-12 4.0e-14 4.2e-14 -3.75e-02]
    dict unset outputs comparator_input
    catch {evaluate $outputs}
} 1

# n: 1650 - 1700 + 42 = -8 fF
test evaluate-21 {a top plate below its array} -body {
    failure {evaluate [outputs 1.71e-12 1.65e-12 4.0e-14 4.2e-14 -3.75e-02]}
} -match glob -result {Cp of side n: values -7.99*e-15 and 100e-15 must be positive}

test table-1 {table lines} {
    set result [evaluate [outputs 1.71e-12 1.765e-12 4.0e-14 4.2e-14 -3.75e-02]]
    set lines [split [top_plate::format_table [dict get $result rows]] \n]
    list [llength $lines] [regexp -all -inline {\S+} [lindex $lines 0]] [regexp -all -inline {\S+} [lindex $lines end]]
} {12 {quantity hand extracted ratio} {16 C0 step (mV) -37.50 -37.50 1.0000 pass}}

# settling at ss against the quarter LSB of 4.6875 mV

set settle_sizes [dict create hand.settle_error 4.384e-3 hand.settle_limit 4.6875e-3]

proc settled {error {step -0.3146}} {
    set result [top_plate::settling $::settle_sizes \
        [dict create cdac_settling "settling_step = $step\nsettling_error = $error\n"]]
    list [lindex [dict get $result rows] end end] [dict get $result failures]
}

test settling-1 {just inside, still rising} {
    settled -4.687e-03
} {pass {}}

test settling-2 {just past, still rising} {
    settled -4.688e-03
} {fail {{16 C0 settling at ss: -4.69 mV is beyond 4.69 mV}}}

test settling-3 {just inside, overshoot} {
    settled 4.687e-03
} {pass {}}

test settling-4 {just past, overshoot} {
    lindex [settled 4.688e-03] 0
} fail

test settling-5 {a step that rises is refused} {
    failure {settled -1e-3 0.3146}
} {the 16 C0 step at ss is 0.3146 V, not a fall of v(topp) - v(topn)}

test settling-6 {error not printed} {
    failure {top_plate::settling $settle_sizes [dict create cdac_settling "settling_step = -0.31\n"]}
} {ngspice printed no value for settling_error}

test settling-7 {garbled error} {
    failure {settled 4.1e-03x}
} {unparsed value for settling_error: settling_error = 4.1e-03x}

test settling-8 {no deck output} {
    failure {top_plate::settling $settle_sizes [dict create]}
} {key "cdac_settling" not known in dictionary}

test settling-9 {sizes without the limit} {
    failure {top_plate::settling {hand.settle_error 4.384e-3} \
        [dict create cdac_settling "settling_step = -0.31\nsettling_error = 1e-3\n"]}
} {sizes(hand.settle_limit) is missing or not a number}

# listed misses

test misses-1 {a listed check that fails is reported, not counted} {
    top_plate::sorted settling {{16 C0 settling at ss: 11.17 mV is beyond 4.69 mV}} {settling "rows fed from one end"}
} {{} {{known miss: settling (rows fed from one end)} {16 C0 settling at ss: 11.17 mV is beyond 4.69 mV}}}

test misses-2 {an unlisted check that fails is counted} {
    top_plate::sorted settling {{16 C0 settling at ss: 11.17 mV is beyond 4.69 mV}} {other "some reason"}
} {{{16 C0 settling at ss: 11.17 mV is beyond 4.69 mV}} {}}

test misses-3 {a listed check that passes must come off the list} {
    top_plate::sorted settling {} {settling "rows fed from one end"}
} {{{settling passes but is listed as a known miss, take it off the list}} {}}

test misses-4 {an unlisted check that passes} {
    top_plate::sorted settling {} {}
} {{} {}}

cleanupTests
file delete -force $scratch
