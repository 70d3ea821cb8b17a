package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches linearity.tcl]
set cases [file join $here cases linearity]
set sizes [file join $cases sizes.tcl]

# the kit's nominal 2 fF/um2 and 0.15 um make a 4.85 um square 50 fF
set ca 2e-15
set dw 0.15
set unit 50.0
set vrefp 0.6
set vdd 1.8

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] linearity_test_[pid]]
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name.spice]
}

proc model_of {path} {
    linearity::model [capacitance::read $path cdac $::ca $::dw] $::vrefp $::vdd
}

proc measured {path} {
    linearity::measure [model_of $path]
}

# a flat cdac of 50 fF units, with lines replaced per group and lines added
proc netlist {name {changes {}} {extra {}}} {
    set lines [list ".subckt cdac vinp vinn sample ctlp\[4\] ctlp\[3\] ctlp\[2\] ctlp\[1\] ctlp\[0\] ctln\[4\] ctln\[3\] ctln\[2\] ctln\[1\] ctln\[0\] topp topn vrefp vrefn vdd vss"]
    set index 0
    foreach {side top} {p topp n topn} {
        foreach {group units} {16a 8 16b 8 8a 4 8b 4 4a 2 4b 2 2a 1 2b 1 1 1} {
            set group $side$group
            if {[dict exists $changes $group]} {
                if {[dict get $changes $group] ne ""} {
                    lappend lines "x$index [dict get $changes $group]"
                }
            } else {
                lappend lines "x$index $top $group sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=$units"
            }
            incr index
        }
        lappend lines "x$index $top vrefn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1"
        incr index
    }
    set path [file join $::scratch $name.spice]
    set handle [open $path w]
    puts $handle [join [concat $lines $extra [list .ends]] \n]
    close $handle
    return $path
}

proc fixed {value {places 6}} {
    linearity::figure $value %.${places}f
}

proc worst {result figure} {
    lassign [dict get $result worst_$figure] code value
    list $code [fixed $value]
}

proc bench {environment args} {
    set names {SIGNOFF_NETLIST SIGNOFF_CAP SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_DIR}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches linearity.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "none"}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    list $status $output
}

# the lines that signoff takes as figures
proc figures {output} {
    regexp -all -inline -line {^\s*(?:(?:const|[a-z]+\d+)\.)?[A-Za-z_]\w*\s*=.*$} $output
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    string map [list $::cases/ "" $::scratch/ ""] $message
}

# roles

test roles-1 {bottom plates follow their controls} {
    set roles [linearity::roles 0.6 1.8]
    lmap net {p16a p16b p1 n16a n16b n1 p2a n2b} {
        dict with roles $net {list $net $control $rest $moved}
    }
} {{p16a {ctlp[4]} 0.6 0.0} {p16b {ctln[4]} 0.0 0.6} {p1 {ctln[0]} 0.0 0.6} {n16a {ctln[4]} 0.6 0.0} {n16b {ctlp[4]} 0.0 0.6} {n1 {ctlp[0]} 0.0 0.6} {p2a {ctlp[1]} 0.6 0.0} {n2b {ctlp[1]} 0.0 0.6}}

