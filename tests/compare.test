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

test netlist-3 {a mirror finger of another length is found, nfet lines are not the mirror's} {
    set sizes [dict create mirror.wf 0.7 mirror.l 3.5 mirror.fingers 1 mirror.ratio 1]
    compare::netlist_problems "xa1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=3.5\nxb1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=3.0\nxb2 da ga s vss sky130_fd_pr__nfet_01v8 w=0.7 l=3.5\n" $sizes mirror
} {{l is not 3.5: xb1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=3.0}}

test netlist-4 {the output device of the mirror follows the ratio} {
    set sizes [dict create mirror.wf 0.7 mirror.l 3.5 mirror.fingers 1 mirror.ratio 2]
    compare::netlist_problems "xa1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=3.5\nxb1 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=3.5\n" $sizes mirror
} {{device b has 1 fingers, the sizing gives 2}}

# mirror monte carlo

set mirror_sizes [dict create hand.sigma 1.5e-3 hand.id 4.89e-05 hand.gm 1.0e-3 hand.vdsat 0.07 \
    hand.cgs 7.0e-14 pair.fingers 8 mirror.sigma 8.0e-3]

proc mirror_rows {} {
    set rows {}
    foreach row [compare::rows $::mirror_sizes] {
        if {[dict get $row deck] eq "mirror_mc"} {
            lappend rows $row
        }
    }
    return $rows
}

proc judge_mirror {output} {
    set result [compare::evaluate [mirror_rows] [dict create mirror_mc $output]]
    set failures [dict get $result failures]
    if {[llength $failures] == 0} {
        return pass
    }
    return [list fail {*}$failures]
}

proc mirror_output {ratio {samples 200} {repeat 0.0}} {
    return "samples = $samples\nmean = 9.98e-01\nsigma = [expr {8.0e-3 * $ratio}]\nrepeat = $repeat\n"
}

test mirror_mc-1 {sigma just inside above} {
    judge_mirror [mirror_output 1.1499]
} pass

test mirror_mc-2 {sigma just past above} {
    lindex [judge_mirror [mirror_output 1.1501]] 0
} fail

test mirror_mc-3 {sigma just inside below} {
    judge_mirror [mirror_output 0.8501]
} pass

test mirror_mc-4 {sigma just past below} {
    judge_mirror [mirror_output 0.8499]
} {fail {mirror ratio sigma: ratio 0.8499 is outside 0.8500..1.1500}}

test mirror_mc-5 {too few samples} {
    judge_mirror [mirror_output 1.0 199]
} {fail {mirror samples: 199 is below 200}}

test mirror_mc-6 {a sample that does not repeat} {
    judge_mirror [mirror_output 1.0 200 1e-6]
} {fail {mirror repeat: 1e-6 is above 0.0}}

test mirror_mc-7 {garbled sigma} {
    judge_mirror "samples = 200\nsigma = 8.0e-O3\nrepeat = 0.0\n"
} {fail {mirror ratio sigma: unparsed value for sigma: sigma = 8.0e-O3}}

test mirror_mc-8 {no mirror run} {
    dict get [compare::evaluate [mirror_rows] [dict create]] failures
} {{mirror ratio sigma: mirror_mc gave no output} {mirror samples: mirror_mc gave no output} {mirror repeat: mirror_mc gave no output}}

test mirror_mc-9 {a sizes file without the mirror's hand sigma fails} {
    set path [makeFile {set sizes(pair.wf) 5.35
set sizes(pair.l) 0.35
set sizes(pair.fingers) 8
set sizes(hand.id) 4.89e-05
set sizes(hand.source) 0.3
set sizes(hand.drain) 0.65
set sizes(hand.gm) 0.001028
set sizes(hand.vdsat) 0.07193
set sizes(hand.cgs) 6.912e-14
set sizes(hand.sigma) 0.001498
set sizes(mirror.wf) 0.7
set sizes(mirror.l) 3.5
set sizes(mirror.fingers) 8
set sizes(mirror.ratio) 1
set sizes(mirror.current) 1e-05
set sizes(mirror.load_w) 2
set sizes(mirror.load_l) 1
} sizes_no_sigma.tcl]
    set status [catch {compare::read_sizes $path} message]
    list $status [string match "*sizes(mirror.sigma) is missing or not a number" $message]
} {1 1}

cleanupTests
