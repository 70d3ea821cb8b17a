package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. sizing size.tcl]

proc sizing_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory $env(PDK_ROOT)/sky130A]}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# simulation output as ngspice echoes it, one point line per candidate
proc point_line {index {gm 5e-05} {id -1e-05} {vds -0.9} {vdsat -0.3} {ibias 0.5} {out 0.78}} {
    return "point $index $gm $id $vds $vdsat $ibias $out"
}

proc run_output {count {sink 0.2}} {
    set lines [list "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" "sink $sink"]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [point_line $index]
    }
    return [join $lines \n]
}

# hand sigma

test mirror-1 {hand sigma of equal devices} {
    # 5 /V * 5.856 mV um * sqrt(2 / (4 * 1 um * 4 um))
    format %.6f [size::mirror_sigma 5.0 5.856 1.0 4.0 4 1]
} 0.010352

test mirror-2 {hand sigma with a larger output device} {
    # 5 /V * 5.856 mV um * sqrt(1/16 + 1/32)
    format %.6f [size::mirror_sigma 5.0 5.856 1.0 4.0 4 2]
} 0.008965

# sigma check

test mirror-3 {sigma just inside the limit} {
    size::check_mirror_sigma {tt 0.008 ss 0.007 ff 0.00999} 0.01
} {ff 0.00999}

test mirror-4 {sigma just past the limit} {
    sizing_error {size::check_mirror_sigma {tt 0.008 ss 0.007 ff 0.01001} 0.01}
} {mirror sigma does not close: 1.001 % at ff > 1.000 %}

test mirror-5 {worst sigma picked, first larger} {
    size::check_mirror_sigma {ff 0.0095 tt 0.008} 0.01
} {ff 0.0095}

test mirror-6 {worst sigma picked, second larger} {
    size::check_mirror_sigma {tt 0.008 ff 0.0095} 0.01
} {ff 0.0095}

test mirror-7 {worst sigma named when past, in both orders} {
    list [sizing_error {size::check_mirror_sigma {ss 0.0102 tt 0.0101} 0.01}] \
        [sizing_error {size::check_mirror_sigma {tt 0.0101 ss 0.0102} 0.01}]
} {{mirror sigma does not close: 1.020 % at ss > 1.000 %} {mirror sigma does not close: 1.020 % at ss > 1.000 %}}

test mirror-8 {garbled sigma} {
    sizing_error {size::check_mirror_sigma {tt 0.008 ff 0.0O9} 0.01}
} {mirror sigma at ff is not a sigma (0.0O9)}

test mirror-9 {no corner at all} {
    sizing_error {size::check_mirror_sigma {} 0.01}
} {mirror sigma has no corner}

# headroom check

test mirror-10 {headroom just inside} {
    size::check_mirror_headroom {ss 0.0501 ff 0.4} 0.05 "output headroom"
} {ss 0.0501}

test mirror-11 {headroom just past} {
    sizing_error {size::check_mirror_headroom {ss 0.0499 ff 0.4} 0.05 "output headroom"}
} {output headroom does not close: 49.9 mV at ss < 50.0 mV}

test mirror-12 {smallest headroom picked, first smaller} {
    size::check_mirror_headroom {ss 0.06 ff 0.2} 0.05 "output headroom"
} {ss 0.06}

test mirror-13 {smallest headroom picked, second smaller} {
    size::check_mirror_headroom {ss 0.2 ff 0.06} 0.05 "output headroom"
} {ff 0.06}

test mirror-14 {negative headroom fails at its corner, in both orders} {
    list [sizing_error {size::check_mirror_headroom {ff -0.01 ss 0.03} 0.05 "output headroom"}] \
        [sizing_error {size::check_mirror_headroom {ss 0.03 ff -0.01} 0.05 "output headroom"}]
} {{output headroom does not close: -10.0 mV at ff < 50.0 mV} {output headroom does not close: -10.0 mV at ff < 50.0 mV}}