test roles-2 {gates, control ports and fixed nets} {
    set roles [linearity::roles 0.6 1.8]
    list {*}[lmap net {p16a_on p16a_off n1_on n4b_off ctln[2]} {
        dict with roles $net {list $net $kind $control $rest $moved}
    }] [lmap net {vrefp vrefn vdd vss vinp vinn sample hold_p track_n untied_substrate 0 topp} {
        dict get $roles $net kind
    }] [dict exists $roles a_1200_n340#]
} {{p16a_on gate {ctlp[4]} 0.0 1.8} {p16a_off gate {ctlp[4]} 1.8 0.0} {n1_on gate {ctlp[0]} 0.0 1.8} {n4b_off gate {ctlp[2]} 1.8 0.0} {{ctln[2]} control {ctln[2]} 0.0 1.8} {fixed fixed fixed fixed fixed fixed fixed fixed fixed fixed fixed top} 0}

# ideal binary weights, 1623.9 fF on each top plate and 1.5 fF between them,
# so one LSB is C0 vrefp / (1623.9 + 1.5) fF

set ideal_lsb [expr {$unit * $vrefp / (1623.9 + 1.5)}]

test ideal-1 {totals and the coupling between the top plates} {
    set model [model_of [case ideal]]
    list [fixed [expr {1e15 * [dict get $model totals topp]}] 3] [fixed [expr {1e15 * [dict get $model totals topn]}] 3] \
        [fixed [expr {1e15 * [dict get $model coupling]}] 3]
} {1623.900 1623.900 1.500}

test ideal-2 {zero DNL and INL} {
    set result [measured [case ideal]]
    list [expr {abs([lindex [dict get $result worst_dnl] 1]) < 1e-9}] [expr {abs([lindex [dict get $result worst_inl] 1]) < 1e-9}]
} {1 1}

test ideal-3 {transitions at whole LSBs from mid-scale, found to 1e-9 LSB or better} {
    lassign [linearity::transitions [model_of [case ideal]]] transitions tolerance
    set result [linearity::analyse $transitions $tolerance]
    list [expr {$tolerance < 1e-9 * $ideal_lsb}] [fixed [expr {[dict get $result lsb] / $ideal_lsb}] 9] \
        [fixed [expr {[lindex $transitions 0] / $ideal_lsb}] 9] [fixed [expr {[lindex $transitions 31] / $ideal_lsb}] 9] \
        [fixed [expr {[lindex $transitions 32] / $ideal_lsb}] 9] [fixed [expr {[lindex $transitions end] / $ideal_lsb}] 9]
} {1 1.000000000 -31.000000000 0.000000000 1.000000000 31.000000000}

test ideal-4 {codes on either side of the transitions} {
    set model [model_of [case ideal]]
    lmap step {-40 -31.01 -30.99 -0.01 0.01 0.99 1.01 15.5 30.99 31.01 40} {
        linearity::convert $model [expr {$step * $ideal_lsb}]
    }
} {0 0 1 31 32 32 33 47 62 63 63}

test ideal-5 {differential step of ctlp[4] alone} {
    fixed [expr {[linearity::msb_step [model_of [case ideal]]] / (-16 * $ideal_lsb)}] 12
} 1.000000000000

# the step of ctlp[4] with couplings to its gates and its port, by the 2x2 solve
#   dVp - dVn = ((Cn - Cc) qp - (Cp - Cc) qn) / (Cp Cn - Cc^2)
#   qp = 8 C0 (0 - vrefp) + (1 - 0.3 + 0.5) fF vdd, qn = 8 C0 vrefp + 0.2 fF vdd
# and the 0.7 fF to ctln[4] only loads topp

test step-1 {gates and the control port move with their control} {
    set path [netlist gates {} {
        {c0 topp p16a_on 1f} {c1 topp p16a_off 0.3f} {c2 topp ctlp[4] 0.5f}
        {c3 topn n16b_on 0.2f} {c4 topp topn 2f} {c5 topp ctln[4] 0.7f}
    }]
    set cp [expr {1600 + 1 + 0.3 + 0.5 + 2 + 0.7}]
    set cn [expr {1600 + 0.2 + 2}]
    set cc 2.0
    set qp [expr {8 * $unit * -$vrefp + (1 - 0.3 + 0.5) * $vdd}]
    set qn [expr {8 * $unit * $vrefp + 0.2 * $vdd}]
    set hand [expr {(($cn - $cc) * $qp - ($cp - $cc) * $qn) / ($cp * $cn - $cc * $cc)}]
    list [fixed [linearity::msb_step [model_of $path]] 9] [fixed $hand 9]
} {-0.297880248 -0.297880248}

test step-2 {the n side's step of ctlp[4] uses the p side's coupling too} {
    set model [model_of [netlist coupled {} {{c0 topp topn 10f}}]]
    lassign [linearity::solve $model {*}[dict get $model charges ctlp\[4\]]] move_p move_n
    set total 1610.0
    set determinant [expr {$total * $total - 100.0}]
    list [fixed $move_p 9] [fixed [expr {(-$total * 240.0 + 10 * 240.0) / $determinant}] 9] \
        [fixed $move_n 9] [fixed [expr {(-10 * 240.0 + $total * 240.0) / $determinant}] 9]
} {-0.148148148 -0.148148148 0.148148148 0.148148148}

# one unit missing from p16a, with P = 20 fF from each top plate to vss:
#   a = C0 vrefp / (31 C0 + P), b = C0 vrefp / (32 C0 + P), the p and n steps of one unit
#   T31 = -(8a + 8b - 7a - 7b - b) = -a, T32 = 0
#   T33 = -(-(7a + 8b) + 7a + 7b + a) = b - a < T32, so code 32 is missing
#   T1 = -(16a + 15b), T63 = 14a + 16b, LSB = (30a + 31b) / 62
#   DNL31 = a / LSB - 1, DNL32 = -1, INL32 = (16a + 15b) / LSB - 31

test missing-1 {DNL at the 31/32 carry by hand} {
    set a [expr {$unit * $vrefp / (31 * $unit + 20)}]
    set b [expr {$unit * $vrefp / (32 * $unit + 20)}]
    set lsb [expr {(30 * $a + 31 * $b) / 62}]
    set result [measured [case missing_unit]]
    list [fixed [dict get $result dnl 31]] [fixed [expr {$a / $lsb - 1}]] \
        [fixed [dict get $result dnl 32]] [fixed [dict get $result inl 32]] [fixed [expr {(16 * $a + 15 * $b) / $lsb - 31}]] \
        [fixed [expr {[dict get $result lsb] / $lsb}] 9]
} {0.032590 0.032590 -1.000000 0.532230 0.532230 1.000000000}

test missing-2 {the missing code is the worst} {
    set result [measured [case missing_unit]]
    list [worst $result dnl] [worst $result inl]
} {{32 -1.000000} {32 0.532230}}

# a coupling X from topp to n16a, which ctln[4] takes from vrefp to vrefn:
#   a = C0 vrefp / (32 C0 + X), b = vrefp / 32, e = X vrefp / (32 C0 + X)
#   T31 = -(8a + 8b - e - 7a - 7b - b) = -(a - e), T1 = -(16a + 15b - e), T63 = 15a + 16b
#   so code 31 narrows: DNL31 = (a - e) / LSB - 1 with LSB = (31a + 31b - e) / 62

test coupling-1 {topp to an n-side bottom plate narrows code 31} {
    set plain [measured [netlist plain]]
    set coupled [measured [netlist coupled_n16a {} {{c0 topp n16a 5f}}]]
    set a [expr {$unit * $vrefp / (32 * $unit + 5)}]
    set b [expr {$vrefp / 32}]
    set e [expr {5 * $vrefp / (32 * $unit + 5)}]
    set lsb [expr {(31 * $a + 31 * $b - $e) / 62}]
    list [fixed [lindex [dict get $plain worst_dnl] 1]] [worst $coupled dnl] [fixed [expr {($a - $e) / $lsb - 1}]] \
        [expr {[lindex [dict get $coupled transitions] 0] > [lindex [dict get $plain transitions] 0]}]
} {0.000000 {31 -0.099955} -0.099955 1}

test coupling-2 {the coupling is listed as a switched net} {
    set model [model_of [netlist coupled_n16a {} {{c0 topp n16a 5f}}]]
    set text [linearity::report $model [linearity::measure $model] heading]
    regexp -all -inline -line {^(?:topp:|  n16a).*$} $text
} {{topp: total 1605.000 fF, own groups 1550.000 fF, fixed nets 50.000 fF, other switched nets 5.000 fF, other top plate 0.000 fF} {  n16a               bottom        5.000 fF}}

# limit, with p16a made 8 + x units in one MIM of w = 5 (8 + x) - 0.15 um; without
# parasitics a = vrefp / (32 + x) and b = vrefp / 32 in C0, so
#   DNL32 = (b + x a) / LSB - 1 = 62 (32 + 33x) / (1984 + 63x) - 1, so x = 1984 D / (1983 - 63 D)
#   INL32 = (16a + 15b) / LSB - 31 = -1023x / (1984 + 63x)

proc limited {name target} {
    set x [expr {1984 * $target / (1983 - 63 * $target)}]
    set width [format %.9f [expr {5 * (8 + $x) - 0.15}]]
    set path [netlist $name [list p16a "topp p16a sky130_fd_pr__cap_mim_m3_1 w=$width l=4.85"]]
    lassign [bench {} -sizes $::sizes -limit 0.25 $path] status output
    set hand [list "dnl_lsb = [fixed [expr {62 * (32 + 33 * $x) / (1984 + 63 * $x) - 1}]]" \
        "inl_lsb = [fixed [expr {-1023 * $x / (1984 + 63 * $x)}]]"]
    list $status [expr {[figures $output] eq $hand ? "as by hand" : [figures $output]}] $hand \
        [regexp -all -inline -line {^linearity.tcl: .*$} $output]
}

test limit-1 {DNL just past +0.25 LSB fails} {
    limited above_past 0.2502
} {1 {as by hand} {{dnl_lsb = 0.250200} {inl_lsb = -0.129074}} {{linearity.tcl: dnl +0.250200 LSB at code 32 is beyond 0.25 LSB}}}

test limit-2 {DNL just inside +0.25 LSB passes} {
    limited above_inside 0.2498
} {0 {as by hand} {{dnl_lsb = 0.249800} {inl_lsb = -0.128868}} {}}

test limit-3 {DNL just past -0.25 LSB fails} {
    limited below_past -0.2502
} {1 {as by hand} {{dnl_lsb = -0.250200} {inl_lsb = 0.129074}} {{linearity.tcl: dnl -0.250200 LSB at code 32 is beyond 0.25 LSB}}}

test limit-4 {DNL just inside -0.25 LSB passes} {
    limited below_inside -0.2498
} {0 {as by hand} {{dnl_lsb = -0.249800} {inl_lsb = 0.128868}} {}}

test limit-5 {INL just past and just inside, both signs} {
    lmap inl {0.2501 0.2499 -0.2501 -0.2499} {
        linearity::judge [dict create worst_dnl {5 0.1} worst_inl [list 7 $inl]] 0.25
    }
} {{{inl +0.250100 LSB at code 7 is beyond 0.25 LSB}} {} {{inl -0.250100 LSB at code 7 is beyond 0.25 LSB}} {}}

test limit-6 {a limit that is not a positive number fails} {
    list [bench {} -limit 0 [case ideal]] [bench {} -limit 0.25x [case ideal]]
} {{1 {linearity.tcl: limit 0 is not a positive number}} {1 {linearity.tcl: limit 0.25x is not a positive number}}}

# worst of unequal errors, the larger one late or early; transitions 1 V apart
# and shifts in eighths keep the sums exact

proc shifted {shifts} {
    set transitions {}
    for {set code 1} {$code <= 63} {incr code} {
        set shift [expr {[dict exists $shifts $code] ? [dict get $shifts $code] : 0.0}]
        lappend transitions [expr {$code - 32 + $shift}]
    }
    set result [linearity::analyse $transitions]
    list [worst $result dnl] [worst $result inl]
}

test worst-1 {smaller errors first, larger ones later} {
    shifted {16 0.125 48 -0.25 49 -0.5}
} {{49 0.500000} {49 -0.500000}}

test worst-2 {larger errors first, smaller ones later} {
    shifted {16 -0.25 17 -0.5 48 0.125}
} {{17 0.500000} {17 -0.500000}}

test worst-3 {the other signs, both orders} {
    list [shifted {16 0.25 17 0.5 48 -0.125}] [shifted {16 -0.125 48 0.25 49 0.5}]
} {{{17 -0.500000} {17 0.500000}} {{49 -0.500000} {49 0.500000}}}

test worst-4 {equal magnitudes keep the first} {
    list [shifted {16 0.5 48 -0.5}] [shifted {16 -0.5 48 0.5}]
} {{{15 0.500000} {16 0.500000}} {{15 -0.500000} {16 -0.500000}}}

test analyse-1 {too few transitions} {
    failure {linearity::analyse [lrange [dict get [measured [case ideal]] transitions] 1 end]}
} {62 transitions, not 63}

test analyse-2 {a garbled transition} {
    set transitions [dict get [measured [case ideal]] transitions]
    failure {linearity::analyse [lreplace $transitions 5 5 0.1x]}
} {transition 0.1x is not a number}

test analyse-3 {last transition not above the first} {
    failure {linearity::analyse [lrepeat 63 0.25]}
} {the last transition does not lie above the first}

test analyse-4 {a search too coarse for 1e-6 LSB} {
    set transitions [dict get [measured [case ideal]] transitions]
    list [failure {linearity::analyse $transitions [expr {2e-9 * $ideal_lsb}]}] \
        [dict size [dict get [linearity::analyse $transitions [expr {0.5e-9 * $ideal_lsb}]] dnl]]
} {{the transitions are found to 2e-09 LSB, not well under 1e-6 LSB} 62}

# netlists that cannot be judged

test fail-1 {missing netlist} {
    failure {model_of [case nonexistent]}
} {netlist nonexistent.spice cannot be read}

test fail-2 {a garbled line} {
    failure {model_of [case garbled]}
} {garbled.spice:24: unparsed element c1 topn vss}

test fail-3 {a group with no capacitor} {
    failure {model_of [case no_group]}
} {p4b has no MIM to topp}

test fail-4 {a group with wiring but no MIM} {
    failure {model_of [netlist wiring_only {n2a ""} {{c0 topn n2a 50f}}]}
} {n2a has no MIM to topn}

test fail-5 {an unknown net on a top plate is named} {
    failure {model_of [case unknown_net]}
} {topn couples to a_1200_n340# (0.350 fF), which has no role}

test fail-6 {a MIM with its bottom plate on a top plate} {
    failure {model_of [case reversed]}
} {MIM from n2b to topn has its bottom plate on a top plate; n2b has no MIM to topn}

test fail-7 {an unknown net away from the top plates is left alone} {
    set model [model_of [netlist away {} {{c0 p4a a_1200_n340# 2f} {c1 topp vss 1f}}]]
    fixed [expr {1e15 * [dict get $model totals topp]}] 3
} 1601.000

# command line

test bench-1 {ideal netlist, two figures and the report} {
    lassign [bench {} -sizes $sizes [case ideal]] status output
    list $status [figures $output] [regexp -all -inline -line {^(?:vrefp|p16a |n1 |topn:|step of ctlp\[4\]).*$} $output]
} {0 {{dnl_lsb = 0.000000} {inl_lsb = 0.000000}} {{vrefp 0.6000 V, vdd 1.800 V, input common mode 0.900 V} {p16a   topp  ctlp[4]      8    400.000      0.000    400.000    +0.000} {n1     topn  ctlp[0]      1     50.000      0.000     50.000    +0.000} {topn: total 1623.900 fF, own groups 1550.000 fF, fixed nets 72.400 fF, other switched nets 0.000 fF, other top plate 1.500 fF} {step of ctlp[4]   -295.3119 mV  -16.0000 LSB}}}

test bench-2 {the worst code and the figures of a missing unit} {
    lassign [bench {} -sizes $sizes [case missing_unit]] status output
    list $status [figures $output] [regexp -all -inline -line {^(?:worst|  3[12] ).*$} $output]
} {0 {{dnl_lsb = -1.000000} {inl_lsb = 0.532230}} {{  31   -19.108280    0.03259    0.49964} {  32     0.000000   -1.00000    0.53223} {worst code: DNL -1.000000 LSB at code 32, INL +0.532230 LSB at code 32}}}

test bench-3 {signoff's environment, report written to its folder} {
    set folder [file join $scratch signoff]
    file mkdir $folder
    lassign [bench [list SIGNOFF_NETLIST [case missing_unit] SIGNOFF_CAP typ SIGNOFF_VDD 1.8 \
        SIGNOFF_CORNER tt SIGNOFF_DIR $folder] -sizes $sizes] status output
    set handle [open [file join $folder linearity.txt]]
    set written [read -nonewline $handle]
    close $handle
    list $status [expr {$written eq $output}] [lindex [split $output \n] 0] [figures $output]
} [list 0 1 "cdac from [case missing_unit] at cap nom, corner tt" {{dnl_lsb = -1.000000} {inl_lsb = 0.532230}}]

test bench-4 {SIGNOFF_CAP high reads as -cap high} {
    set environment [list SIGNOFF_NETLIST [case missing_unit] SIGNOFF_CAP high SIGNOFF_VDD 1.62]
    lassign [bench $environment -sizes $sizes] status output
    lassign [bench {} -cap high -vdd 1.62 -sizes $sizes [case missing_unit]] other_status other_output
    list $status [lindex [split $output \n] 0] [expr {[lrange [split $output \n] 1 end] eq [lrange [split $other_output \n] 1 end]}] \
        [expr {[figures $output] ne [figures [lindex [bench {} -sizes $sizes [case missing_unit]] 1]]}]
} [list 0 "cdac from [case missing_unit] at cap high" 1 1]

test bench-5 {SIGNOFF_CAP that is not a corner} {
    bench [list SIGNOFF_NETLIST [case ideal] SIGNOFF_CAP nom SIGNOFF_VDD 1.8] -sizes $sizes
} {1 {linearity.tcl: SIGNOFF_CAP nom is not typ, high or low}}

test bench-6 {signoff's netlist without its corner} {
    list [bench [list SIGNOFF_NETLIST [case ideal] SIGNOFF_VDD 1.8] -sizes $sizes] \
        [bench [list SIGNOFF_NETLIST [case ideal] SIGNOFF_CAP typ] -sizes $sizes] \
        [bench [list SIGNOFF_NETLIST [case ideal] SIGNOFF_CAP typ SIGNOFF_VDD 1.8v] -sizes $sizes]
} {{1 {linearity.tcl: SIGNOFF_CAP is not set}} {1 {linearity.tcl: SIGNOFF_VDD is not set}} {1 {linearity.tcl: vdd 1.8v is not a positive number}}}

test bench-7 {missing netlist} {
    lassign [bench {} -sizes $sizes [case nonexistent]] status output
    list $status [string match "linearity.tcl: netlist *nonexistent.spice cannot be read" $output]
} {1 1}

test bench-8 {no netlist at all} {
    lassign [bench {} -sizes $sizes] status output
    list $status [string match "linearity.tcl: no netlist; usage: *" $output]
} {1 1}

test bench-9 {unknown option and unknown corner} {
    list [lindex [bench {} -corner tt [case ideal]] 0] [bench {} -cap typical -sizes $sizes [case ideal]]
} {1 {1 {linearity.tcl: capacitor corner typical is not nom, high or low}}}

test bench-10 {vrefp missing, garbled or without its sizes} {
    lmap name {sizes_missing sizes_garbled nonexistent} {
        lassign [bench {} -sizes [file join $cases $name.tcl] [case ideal]] status output
        list $status [string map [list $cases/ ""] $output]
    }
} {{1 {linearity.tcl: sizes_missing.tcl: sizes(vrefp) is missing}} {1 {linearity.tcl: sizes_garbled.tcl: sizes(vrefp) 0.6v is not a positive number}} {1 {linearity.tcl: sizes nonexistent.tcl cannot be read}}}

test bench-11 {a netlist that cannot be judged fails without figures} {
    lmap name {garbled no_group unknown_net} {
        lassign [bench {} -sizes $sizes [case $name]] status output
        list $status [llength [figures $output]]
    }
} {{1 0} {1 0} {1 0}}

test bench-12 {a report folder that cannot be written} {
    lassign [bench [list SIGNOFF_DIR [file join $scratch nonexistent]] -sizes $sizes [case ideal]] status output
    list $status [llength [regexp -all -inline -line {^linearity.tcl: .*linearity.txt.*$} $output]]
} {1 1}

file delete -force $scratch
cleanupTests
