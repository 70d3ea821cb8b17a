package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing size.tcl]

proc sizing_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

set figures_path [file join $root build sizing comparator.tcl]
testConstraint figures [file readable $figures_path]
if {[testConstraint figures]} {
    source $figures_path
}

# saturation margin and overdrive

test comparator-1 {margin just inside the limit} {
    size::check_at_least "saturation margin" {{tt tail} 0.0501 {ss tail} 0.08} 0.05
} {{tt tail} 0.0501}

test comparator-2 {margin just past the limit} {
    sizing_error {size::check_at_least "saturation margin" {{tt tail} 0.0499 {ss tail} 0.08} 0.05}
} {saturation margin 49.9 mV at tt tail, below 50.0 mV}

test comparator-3 {least margin picked, first smaller} {
    size::check_at_least "saturation margin" {{ss pair a} 0.06 {ff mirror} 0.09} 0.05
} {{ss pair a} 0.06}

test comparator-4 {least margin picked, second smaller} {
    size::check_at_least "saturation margin" {{ff mirror} 0.09 {ss pair a} 0.06} 0.05
} {{ss pair a} 0.06}

test comparator-5 {overdrive just past the limit} {
    sizing_error {size::check_at_least "latch overdrive" {{ff latch a} 0.1995 {ff latch b} 0.1995} 0.2}
} {latch overdrive 199.5 mV at ff latch a, below 200.0 mV}

test comparator-6 {overdrive just inside the limit} {
    size::check_at_least "latch overdrive" {{ff latch a} 0.2005 {tt latch b} 0.4} 0.2
} {{ff latch a} 0.2005}

test comparator-7 {garbled margin fails} {
    sizing_error {size::check_at_least "saturation margin" {{tt tail} none} 0.05}
} {tt tail has no value (none)}

test comparator-8 {no margins fails} {
    sizing_error {size::check_at_least "saturation margin" {} 0.05}
} {no values to compare}

# kickback and decision time

test comparator-9 {kickback just inside the margin} {
    size::check_at_most kickback {tt 1.2e-3 ss 1.499e-3} 1.5e-3 1e3 mV
} {ss 1.499e-3}

test comparator-10 {kickback just past the margin} {
    sizing_error {size::check_at_most kickback {tt 1.2e-3 ss 1.501e-3} 1.5e-3 1e3 mV}
} {kickback 1.501 mV at ss, above 1.500 mV}

test comparator-11 {largest decision picked, first larger} {
    size::check_at_most "decision time" {ss 1.1e-9 tt 0.7e-9} 1.5e-9 1e9 ns
} {ss 1.1e-9}

test comparator-12 {largest decision picked, second larger} {
    size::check_at_most "decision time" {tt 0.7e-9 ss 1.1e-9} 1.5e-9 1e9 ns
} {ss 1.1e-9}

# recovery

test comparator-13 {recovery inside the window} {
    format %.3g [size::check_recovery {quarter_at 4.79e-9 right_at 5.5e-9 wrong_peak 0.01} 0.75e-9 0.81]
} 7.4e-10

test comparator-14 {recovery just past the window} {
    sizing_error {size::check_recovery {quarter_at 4.81e-9 right_at 5.5e-9 wrong_peak 0.01} 0.75e-9 0.81}
} {recovery: 0.760 ns to a quarter lsb, the window is 0.750 ns}

test comparator-15 {wrong output at the window's end fails} {
    sizing_error {size::check_recovery {quarter_at 4.5e-9 right_at 5.5e-9 wrong_peak 0.82} 0.75e-9 0.81}
} {recovery: the wrong output rose at the end of the window}

test comparator-16 {missing right output fails} {
    sizing_error {size::check_recovery {quarter_at 4.5e-9 wrong_peak 0.01} 0.75e-9 0.81}
} {recovery: right_at was not reached}

test comparator-17 {six cycles just inside the frame} {
    format %.4g [size::check_cycles 0.99e-9 0.75e-9 0.24e-9 6 12e-9]
} 1.188e-08

