package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches run.tcl]
set cases [file join $here cases benches]
set scratch [file join $root build bench tests]
file mkdir $scratch

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc bench_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc case {name} {
    return [file join $::cases $name]
}

# the real comparator under another name, for the wrappers to call
set real [bench::read_text [file join $root netlist comparator.spice] netlist]

proc renamed {name} {
    if {![regsub -line {^\.subckt comparator } $::real ".subckt $name " text]} {
        error "netlist/comparator.spice holds no subckt comparator"
    }
    set path [file join $::scratch $name.spice]
    bench::write_text $path $text
    return $path
}

# runs of benches/run.tcl, started together and read when a test needs them
proc start {name args} {
    set command [list [info nameofexecutable] [file join $::root benches run.tcl] {*}$args 2>@1]
    set ::runs($name) [open |$command r]
}

proc finish {name} {
    if {![info exists ::outcomes($name)]} {
        set pipe $::runs($name)
        set output [read $pipe]
        set status [catch {close $pipe}]
        set ::outcomes($name) [list $status [string trim $output]]
    }
    return $::outcomes($name)
}

proc figure {name figure} {
    lassign [finish $name] status output
    if {$status || ![regexp -line "^$figure = (\\S+)$" $output -> value]} {
        return "run $name failed: $output"
    }
    return $value
}

proc shown {name figures} {
    lmap figure $figures {
        set value [figure $name $figure]
        expr {[string is double -strict $value] ? [format %g $value] : $value}
    }
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {abs($value - $expected) > $tolerance} {
        return [format "%.3f is not within %.3f of %.3f" $value $tolerance $expected]
    }
    return near
}

# the real comparator with its inp input stepped by 1 mV during the first
# decision of threshold_shift.sp, 2.9 ns before the later reading
proc stepped {} {
    if {![regsub -line {^xpair da db inp inn } $::real "vstep stepped inp pwl(0 0 7n 0 7.1n 1m)\nxpair da db stepped inn " text]} {
        error "netlist/comparator.spice holds no xpair on inp"
    }
    set path [file join $::scratch stepped.spice]
    bench::write_text $path $text
    return $path
}

set cells [list -netlist [file join $root netlist pair_cc.spice] -netlist [file join $root netlist mirror_p.spice]]
set core [renamed comparator_core]
set offset [file join $root benches offset.sp]
set decision [file join $root benches decision.sp]

start silent [case silent.sp]
if {[testConstraint ngspice]} {
    start base -netlist [case through.spice] -netlist $core {*}$cells $offset
    foreach planted {3mv minus_3mv 150mv minus_150mv} {
        start $planted -netlist [case planted_$planted.spice] -netlist $core {*}$cells $offset
    }
    start moved -netlist [case moved_threshold.spice] -netlist $core {*}$cells $offset
    start supply -corner ss -vdd 1.5 [case supply.sp]
    start garbled [case garbled.sp]
    start unprinted [case unprinted.sp]
    start broken [case broken.sp]
    start seeded -seed 5 [case mismatch.sp]
    start nominal [case mismatch.sp]
    set shift [file join $root benches threshold_shift.sp]
    start shift_base -corner ss -netlist [file join $root netlist comparator.spice] {*}$cells $shift
    start shift_stepped -corner ss -netlist [stepped] {*}$cells $shift
    start shift_wrapped -corner ss -netlist [case through.spice] -netlist $core {*}$cells $shift
}

# the real comparator with its own offset planted back out, for decision.sp

proc centred {} {
    set base [figure base offset_mv]
    if {![string is double -strict $base] || abs($base) > 90.0} {
        error "no offset to plant out: $base"
    }
    set lines [list [bench::read_text [renamed comparator_real] netlist] \
        ".subckt comparator_core inp inn clkc outp outn ibias vdd vss" \
        [format "vcentre inp centred %.4fm" [expr {-$base}]] \
        "xreal centred inn clkc outp outn ibias vdd vss comparator_real" \
        ".ends"]
    set path [file join $::scratch centred.spice]
    bench::write_text $path [join $lines \n]\n
    return $path
}

if {[testConstraint ngspice]} {
    set failed [catch {centred} centred]
    foreach wrapper {through outputs_low swapped} {
        if {$failed} {
            set outcomes(decision_$wrapper) [list 1 $centred]
        } else {
            start decision_$wrapper -netlist [case $wrapper.spice] -netlist $centred {*}$cells $decision
        }
    }
}

# options

