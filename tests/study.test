package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. study sampling.tcl]

proc study_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

set sizes_text {# written by sizing/size.tcl
set sizes(pair.wf) 5.35
set sizes(gate.wn) 7
set sizes(gate.ln) 0.15
set sizes(gate.wp) 14
set sizes(gate.lp) 0.35
set sizes(unit.side) 4.75
}

set report_text {unit capacitor       4.75 um side, 48.02 fF, 32 C0 1.537 pF
top-plate parasitic  95.5 fF (comparator 74.0 fF, gate 11.5 fF, wiring 10.0 fF)
dac gain             0.9415, worst gain error -1.97 % at cap low
}

set settling_log {Circuit: * sampling gate settling over a full-scale step
upp                 =  1.199043e+00
No. of Data Rows : 1726
step_up_lsb = -5.05387e-02
step_down_lsb = 5.053867e-02
Note: Simulation executed from .control section
}

set corners {{tt tt 1.8 27 nom} {ss ss 1.62 125 high}}

# printed values

test values-1 {both settling values read} {
    sampling::values $settling_log {step_up_lsb step_down_lsb}
} {step_up_lsb -0.0505387 step_down_lsb 0.05053867}

test values-2 {a missing value fails} {
    study_error {sampling::values [string map {step_down_lsb other} $settling_log] {step_up_lsb step_down_lsb}}
} {no value printed for step_down_lsb}

test values-3 {a garbled value fails} {
    study_error {sampling::values "gain_error_pct = 1.2.3e+00\n" gain_error_pct}
} {printed gain_error_pct is not a number (1.2.3e+00)}

test values-4 {a value of nan fails} {
    study_error {sampling::values "gain_error_pct = nan\n" gain_error_pct}
} {printed gain_error_pct is not a number (nan)}

test values-5 {an empty value fails} {
    study_error {sampling::values "gain_error_pct = \n" gain_error_pct}
} {printed gain_error_pct is not a number ()}

test values-6 {a longer name is not taken for the value} {
    study_error {sampling::values "gain_error_pct_old = 1.0\n" gain_error_pct}
} {no value printed for gain_error_pct}

# ngspice logs

test log-1 {a clean log passes} {
    sampling::check_log $settling_log
} {}

test log-2 {a failed measurement fails the run} {
    study_error {sampling::check_log "$settling_log\nError: measure  lowp  find(AT) : out of interval\n"}
} {ngspice: Error: measure  lowp  find(AT) : out of interval}

test log-3 {a value named after an error passes} {
    sampling::check_log "gain_error_pct = 1.3\nstep_error = 2\n"
} {}

test log-4 {a warning alone passes} {
    sampling::check_log "Warning: vector x is not available\n"
} {}

test log-5 {an error line fails even when ngspice exits with 0} -setup {
    set dir [makeDirectory run]
    set pipe [open "|sh -c {echo 'step_up_lsb = 1'; echo 'Error: no such vector'}" r]
} -body {
    study_error {sampling::finish_run $dir $pipe}
} -cleanup {
    removeDirectory run
} -result {ngspice: Error: no such vector}

test log-6 {a non-zero exit fails the run} -setup {
    set dir [makeDirectory run]
    set pipe [open "|sh -c {echo 'step_up_lsb = 1'; exit 3}" r]
} -body {
    study_error {sampling::finish_run $dir $pipe}
} -cleanup {
    removeDirectory run
} -result {ngspice failed: child process exited abnormally}

# sizing inputs

test sizes-1 {gate and unit sizes read} {
    set sizes [sampling::read_sizes $sizes_text]
    list [dict get $sizes gate.wn] [dict get $sizes gate.lp] [dict get $sizes unit.side]
} {7 0.35 4.75}

test sizes-2 {a missing size fails} {
    study_error {sampling::read_sizes [string map {gate.wp gate.wx} $sizes_text]}
} {sizes hold no gate.wp}

test sizes-3 {a garbled size fails} {
    study_error {sampling::read_sizes [string map {4.75 4.7.5} $sizes_text]}
} {size unit.side is not a number (4.7.5)}

test parasitic-1 {the gate part is left to the deck} {
    format %.1f [expr {[sampling::read_parasitic $report_text] * 1e15}]
} 84.0

test parasitic-2 {a report without the line fails} {
    study_error {sampling::read_parasitic [string map {top-plate top} $report_text]}
} {sizing report holds no top-plate parasitic line}

# decks

test fill-1 {tokens replaced} {
    sampling::fill "vdd vdd 0 @vdd@\n.temp @temperature@" {vdd 1.62 temperature 125}
} "vdd vdd 0 1.62\n.temp 125"

test fill-2 {a token without a value fails} {
    study_error {sampling::fill "vdd vdd 0 @vdd@\n.temp @temperature@" {vdd 1.62}}
} {template token @temperature@ has no value}

test deck-1 {every template token has a value at every corner} {
    set sizes [sampling::read_sizes $sizes_text]
    set side [read_text [file join $sampling::here side.sp]]
    set count 0
    foreach corner $sampling::corners {
        sampling::fill $side [sampling::side_values $corner $sizes 84e-15 /pdk]
        foreach study [dict keys $sampling::studies] {
            set template [read_text [file join $sampling::here $study.sp]]
            sampling::fill $template [sampling::study_values $study]
            incr count
        }
    }
    set count
} 6

test deck-2 {slow corner takes the slow models and the high capacitor} {
    set sizes [sampling::read_sizes $sizes_text]
    set values [sampling::side_values {ss ss 1.62 125 high} $sizes 84e-15 /pdk]
    list [dict get $values process] [file tail [dict get $values mim]] [dict get $values an] \
        [dict get $values pp] [dict get $values parasitic]
} {ss parameters_cap_high.spice 2.03 28.58 8.4e-14}

test deck-3 {settling samples the full scale for the window} {
    set values [sampling::study_values settling]
    list [dict get $values high] [dict get $values low] \
        [format %.3g [expr {[dict get $values end] - [dict get $values start]}]]
} {1.2 0.6 8e-09}

test deck-4 {gain samples the two inputs} {
    set values [sampling::study_values gain]
    list [dict get $values high] [dict get $values low] [dict get $values lsb]
} {1.18 0.62 0.01875}

test deck-5 {an unknown study fails} {
    study_error {sampling::study_values crossing}
} {unknown study crossing}

# reporting

test table-1 {a missing value is shown as missing} {
    set results {tt {step_up_lsb -0.002 step_down_lsb 0.002 gain_error_pct 1.324} ss {step_up_lsb -0.051}}
    set lines [split [sampling::table $corners $results] \n]
    list [regexp -all -- missing [lindex $lines 1]] [regexp -all -- missing [lindex $lines 2]] \
        [lindex [lindex $lines 1] end]
} {0 2 +1.324}

test table-2 {settling outside the limit is named} {
    sampling::verdicts $corners {tt {step_up_lsb -0.26 step_down_lsb 0.25} ss {step_up_lsb 0.1}} 0.25
} {{tt step_up_lsb -0.260 LSB is outside 0.25 LSB}}

cleanupTests
