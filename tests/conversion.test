package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches run.tcl]
set cases [file join $here cases conversion]
set scratch [file join $root build bench conversion]
file mkdir $scratch

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set conversion [file join $root benches conversion.sp]
set kickback [file join $root benches kickback.sp]
set template [bench::read_text [file join $cases ideal_block.spice] netlist]

# the benches' values and the stand-in's defaults
set vdd 1.8
set vrefp 0.641
set lsb [expr {1.2 / 64}]
set hold 0.15e-9
set logic 0.24e-9
set window 0.75e-9
set time_limit 2e-9
set c0 10e-15
set delay 0.5e-9
set supply 18e3
set reference 6.41e3
set bias 10e-6

# top-plate capacitance that scales the 16 C0 step to (1 + error/100) 16 LSB
proc parasitic {error} {
    expr {16 * $::c0 * $::vrefp / ((1 + $error / 100.0) * 16 * $::lsb) - 32 * $::c0}
}

proc gain_error {cp} {
    expr {100 * (16 * $::c0 * $::vrefp / (32 * $::c0 + $cp) / (16 * $::lsb) - 1)}
}

set exact [parasitic 0.0]

# the stand-in with its parameters set, and names mapped
proc block {name {parameters {}} {map {}}} {
    set text $::template
    dict for {key value} $parameters {
        if {![regsub -line "^(\\+ .*)\\m$key=\\S+" $text "\\1$key=$value" text]} {
            error "ideal_block.spice has no parameter $key"
        }
    }
    set path [file join $::scratch $name.spice]
    bench::write_text $path [string map $map $text]
    return $path
}

# runs of benches/run.tcl, at most four at once

set queue {}
set running 0

proc start {name args} {
    lappend ::queue $name $args
    launch
}

proc launch {} {
    while {$::running < 4 && [llength $::queue]} {
        set ::queue [lassign $::queue name arguments]
        set command [list [info nameofexecutable] [file join $::root benches run.tcl] {*}$arguments 2>@1]
        if {[catch {open |$command r} pipe]} {
            set ::outcomes($name) [list 1 $pipe]
            continue
        }
        fconfigure $pipe -blocking 0
        set ::logs($name) ""
        fileevent $pipe readable [list collect $name $pipe]
        incr ::running
    }
}