test options-1 {defaults} {
    set options [bench::options [list bench.sp]]
    list [dict get $options corner] [dict get $options vdd] [dict get $options seed] \
        [lmap path [dict get $options netlists] {file tail $path}] [file tail [dict get $options bench]]
} {tt 1.8 {} {comparator.spice pair_cc.spice mirror_p.spice} bench.sp}

test options-2 {each corner's supply, and one given} {
    list [dict get [bench::options {-corner ss bench.sp}] vdd] [dict get [bench::options {-corner ff bench.sp}] vdd] \
        [dict get [bench::options {-corner ss -vdd 1.5 bench.sp}] vdd]
} {1.62 1.98 1.5}

test options-3 {netlists given replace the defaults, in order} {
    set options [bench::options {-netlist b.spice -netlist a.spice -seed 3 bench.sp}]
    list [lmap path [dict get $options netlists] {file tail $path}] [dict get $options seed]
} {{b.spice a.spice} 3}

test options-4 {refused options} {
    lmap arguments {{-corner sf bench.sp} {-vdd 1.8V bench.sp} {-vdd 0 bench.sp} {-seed 0 bench.sp}
            {-seed 1.5 bench.sp} {-temp 27 bench.sp} {-corner ss} {}} {
        bench_error {bench::options $arguments}
    }
} [list {corner sf is not tt, ss or ff} {supply 1.8V is not a voltage in volts} {supply 0 is not a voltage in volts} \
    {seed 0 is not a whole number from 1} {seed 1.5 is not a whole number from 1} \
    "unknown option -temp; $bench::usage" $bench::usage $bench::usage]

# decks

set bench_text "* title\nvsupply vdd 0 {vdd}\n.end"

test deck-1 {title, nominal models, corner and cells, then the bench} {
    set options [bench::options [list -netlist [case through.spice] bench.sp]]
    string map [list [bench::pdk_root] PDK [case through.spice] THROUGH $root ROOT] [bench::deck $bench_text $options]
} "* title\n.lib PDK/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n.include ROOT/benches/sar_logic.spice\n.include THROUGH\nvsupply vdd 0 {vdd}\n.end"

test deck-2 {a seed draws mismatch} {
    set options [bench::options [list -corner ss -seed 7 -netlist [case through.spice] bench.sp]]
    lrange [split [bench::deck $bench_text $options] \n] 1 4
} [list ".lib [bench::pdk_root]/sky130A/libs.tech/combined/sky130.lib.spice ss_mm" ".option seed=7" ".temp 125" ".param vdd=1.62"]

test deck-3 {a missing netlist fails} -body {
    bench::deck $bench_text [bench::options [list -netlist [case nonexistent.spice] bench.sp]]
} -returnCodes error -match glob -result {netlist *nonexistent.spice cannot be read}

test deck-4 {runs have folders of their own} -body {
    set options [bench::options {-corner ss -seed 2 offset.sp}]
    set first [bench::run_folder offset.sp $options]
    set second [bench::run_folder offset.sp $options]
    list [expr {$first ne $second}] [file isdirectory $first] [file isdirectory $second] \
        [string match "offset-ss-2-*" [file tail $first]]
} -cleanup {
    file delete $first $second
} -result {1 1 1 1}

# figures

test figures-1 {print, echo and .meas name figures} {
    bench::figures {* title
.meas tran tdelay trig v(a) val=0.9 rise=1 targ v(b) val=0.9 rise=1
.control
meas tran margin find v(a) at=1n
print offset_mv v(out) col gain_db
echo "tdec_ns = 1"
.endc
.end}
} {gain_db offset_mv tdec_ns tdelay}

test figures-2 {the benches' figures} {
    list [bench::figures [bench::read_text $offset bench]] [bench::figures [bench::read_text $decision bench]]
} {offset_mv {tdec_ns tdec_outn_ns tdec_outp_ns}}

test values-1 {figures in the order printed, from any plot} {
    bench::values "margin = 1.6\nconst.tdec_outp_ns = 7.1e-01\ntdec_ns = 7.1e-01\n" {tdec_ns tdec_outp_ns}
} {tdec_outp_ns 7.1e-01 tdec_ns 7.1e-01}

test values-2 {garbled and missing figures fail} {
    lmap text {"offset_mv = 1.2.3" "offset_mv = nan" "offset_mv = " "offset_mv = 1e999" "offset_mv = failed" "gain = 1"} {
        bench_error {bench::values $text offset_mv}
    }
} {{unparsed figure line: offset_mv = 1.2.3} {unparsed figure line: offset_mv = nan} {unparsed figure line: offset_mv =}\
    {unparsed figure line: offset_mv = 1e999} {unparsed figure line: offset_mv = failed} {no value printed for offset_mv}}