test comparator-18 {six cycles just past the frame} {
    sizing_error {size::check_cycles 1.02e-9 0.75e-9 0.24e-9 6 12e-9}
} {6 cycles take 12.06 ns, above 12.00 ns}

# offset

test comparator-19 {systematic offset just inside} {
    size::check_systematic -0.49e-3 0.5e-3
} -0.49e-3

test comparator-20 {systematic offset just past, either sign} {
    list [sizing_error {size::check_systematic 0.51e-3 0.5e-3}] [sizing_error {size::check_systematic -0.51e-3 0.5e-3}]
} {{systematic offset 0.510 mV is not below 0.500 mV} {systematic offset -0.510 mV is not below 0.500 mV}}

test comparator-21 {shares just past the target} {
    sizing_error {size::check_offset {pair 1.5e-3 latch 1.0e-3 cross 0.96e-3 loads 0.3e-3 regen 0.4e-3} 2.1e-3}
} {offset budget does not close: sigma 2.103 mV > 2.100 mV, largest pair 1.500 mV}

test comparator-22 {shares just inside the target} {
    format %.4g [size::check_offset {pair 1.5e-3 latch 1.0e-3 cross 0.95e-3 loads 0.3e-3 regen 0.4e-3} 2.1e-3]
} 0.002098

test comparator-23 {planted shift adds to the kit's delvto} {
    size::plant_lines {{xpair.xa1 nfet_01v8} {xcrossa pfet_01v8}} 0.01
} "let shifted = @m.xdut.xpair.xa1.msky130_fd_pr__nfet_01v8\[delvto\] + 0.01
alter @m.xdut.xpair.xa1.msky130_fd_pr__nfet_01v8\[delvto\] = \$&shifted
let shifted = @m.xdut.xcrossa.msky130_fd_pr__pfet_01v8\[delvto\] + 0.01
alter @m.xdut.xcrossa.msky130_fd_pr__pfet_01v8\[delvto\] = \$&shifted"

# hand comparison

test comparator-24 {hand value just inside 15 %} {
    format %.3f [size::check_hand gain 2.3 2.0 0.15]
} 1.150

test comparator-25 {hand value just past 15 %, either side} {
    list [sizing_error {size::check_hand gain 2.31 2.0 0.15}] [sizing_error {size::check_hand gain 1.69 2.0 0.15}]
} {{gain: hand 2.31 against simulated 2, ratio 1.155} {gain: hand 1.69 against simulated 2, ratio 0.845}}

# netlist rules

set sizes [dict create latch.model pfet_01v8_lvt tail.wf 4 tail.l 1 load.wf 1.25 load.l 2 equal.wf 1.6 equal.l 0.15 \
    clock.wp 2 clock.wn 1 delay.wp 1 delay.wn 0.5 delay.l 0.25 nor.wp 6 nor.wn 1 ltail.wf 4 ltail.l 0.15 \
    latch.wf 4 latch.l 1 cross.w 6 cross.l 0.15 regen.w 2 regen.l 0.15 reset.w 1 \
    buffer.wp 2 buffer.wn 0.42 drive.wp 2 drive.wn 1]

test comparator-26 {latch rule sets model, width and length} {
    lindex [size::rewrite_netlist "xlatcha1 xa da lt vdd sky130_fd_pr__pfet_01v8 w=25.15 l=0.5" \
        [size::comparator_rules $sizes]] 0
} {xlatcha1 xa da lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1}

test comparator-27 {tail dummies follow the tail, loads keep their own length} {
    lindex [size::rewrite_netlist "xtaild1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nxloadd2 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=3 l=0.5" \
        [size::comparator_rules $sizes]] 0
} "xtaild1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\nxloadd2 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=1.25 l=2"

test comparator-28 {every device of the netlist falls under one rule} {
    set text [read_text [file join $root netlist comparator.spice] netlist]
    size::check_sized $text [size::comparator_rules $sizes] comparator.spice
} {}