test mirror-15 {ibias room just past} {
    sizing_error {size::check_mirror_headroom {ss 0.0499 ff 0.3} 0.05 "ibias room"}
} {ibias room does not close: 49.9 mV at ss < 50.0 mV}

test mirror-16 {garbled headroom} {
    sizing_error {size::check_mirror_headroom {ss 0.06 ff nan} 0.05 "output headroom"}
} {output headroom at ff is not a voltage (nan)}

# simulation output

test mirror-17 {points read back} {
    set run [size::mirror_points [run_output 2] 2]
    set point [dict get $run points 2]
    list [dict get $run sink] [format %.3f [dict get $point gm_id]] [format %.3f [dict get $point headroom]] \
        [dict get $point ibias]
} {0.2 5.000 0.600 0.5}

test mirror-18 {missing point} {
    sizing_error {size::mirror_points [run_output 2] 3}
} {mirror simulation printed no point 3}

test mirror-19 {garbled value} {
    set output "sink 0.2\n[point_line 1]\n[point_line 2 5e-05 -1e-O5]"
    sizing_error {size::mirror_points $output 2}
} {mirror simulation: unparsed line: point 2 5e-05 -1e-O5 -0.9 -0.3 0.5 0.78}

test mirror-20 {short line} {
    sizing_error {size::mirror_points "sink 0.2\npoint 1 5e-05 -1e-05 -0.9" 1}
} {mirror simulation: unparsed line: point 1 5e-05 -1e-05 -0.9}

test mirror-21 {point printed twice} {
    sizing_error {size::mirror_points "sink 0.2\n[point_line 1]\n[point_line 1]" 1}
} {mirror simulation printed point 1 more than once}

test mirror-22 {point outside the candidates} {
    sizing_error {size::mirror_points "sink 0.2\n[point_line 1]\n[point_line 2]" 1}
} {mirror simulation: unparsed line: point 2 5e-05 -1e-05 -0.9 -0.3 0.5 0.78}

test mirror-23 {missing sink} {
    sizing_error {size::mirror_points [point_line 1] 1}
} {mirror simulation printed no sink vdsat}

test mirror-24 {garbled sink} {
    sizing_error {size::mirror_points "sink 0.2V\n[point_line 1]" 1}
} {mirror simulation printed no sink vdsat}

test mirror-25 {empty output} {
    sizing_error {size::mirror_points "" 1}
} {mirror simulation printed no point 1}

test mirror-26 {value that is not finite} {
    sizing_error {size::mirror_points "sink 0.2\n[point_line 1 nan]" 1}
} {mirror simulation: unparsed line: point 1 nan -1e-05 -0.9 -0.3 0.5 0.78}

test mirror-27 {point without current} {
    sizing_error {size::mirror_points "sink 0.2\n[point_line 1 5e-05 0.0]" 1}
} {mirror simulation: point 1 carries no current}

test mirror-28 {missing corner run} {
    sizing_error {size::mirror_design {mismatch.pfet_01v8 5.856} {}}
} {mirror simulation at tt gave no output}

# choice

# two candidates, one point each per corner: gm/Id and headroom per index
proc corners_for {gm_ids headroom {ibias 0.5}} {
    set corners [dict create]
    foreach corner {tt ss ff} {
        set points [dict create]
        set index 0
        foreach gm_id $gm_ids {
            incr index
            dict set points $index [dict create gm_id $gm_id id 1e-05 headroom $headroom ibias $ibias out 0.78]
        }
        dict set corners $corner [dict create points $points sink 0.2]
    }
    return $corners
}

set two_candidates {
    {index 1 l 4.0 wf 1.0 fingers 4 area 32.0}
    {index 2 l 4.0 wf 2.0 fingers 4 area 64.0}
}