test problems-1 {lines after which ngspice's results mean nothing} {
    bench::problems {Circuit: * title
Error: unknown subckt: x1 a b nothing
Warning from checkvalid: vector margin is not available or has zero length.
 meas tran tout when v(out)=0.9 rise=1 failed!
doAnalyses: TRAN:  Timestep too small; time = 1e-09
Note: Simulation executed from .control section
errors = 0}
} {{Error: unknown subckt: x1 a b nothing} {Warning from checkvalid: vector margin is not available or has zero length.} {meas tran tout when v(out)=0.9 rise=1 failed!} {doAnalyses: TRAN:  Timestep too small; time = 1e-09}}

# runs

test run-1 {corner and supply reach the bench} -constraints ngspice -body {
    shown supply current_ma
} -result 1.5

test run-2 {a bench that prints nothing fails before it runs} -body {
    lassign [finish silent] status output
    list $status [string map [list [case silent.sp] SILENT] $output]
} -result {1 {run.tcl: bench SILENT prints no figure}}

test run-3 {a garbled figure line fails} -constraints ngspice -body {
    finish garbled
} -result {1 {run.tcl: unparsed figure line: current_ma = 1.8.0}}

test run-4 {a figure never printed fails} -constraints ngspice -body {
    finish unprinted
} -result {1 {run.tcl: no value printed for current_ma}}

test run-5 {an ngspice error fails} -constraints ngspice -body {
    lassign [finish broken] status output
    list $status [string match "run.tcl: ngspice: Error: unknown subckt: xload vdd 0 no_such_cell;*" $output]
} -result {1 1}

test run-6 {a sample keeps its mismatch across alterparam and reset} -constraints ngspice -body {
    set before [figure seeded before_ua]
    set after [figure seeded after_ua]
    set nominal [figure nominal before_ua]
    list [expr {$before == $after}] [expr {abs($before - $nominal) > 1e-3}]
} -result {1 1}

# offset

test offset-1 {+3 mV planted reads back} -constraints ngspice -body {
    near [figure 3mv offset_mv] [expr {[figure base offset_mv] + 3.0}] 0.3
} -result near

test offset-2 {-3 mV planted reads back} -constraints ngspice -body {
    near [figure minus_3mv offset_mv] [expr {[figure base offset_mv] - 3.0}] 0.3
} -result near

test offset-3 {beyond the range, the end that the search ran off} -constraints ngspice -body {
    concat [shown 150mv offset_mv] [shown minus_150mv offset_mv]
} -result {100 -100}

test offset-4 {a threshold beyond the ramp's reach fails the row} -constraints ngspice -body {
    shown moved offset_mv
} -result 999

# decision

test decision-1 {the comparator decides both ways within the clkc high phase} -constraints ngspice -body {
    lmap name {tdec_outp_ns tdec_outn_ns} {
        set value [figure decision_through $name]
        expr {[string is double -strict $value] && $value > 0.0 && $value < 2.0 ? "decided" : $value}
    }
} -result {decided decided}

test decision-2 {outputs that never rise give the failing value} -constraints ngspice -body {
    shown decision_outputs_low {tdec_outp_ns tdec_outn_ns tdec_ns}
} -result {99 99 99}

test decision-3 {the wrong output rising gives the failing value} -constraints ngspice -body {
    shown decision_swapped {tdec_outp_ns tdec_outn_ns tdec_ns}
} -result {99 99 99}

# threshold after an equaliser pulse

test shift-1 {the gain from the first readings is the sizing's preamplifier gain at ss} -constraints ngspice -body {
    source [file join $root build sizing comparator.tcl]
    near [figure shift_base gain] [expr {-[dict get $figures op ss gain]}] 0.05
} -result near

test shift-2 {1 mV added to inp after the first reading reads back as a shift of -1 mV on both polarities} -constraints ngspice -body {
    lmap name {shift_p_mv shift_n_mv} {
        near [expr {[figure shift_stepped $name] - [figure shift_base $name]}] -1.0 0.03
    }
} -result {near near}

test shift-3 {a comparator without da and db at its top level fails} -constraints ngspice -body {
    lassign [finish shift_wrapped] status output
    list $status [string match "*no such vector*" $output]
} -result {1 1}

cleanupTests
