package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing compare.tcl]

proc sigma_row {kind limit {reference 1.5e-3}} {
    return [dict create deck pair_mc name sigma quantity "offset sigma" unit mV scale 1e3 \
        kind $kind reference $reference limit $limit]
}

# pass, or fail with the messages
proc judge {rows output} {
    set result [compare::evaluate $rows [dict create pair_mc $output]]
    set failures [dict get $result failures]
    if {[llength $failures] == 0} {
        return pass
    }
    return [list fail {*}$failures]
}

proc judge_ratio {ratio} {
    set value [expr {1.5e-3 * $ratio}]
    lindex [judge [list [sigma_row ratio 0.15]] "samples = 4.0e+02\nsigma = $value\n"] 0
}

test ratio-1 {just inside above} {
    judge_ratio 1.1499
} pass

test ratio-2 {just past above} {
    judge_ratio 1.1501
} fail

test ratio-3 {just inside below} {
    judge_ratio 0.8501
} pass

test ratio-4 {just past below} {
    judge_ratio 0.8499
} fail

test ratio-5 {a hand value of zero fails} {
    lindex [judge [list [sigma_row ratio 0.15 0.0]] "sigma = 1.5e-03\n"] 0
} fail

# printed values

test printed-1 {a missing value fails} {
    judge [list [sigma_row ratio 0.15]] "mean = 1.0e-05\nfinger_sigma = 3.0e-03\n"
} {fail {offset sigma: ngspice printed no value for sigma}}

test printed-2 {a garbled value fails} {
    judge [list [sigma_row ratio 0.15]] "sigma = 1.5e-0x3\n"
} {fail {offset sigma: unparsed value for sigma: sigma = 1.5e-0x3}}

test printed-3 {a value that is not finite fails} {
    judge [list [sigma_row ratio 0.15]] "sigma = nan\n"
} {fail {offset sigma: unparsed value for sigma: sigma = nan}}

test printed-4 {a complex value fails} {
    judge [list [sigma_row ratio 0.15]] "sigma = 1.5e-03,0.0e+00\n"
} {fail {offset sigma: unparsed value for sigma: sigma = 1.5e-03,0.0e+00}}

test printed-5 {a value printed twice fails} {
    judge [list [sigma_row ratio 0.15]] "sigma = 1.5e-03\nsigma = 1.6e-03\n"
} {fail {offset sigma: ngspice printed sigma more than once}}

test printed-6 {a longer name is not taken for the row} {
    judge [list [sigma_row ratio 0.15]] "sigma_old = 1.5e-03\n"
} {fail {offset sigma: ngspice printed no value for sigma}}

test printed-7 {a deck without output fails} {
    set result [compare::evaluate [list [sigma_row ratio 0.15]] [dict create]]
    dict get $result failures
} {{offset sigma: pair_mc gave no output}}

# limits

test limit-1 {a residual above its bound fails} {
    lindex [judge [list [sigma_row most 1e-6]] "sigma = -2.0e-06\n"] 0
} fail

test limit-2 {a residual at its bound passes} {
    judge [list [sigma_row most 1e-6]] "sigma = 1.0e-06\n"
} pass

test limit-3 {too few samples fail} {
    lindex [judge [list [sigma_row least 200]] "sigma = 1.99e+02\n"] 0
} fail

# ngspice logs

test log-1 {an error line is found} {
    compare::ngspice_problems "Note: No compatibility mode selected!\nError: no such vector vid\nsigma = 1.5e-03\n"
} {{Error: no such vector vid}}

test log-2 {a clean log has no problems} {
    compare::ngspice_problems "Note: No compatibility mode selected!\nDoing analysis at TEMP = 27.000000\nsigma = 1.5e-03\n"
} {}

# netlist against the sizing

test netlist-1 {a finger of another width is found} {
    set sizes [dict create pair.wf 5.35 pair.l 0.35 pair.fingers 1]
    compare::netlist_problems "xa1 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35\nxb1 db gb s vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.35\n" $sizes
} {{w is not 5.35: xb1 db gb s vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.35}}

test netlist-2 {a missing finger is found} {
    set sizes [dict create pair.wf 5.35 pair.l 0.35 pair.fingers 2]
    compare::netlist_problems "xa1 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35\nxa2 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35\nxb1 db gb s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35\n" $sizes
} {{device b has 1 fingers, the sizing gives 2}}

cleanupTests