test mirror-29 {smallest area that closes} {
    # sigma 1.035 % for the first at gm/Id 5, 0.732 % for the second
    set choice [size::choose_mirror $two_candidates [corners_for {5.0 5.0} 0.3] 5.856]
    list [dict get $choice chosen index] [dict get [lindex [dict get $choice judged] 0] verdict]
} {2 {mirror sigma does not close: 1.035 % at tt > 1.000 %}}

test mirror-30 {the smaller candidate taken when it closes} {
    dict get [size::choose_mirror $two_candidates [corners_for {4.0 5.0} 0.3] 5.856] chosen index
} 1

test mirror-30b {fewer fingers taken before a smaller area, both orders} {
    set many {index 1 l 4.0 wf 0.6 fingers 8 area 38.4}
    set few {index 2 l 4.0 wf 1.5 fingers 4 area 48.0}
    set corners [corners_for {3.0 3.0} 0.3]
    list [dict get [size::choose_mirror [list $many $few] $corners 5.856] chosen index] \
        [dict get [size::choose_mirror [list $few $many] $corners 5.856] chosen index]
} {2 2}

test mirror-31 {headroom decides} {
    sizing_error {size::choose_mirror $two_candidates [corners_for {4.0 4.0} 0.04] 5.856}
} {no mirror candidate closes, the largest fails with: output headroom does not close: 40.0 mV at ss < 50.0 mV}

test mirror-32 {ibias room decides} {
    sizing_error {size::choose_mirror $two_candidates [corners_for {4.0 4.0} 0.3 0.24] 5.856}
} {no mirror candidate closes, the largest fails with: ibias room does not close: 40.0 mV at ss < 50.0 mV}

test mirror-33 {headroom only at ss and ff} {
    set corners [corners_for {4.0 4.0} 0.3]
    dict set corners tt points 1 headroom 0.0
    dict get [size::choose_mirror $two_candidates $corners 5.856] chosen index
} 1

# deck

test mirror-34 {one thread, one circuit and one point line per candidate} {
    set size::pdk_root /kit
    set deck [size::mirror_deck {ss ss 1.62 125} $two_candidates]
    list [regexp -line {^set num_threads=1$} $deck] [regexp -line {^\.temp 125$} $deck] \
        [llength [regexp -all -inline -line {^xo\d+ } $deck]] \
        [llength [regexp -all -inline -line {^echo point } $deck]] \
        [regexp -line {^vdd vdd 0 1.62$} $deck]
} {1 1 2 2 1}

test mirror-35 {two candidates through ngspice} -constraints {pdk ngspice} -setup {
    set size::rundir [makeDirectory mirror_runs]
    set size::pdk_root $env(PDK_ROOT)
} -body {
    set run [size::start_run mirror_tt [size::mirror_deck {tt tt 1.8 27} $two_candidates]]
    set result [size::mirror_points [size::finish_run $run] 2]
    set first [dict get $result points 1]
    set second [dict get $result points 2]
    list [expr {abs([dict get $first id] - 1e-05) < 3e-7}] \
        [expr {[dict get $second gm_id] > [dict get $first gm_id]}] \
        [expr {[dict get $result sink] > 0.05 && [dict get $result sink] < 0.5}]
} -result {1 1 1}

# netlist