proc collect {name pipe} {
    append ::logs($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set ::outcomes($name) [list $status [string trim $::logs($name)]]
    incr ::running -1
    set ::collected $name
    launch
}

proc finish {name} {
    while {![info exists ::outcomes($name)]} {
        vwait ::collected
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

proc shown {name figure} {
    set value [figure $name $figure]
    expr {[string is double -strict $value] ? [format %g $value] : $value}
}

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {abs($value - $expected) > $tolerance} {
        return [format "%.4f is not within %.4f of %.4f" $value $tolerance $expected]
    }
    return near
}

# a window over one frame of the conversion bench, 20 ns each
proc during {prefix index} {
    list ${prefix}_from [expr {20e-9 * $index}] ${prefix}_to [expr {20e-9 * ($index + 1)}]
}

# the comparator answers slower from the fourth comparison of a frame on,
# which starts 12.63 ns into it
set slow 1.32e-9
proc slower {index} {
    list slow $::slow slow_from [expr {20e-9 * $index + 12e-9}] slow_to [expr {20e-9 * ($index + 1)}]
}

set base [list cp $exact]
set plates {topp platep topn platen}

if {[testConstraint ngspice]} {
    start exact -netlist [block exact $base] $conversion
    start gain_up -netlist [block gain_up [list cp [parasitic 2.1]]] $conversion
    start gain_down -netlist [block gain_down [list cp [parasitic -2.1]]] $conversion
    start offset_up -netlist [block offset_up [list cp $exact offset [expr {0.75 * $lsb}] {*}[during offset 5]]] \
        $conversion
    start offset_down -netlist [block offset_down [list cp $exact offset [expr {-0.75 * $lsb}] {*}[during offset 8]]] \
        $conversion
    start shift_up -netlist [block shift_up [list cp $exact shift [expr {0.8 * $lsb}] {*}[during shift 5] \
        second_shift [expr {0.3 * $lsb}] {*}[during second 12]]] $conversion
    start shift_down -netlist [block shift_down [list cp $exact shift [expr {-0.2 * $lsb}] {*}[during shift 1] \
        second_shift [expr {-0.9 * $lsb}] {*}[during second 8]]] $conversion
    start slow_early -netlist [block slow_early [concat $base [slower 2]]] $conversion
    start slow_late -netlist [block slow_late [concat $base [slower 12]]] $conversion
    start kick_p -netlist [block kick_p [list cp $exact kickp 0.4e-15]] $kickback
    start kick_n -netlist [block kick_n [list cp $exact kickn 0.25e-15]] $kickback
    start no_plates -netlist [block no_plates $base $plates] $conversion
    start no_plates_kick -netlist [block no_plates $base $plates] $kickback
    start no_block $kickback
    start garbled -netlist [block garbled $base] [file join $cases garbled.sp]
}
start missing -netlist [file join $cases nonexistent.spice] $conversion

# stand-in

test block-1 {parameters reach the subckt line, unknown ones fail} -body {
    set text [bench::read_text [block check {cp 2e-14 second_to 3e-7}] netlist]
    list [regexp -line {^\+ c0=10f cp=2e-14 delay=0.5n } $text] [regexp -line { second_to=3e-7$} $text] \
        [catch {block check {capacitance 1}} message] $message
} -result {1 1 1 {ideal_block.spice has no parameter capacitance}}

# gain, margin and energy of the ideal loop

test conversion-1 {exact gain: no carry errors, gain error 0, margin half an LSB} -constraints ngspice -body {
    list [shown exact carry_errors] [near [figure exact gain_error_pct] 0.0 0.01] \
        [near [figure exact carry_margin_mv] [expr {1e3 * $lsb / 2}] 0.05]
} -result {0 near near}

test conversion-2 {energy per frame from the loads and the bias} -constraints ngspice -body {
    set frame 20e-9
    set from_vdd [expr {1e12 * $frame * $vdd * ($vdd / $supply + $bias)}]
    set from_vrefp [expr {1e12 * $frame * $vrefp * $vrefp / $reference}]
    list [near [figure exact energy_vdd_pj] $from_vdd 0.005] [near [figure exact energy_vrefp_pj] $from_vrefp 0.005] \
        [near [figure exact energy_vrefn_pj] 0.0 0.005] [near [figure exact energy_pj] [expr {$from_vdd + $from_vrefp}] 0.005]
} -result {near near near near}

test conversion-3 {conversion time is the stalled frame, the slowest frame shorter} -constraints ngspice -body {
    set cycle [expr {$logic + $window + $delay}]
    set stalled [expr {1e9 * ($hold + $time_limit + 5 * $cycle)}]
    set slowest [expr {1e9 * ($hold + $delay + 5 * $cycle)}]
    list [near [figure exact conv_ns] $stalled 0.05] [near [figure exact stalled_ns] $stalled 0.05] \
        [near [figure exact slowest_ns] $slowest 0.05]
} -result {near near near}

test conversion-4 {gain error just past +2 % and -2 %} -constraints ngspice -body {
    list [near [figure gain_up gain_error_pct] [gain_error [parasitic 2.1]] 0.05] \
        [near [figure gain_down gain_error_pct] [gain_error [parasitic -2.1]] 0.05]
} -result {near near}

# carry codes

# the comparator alone errs, so the residue at the wrong decision still has
# the sign the code wants and the margin stays half an LSB
test conversion-5 {a comparator offset in one carry frame, either sign, is one wrong code} -constraints ngspice -body {
    set half [expr {1e3 * $lsb / 2}]
    list [shown offset_up carry_errors] [near [figure offset_up carry_margin_mv] $half 0.05] \
        [shown offset_down carry_errors] [near [figure offset_down carry_margin_mv] $half 0.05]
} -result {1 near 1 near}

# up: 31 samples 0.3 LSB above its threshold, 48 is left 0.2 LSB.
# down: 15 is left 0.3 LSB, 32 samples 0.4 LSB below its threshold.
test conversion-6 {a sampled offset: one wrong code, the least margin from either end} -constraints ngspice -body {
    list [shown shift_up carry_errors] [near [figure shift_up carry_margin_mv] [expr {-0.3e3 * $lsb}] 0.05] \
        [shown shift_down carry_errors] [near [figure shift_down carry_margin_mv] [expr {-0.4e3 * $lsb}] 0.05]
} -result {1 near 1 near}

# timing

test conversion-7 {slow comparisons early or late: the five slowest cycles and the slowest frame} -constraints ngspice -body {
    set fast [expr {$logic + $window + $delay}]
    set late [expr {$logic + $window + $slow}]
    set stalled [expr {1e9 * ($hold + $time_limit + 3 * $late + 2 * $fast)}]
    set slowest [expr {1e9 * ($hold + $delay + 2 * $fast + 3 * $late)}]
    set values {}
    foreach name {slow_early slow_late} {
        set conv [figure $name conv_ns]
        lappend values [expr {[string is double -strict $conv] && $conv > 12.0 ? "past 12" : $conv}] \
            [near $conv $stalled 0.05] [near [figure $name slowest_ns] $slowest 0.05]
    }
    set values
} -result {{past 12} near near {past 12} near near}

# kickback

proc kick {coupling} {
    expr {1e3 * $coupling * $::vdd / (32 * $::c0 + $::exact + $coupling)}
}

test kickback-1 {clkc coupled to topp, just past 2 mV} -constraints ngspice -body {
    set kick [kick 0.4e-15]
    list [expr {$kick > 2.0}] [near [figure kick_p kick_p_mv] $kick 0.02] [near [figure kick_p kick_n_mv] 0.0 0.02] \
        [near [figure kick_p kick_mv] $kick 0.02]
} -result {1 near near near}

test kickback-2 {clkc coupled to topn} -constraints ngspice -body {
    set kick [kick 0.25e-15]
    list [near [figure kick_n kick_p_mv] 0.0 0.02] [near [figure kick_n kick_n_mv] $kick 0.02] \
        [near [figure kick_n kick_mv] $kick 0.02]
} -result {near near near}

# failures

test failure-1 {a missing block netlist} -body {
    lassign [finish missing] status output
    list $status [string match "run.tcl: netlist *nonexistent.spice cannot be read" $output]
} -result {1 1}

test failure-2 {no block among the netlists} -constraints ngspice -body {
    lassign [finish no_block] status output
    list $status [string match "run.tcl: ngspice: *sar_backend*" $output]
} -result {1 1}

test failure-3 {a block without topp and topn, in either bench} -constraints ngspice -body {
    lmap name {no_plates no_plates_kick} {
        lassign [finish $name] status output
        list $status [string match "run.tcl: ngspice: *xblock.topp*" $output]
    }
} -result {{1 1} {1 1}}

test failure-4 {a garbled figure} -constraints ngspice -body {
    finish garbled
} -result {1 {run.tcl: unparsed figure line: conv_ns = inf}}

cleanupTests