test comparator-35 {cross-pair dummies take half the cross width, equaliser fingers their own} {
    lindex [size::rewrite_netlist "xcrossdb2 xb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\nxregenda1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=1\nxequal4 db eq da vss sky130_fd_pr__nfet_01v8 w=8 l=1" \
        [size::comparator_rules $sizes]] 0
} "xcrossdb2 xb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15\nxregenda1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxequal4 db eq da vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15"

# listed misses of the candidate search

test comparator-36 {a listed check's failure is kept apart and does not stop the candidate} {
    set size::comparator_misses {recovery "reason"}
    set result [dict create failures {}]
    set passed [size::run_checks result {{recovery {error "late"}} {kickback {expr 1}}}]
    list $passed [dict get $result failures] [dict get $result listed] [dict get $result checked]
} {1 {} {recovery late} {kickback 1}}

test comparator-37 {an unlisted check's failure stops the candidate} {
    set size::comparator_misses {recovery "reason"}
    set result [dict create failures {}]
    set passed [size::run_checks result {{kickback {error "high"}} {recovery {expr 1}}}]
    list $passed [dict get $result failures]
} {0 {kickback high}}

test comparator-38 {a listed check that passes on the chosen candidate fails} {
    set size::comparator_misses {recovery "reason"}
    sizing_error {size::check_listed {name fast checked {recovery 1} listed {}}}
} {comparator check recovery is listed as a miss but passes on fast; take it off the list}

test comparator-40 {recovery sign just inside half the supply} {
    size::check_recovery_sign {quarter_at 4.9e-9 right_at 5.5e-9 wrong_peak 0.8099} 0.81
} 5.5e-9

test comparator-41 {recovery sign just past half the supply, and a missing figure} {
    list [sizing_error {size::check_recovery_sign {quarter_at 4.9e-9 right_at 5.5e-9 wrong_peak 0.8101} 0.81}] \
        [sizing_error {size::check_recovery_sign {quarter_at 4.9e-9 wrong_peak 0.01} 0.81}]
} {{recovery: the wrong output rose at the end of the window} {recovery: right_at was not reached}}

test comparator-42 {a wrong recovery decision stops a candidate although the window is listed} {
    set size::comparator_misses {recovery "reason"}
    set result [dict create failures {}]
    set late {quarter_at 4.9e-9 right_at 5.5e-9 wrong_peak 0.9}
    set passed [size::run_checks result [list [list recovery_sign [list size::check_recovery_sign $late 0.81]] \
        [list recovery [list size::check_recovery $late 0.75e-9 0.81]]]]
    list $passed [dict keys [dict get $result failures]] [dict keys [dict get $result listed]]
} {0 recovery_sign recovery}

test comparator-39 {a listed check that fails on the chosen candidate is accepted} {
    set size::comparator_misses {recovery "reason"}
    sizing_error {size::check_listed {name fast checked {kickback 1} listed {recovery late}}}
} {no error}

# clocking of the offset decks

test comparator-43 {the window clocking is the offset bench's clkc, read 40 ps before the second fall} {
    set clocking [dict get [size::offset_clockings 0.75e-9] window]
    set bench [read_text [file join $root benches offset.sp] bench]
    regexp -line {^vclock clkc 0 (pulse\(.*\))$} $bench -> source
    list [expr {[dict get $clocking @CLOCK@] eq $source}] [dict get $clocking @READ@]
} {1 5.42n}

test comparator-44 {a longer window lengthens the low phase alone} {
    dict get [size::offset_clockings 1e-9] window
} {@CLOCK@ {pulse(0 {vdd} 1n 20p 20p 1.96n 2.98n)} @READ@ 5.92n}