proc mirror_netlist {w l active dummies} {
    set lines [list "* mirror" ".subckt mirror_p ibias out vdd"]
    for {set k 1} {$k <= $active} {incr k} {
        lappend lines "xa$k ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$l"
    }
    for {set k 1} {$k <= $active} {incr k} {
        lappend lines "xb$k out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$l"
    }
    for {set k 1} {$k <= $dummies} {incr k} {
        lappend lines "xd$k vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$l"
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

proc pair_netlist {} {
    set lines [list "* pair" ".subckt pair_cc da db ga gb s vss"]
    foreach side {a b} {
        lappend lines "x${side}1 d$side g$side s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35"
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

proc fake_root {name mirror} {
    set top [makeDirectory $name]
    file mkdir [file join $top netlist]
    foreach {file text} [list pair_cc.spice [pair_netlist] mirror_p.spice $mirror] {
        set handle [open [file join $top netlist $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $top
}

set sized {
    pair {wf 5.35 l 0.35 fingers 1}
    mirror {wf 0.7 l 3.5 fingers 8 ratio 1}
}

test mirror-36 {mirror netlist written in place} -setup {
    set saved $size::root
    set size::root [fake_root mirror_write [mirror_netlist 1.0 2.0 8 2]]
} -body {
    size::update_netlists $sized write
    set handle [open [file join $size::root netlist mirror_p.spice]]
    set text [read $handle]
    close $handle
    expr {$text eq [mirror_netlist 0.7 3.5 8 2]}
} -cleanup {
    set size::root $saved
} -output "updated netlist/mirror_p.spice\n" -result 1

test mirror-37 {mirror netlist with a finger missing} -setup {
    set saved $size::root
    set size::root [fake_root mirror_short [mirror_netlist 0.7 3.5 7 2]]
} -body {
    sizing_error {size::update_netlists $sized check}
} -cleanup {
    set size::root $saved
} -result {netlist/mirror_p.spice has 7 instances matching ^xa, the sizing gives 8}

test mirror-38 {mirror netlist with a dummy missing} -setup {
    set saved $size::root
    set size::root [fake_root mirror_dummy [mirror_netlist 0.7 3.5 8 1]]
} -body {
    sizing_error {size::update_netlists $sized check}
} -cleanup {
    set size::root $saved
} -result {netlist/mirror_p.spice has 1 instances matching ^xd, the sizing gives 2}

test mirror-39 {mirror netlist missing} -setup {
    set saved $size::root
    set size::root [fake_root mirror_missing ""]
    file delete [file join $size::root netlist mirror_p.spice]
} -body {
    string match "netlist *mirror_p.spice cannot be read" [sizing_error {size::update_netlists $sized check}]
} -cleanup {
    set size::root $saved
} -result 1

test mirror-40 {sizes written for the layout and the comparison} -body {
    set path [file join [makeDirectory mirror_sizes] sizes.tcl]
    set result [dict create \
        pair {wf 5.35 l 0.35 quads 1 fingers 8 sigma 0.0015 point {gm 1e-3 vdsat 0.07 cgs 7e-14}} \
        load {w 14.2 l 0.5} latch {w 25.15 l 0.5} regen {w 10.1 l 0.15} preamp {tail 9.78e-05} \
        gate {wn 10.5 ln 0.15 wp 21 lp 0.35 cap 17e-15 nfingers 3 wnf 3.5 pfingers 6 wpf 3.5} \
        dac {side 5.75 vrefp 0.644 cp 131e-15 comparator 104e-15} \
        mirror {wf 0.7 l 3.5 fingers 8 ratio 1 current 1e-05 load_w 2.0 load_l 1.0 sigmas {tt 0.008347 ss 0.007 ff 0.0097}}]
    size::write_sizes $result $path
    source $path
    list $sizes(mirror.wf) $sizes(mirror.l) $sizes(mirror.fingers) $sizes(mirror.ratio) $sizes(mirror.sigma) \
        $sizes(mirror.current) $sizes(mirror.load_w) $sizes(mirror.load_l)
} -result {0.7 3.5 8 1 0.008347 1e-05 2 1}

# layout plan

source [file join $here .. layout mirror_p.tcl]

proc layout_root {name text} {
    set top [makeDirectory $name]
    file mkdir [file join $top build]
    set handle [open [file join $top build sizes.tcl] w]
    puts -nonewline $handle $text
    close $handle
    return $top
}

proc layout_sizes {wf l fingers {ratio 1}} {
    return "set sizes(mirror.wf) $wf\nset sizes(mirror.l) $l\nset sizes(mirror.fingers) $fingers\nset sizes(mirror.ratio) $ratio\n"
}

proc plan_from {name text} {
    set saved $guard_ring::root
    set guard_ring::root [layout_root $name $text]
    set status [catch {mirror_p::plan} result]
    set guard_ring::root $saved
    if {$status} {
        return "error: $result"
    }
    return $result
}

test mirror-41 {row-end dummies and ring of two groups} {
    # 18 gates at a pitch of 3.92 um, the first channel half a contact column
    # right of the column 9 pitches left of the centre
    plan_from plan_two [layout_sizes 0.7 3.5 8]
} {dummies {{layer pmos rect {-35070 0 -31570 700} where {row left end}} {layer pmos rect {31570 0 35070 700} where {row right end}}} rings {{layers {nsubdiff nsubdiffcont} outer {-36590 -1680 36590 3650} inner {-35990 -1080 35990 3050}}}}

test mirror-42 {one group: dummies at both ends of ten gates} {
    set plan [plan_from plan_one [layout_sizes 1.5 3.5 4]]
    lmap dummy [dict get $plan dummies] {dict get $dummy rect}
} {{-19390 0 -15890 1500} {15890 0 19390 1500}}

test mirror-43 {the dummies are the outermost gates and lie inside the ring} {
    set geometry [mirror_p::geometry 700 3500 8]
    set channels [dict get $geometry channels]
    lassign [dict get $geometry inner] x1 y1 x2 y2
    list [llength $channels] [expr {[lindex $channels 0 0] == [lindex [lsort -integer -index 0 $channels] 0 0]}] \
        [expr {[lindex $channels end 1] == [lindex [lsort -integer -index 1 $channels] end 1]}] \
        [expr {$x1 < [lindex $channels 0 0] && [lindex $channels end 1] < $x2}]
} {18 1 1 1}

test mirror-44 {drains interleaved ABBA ABBA, sources and row ends on vdd} {
    set columns [dict get [mirror_p::geometry 700 3500 8] columns]
    set drains {}
    set vdd 0
    foreach column $columns {
        if {[lindex $column 1] eq "vdd"} {
            incr vdd
        } else {
            lappend drains [lindex $column 1]
        }
    }
    list $vdd $drains
} {11 {ibias out out ibias ibias out out ibias}}

test mirror-45 {common centroid of the two drains} {
    set sums {ibias 0 out 0}
    foreach column [dict get [mirror_p::geometry 700 3500 8] columns] {
        lassign $column x net
        if {$net ne "vdd"} {
            dict incr sums $net $x
        }
    }
    set sums
} {ibias 0 out 0}

test mirror-46 {missing sizes} {
    set saved $guard_ring::root
    set guard_ring::root [makeDirectory plan_empty]
    set status [catch {mirror_p::plan} message]
    set guard_ring::root $saved
    list $status [string match "*sizes.tcl is missing, run the sizing script first" $message]
} {1 1}

test mirror-47 {garbled finger width} {
    plan_from plan_garbled [layout_sizes 0.7O 3.5 8]
} {error: sizes(mirror.wf) is not a number: 0.7O}

test mirror-48 {finger count that is no whole ABBA group} {
    plan_from plan_six [layout_sizes 0.7 3.5 6]
} {error: sizes(mirror.fingers) must be a positive multiple of 4, not 6}

test mirror-49 {ratio the row cannot draw} {
    plan_from plan_ratio [layout_sizes 0.7 3.5 8 2]
} {error: sizes(mirror.ratio) is 2, the row interleaves equal devices only}

test mirror-50 {length off the grid} {
    plan_from plan_grid [layout_sizes 0.7 3.502 8]
} {error: 3.502 um is off the 5 nm grid}

test mirror-51 {missing length} -body {
    plan_from plan_length "set sizes(mirror.wf) 0.7\nset sizes(mirror.fingers) 8\nset sizes(mirror.ratio) 1\n"
} -match glob -result {error: sizes(mirror.l) is not set in *}

test mirror-52 {unknown ring kind} {
    list [catch {guard_ring::draw 0 0 5 5 0.6 x} message] $message
} {1 {guard ring: kind x is neither p nor n}}

cleanupTests