test comparator-45 {the window's offset total is listed, the settled one still stops a candidate} {
    set size::comparator_misses {window_offset "reason"}
    set result [dict create failures {}]
    set passed [size::run_checks result [list \
        [list offset [list size::check_offset {pair 1.5e-3 latch 1.5e-3} 2.1e-3]] \
        [list window_offset [list size::check_offset {pair 1.5e-3 latch 1.6e-3} 2.1e-3]]]]
    list $passed [dict keys [dict get $result failures]] [dict keys [dict get $result listed]]
} {0 offset window_offset}

# readings of the offset bisection, over +-30 mV in 12 steps (14.6 uV a step)

test comparator-46 {a reading just inside the last step of either end of the range is an offset} {
    list [size::bisected {offset_mv 29.985} 30e-3 12 base] [size::bisected {offset_mv -29.985} 30e-3 12 base]
} {0.029985 -0.029985}

test comparator-47 {a reading just past it, or at the end the bisection walks to, is undecided} {
    list [size::bisected {offset_mv 29.986} 30e-3 12 base] [size::bisected {offset_mv -29.986} 30e-3 12 base] \
        [size::bisected {offset_mv -29.9927} 30e-3 12 base]
} {{undecided: base read 29.986 mV, at the end of its range of +-30 mV} {undecided: base read -29.986 mV, at the end of its range of +-30 mV} {undecided: base read -29.993 mV, at the end of its range of +-30 mV}}

test comparator-48 {a missing or garbled reading fails} {
    list [sizing_error {size::bisected {gain 3.4} 30e-3 12 base}] \
        [expr {[sizing_error {size::bisected {offset_mv none} 30e-3 12 base}] ne "no error"}]
} {{base printed no offset_mv} 1}

test comparator-49 {an undecided share fails the budget and an undecided base the systematic offset} {
    set undecided "undecided: base read 29.993 mV, at the end of its range of +-30 mV"
    list [sizing_error [list size::check_offset [list pair 1.5e-3 latch $undecided] 2.1e-3]] \
        [sizing_error [list size::check_systematic $undecided 0.5e-3]]
} {{offset contributor latch is not a sigma (undecided: base read 29.993 mV, at the end of its range of +-30 mV)} {systematic offset is not a number (undecided: base read 29.993 mV, at the end of its range of +-30 mV)}}

test comparator-29 {a device under no rule fails} {
    sizing_error {size::check_sized "xspare a b c d sky130_fd_pr__nfet_01v8 w=1 l=1" [size::comparator_rules $sizes] test.spice}
} {test.spice: xspare falls under 0 sizing rules}

test comparator-30 {a template token left over fails} {
    set size::pdk_root /nowhere
    sizing_error {size::comparator_deck sizing/benches/comparator_recovery.sp {ss ss 1.62 125} {@RESIDUE@ -9.375e-3}}
} {sizing/benches/comparator_recovery.sp: @BAND@ is not substituted}

test comparator-31 {figures read from measure and print lines} {
    size::figures "decision            =  7.19e-10 targ=  7.7e-09 trig=  7.0e-09\ngain = 3.4\nkick_p = none\nNo. of Data Rows : 1932"
} {decision 7.19e-10 gain 3.4}

# the sizing's own run against the hand model

test comparator-32 {simulated gain at tt within 15 % of the mended hand model} -constraints figures -body {
    format %.3f [size::check_hand "preamplifier gain" [dict get $figures hand gain] [dict get $figures op tt gain] $size::hand_tolerance]
} -match regexp -result {^[01]\.\d+$}

test comparator-33 {simulated settling at tt within 15 % of the hand time constant} -constraints figures -body {
    set recovery [dict get $figures recovery_tt]
    set simulated [expr {[dict get $recovery quarter_at] - [dict get $recovery zero_at]}]
    format %.3f [size::check_hand "settling to a quarter lsb" [dict get $figures hand settle] $simulated $size::hand_tolerance]
} -match regexp -result {^[01]\.\d+$}

test comparator-34 {the sizing's figures exist} {
    file readable $figures_path
} 1

cleanupTests
