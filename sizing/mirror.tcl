namespace eval size {
    # bias mirror
    variable mirror_current 10e-6
    variable mirror_ratio 1
    variable mirror_sigma_limit 0.01
    variable mirror_headroom 0.05
    variable mirror_headroom_corners {ss ff}

    # The circuit that draws the current out of ibias needs the same headroom,
    # because the smallest gate area for sigma and output headroom alone puts
    # ibias below vss at ss. A sink of the load's size stands in for it.

    # one unit of the tail mirror, a first estimate until the comparator is sized
    variable mirror_load_w 2.0
    variable mirror_load_l 1.0

    # candidates, where a group is one ABBA pattern of four fingers per device
    variable mirror_lengths {1 2 3 3.5 4 5 6}
    variable mirror_widths {0.42 0.5 0.6 0.7 0.8 1 1.2 1.5 2 2.5 3}
    variable mirror_groups {1 2}
}

proc size::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}]
}

proc size::mirror_candidates {} {
    variable mirror_lengths
    variable mirror_widths
    variable mirror_groups
    variable mirror_ratio
    set candidates {}
    set index 0
    foreach l $mirror_lengths {
        foreach groups $mirror_groups {
            set fingers [expr {4 * $groups}]
            foreach wf $mirror_widths {
                incr index
                lappend candidates [dict create index $index l $l wf $wf fingers $fingers \
                    area [expr {(1 + $mirror_ratio) * $fingers * $wf * $l}]]
            }
        }
    }
    return $candidates
}

# relative sigma of the output current, coefficient in mV um and sizes in um
proc size::mirror_sigma {gm_id coefficient wf l fingers ratio} {
    set reference [expr {$fingers * $wf * $l}]
    set output [expr {$ratio * $reference}]
    return [expr {$gm_id * $coefficient * 1e-3 * sqrt(1.0 / $reference + 1.0 / $output)}]
}

proc size::check_mirror_sigma {sigmas limit} {
    set worst ""
    dict for {corner sigma} $sigmas {
        if {![finite $sigma] || $sigma < 0} {
            fail "mirror sigma at $corner is not a sigma ($sigma)"
        }
        if {$worst eq "" || $sigma > [lindex $worst 1]} {
            set worst [list $corner $sigma]
        }
    }
    if {$worst eq ""} {
        fail "mirror sigma has no corner"
    }
    lassign $worst corner sigma
    if {$sigma > $limit} {
        fail [format "mirror sigma does not close: %.3f %% at %s > %.3f %%" \
            [expr {$sigma * 100}] $corner [expr {$limit * 100}]]
    }
    return $worst
}

# smallest margin over the corners, in volts
proc size::check_mirror_headroom {margins limit what} {
    set worst ""
    dict for {corner margin} $margins {
        if {![finite $margin]} {
            fail "$what at $corner is not a voltage ($margin)"
        }
        if {$worst eq "" || $margin < [lindex $worst 1]} {
            set worst [list $corner $margin]
        }
    }
    if {$worst eq ""} {
        fail "$what has no corner"
    }
    lassign $worst corner margin
    if {$margin < $limit} {
        fail [format "%s does not close: %.1f mV at %s < %.1f mV" \
            $what [expr {$margin * 1e3}] $corner [expr {$limit * 1e3}]]
    }
    return $worst
}

# simulation

# every candidate is its own circuit, one deck per corner
proc size::mirror_deck {corner candidates} {
    variable mirror_current
    variable mirror_ratio
    variable mirror_load_w
    variable mirror_load_l
    lassign $corner name process vdd temperature
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set lines [list [deck_header $process $temperature] "vdd vdd 0 $vdd"]
    foreach candidate $candidates {
        dict with candidate {}
        set output [expr {$mirror_ratio * $fingers}]
        lappend lines \
            "xr$index i$index i$index vdd vdd $pfet w=$wf l=$l m=$fingers" \
            "xo$index o$index i$index vdd vdd $pfet w=$wf l=$l m=$output" \
            "xn$index o$index o$index 0 0 $nfet w=$mirror_load_w l=$mirror_load_l" \
            "ib$index i$index 0 $mirror_current"
    }
    lappend lines "xsink s s 0 0 $nfet w=$mirror_load_w l=$mirror_load_l" "isink vdd s $mirror_current"
    lappend lines ".control" "set num_threads=1" "op"
    lappend lines "echo sink \$&@m.xsink.m$nfet\[vdsat\]"
    foreach candidate $candidates {
        set index [dict get $candidate index]
        set device "@m.xo$index.m$pfet"
        lappend lines "echo point $index \$&$device\[gm\] \$&$device\[id\] \$&$device\[vds\]\
            \$&$device\[vdsat\] \$&v(i$index) \$&v(o$index)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# point lines: index, then gm id vds vdsat of the output device, v(ibias), v(out)
proc size::mirror_points {output count} {
    set points [dict create]
    foreach line [split $output \n] {
        if {![regexp {^point\s+(\S+)\s*(.*)$} $line -> index values]} continue
        if {![string is integer -strict $index] || $index < 1 || $index > $count} {
            fail "mirror simulation: unparsed line: $line"
        }
        if {[llength $values] != 6} {
            fail "mirror simulation: unparsed line: $line"
        }
        foreach value $values {
            if {![finite $value]} {
                fail "mirror simulation: unparsed line: $line"
            }
        }
        if {[dict exists $points $index]} {
            fail "mirror simulation printed point $index more than once"
        }
        lassign $values gm id vds vdsat ibias out
        if {$id == 0.0} {
            fail "mirror simulation: point $index carries no current"
        }
        dict set points $index [dict create gm_id [expr {abs($gm / $id)}] id [expr {abs($id)}] \
            headroom [expr {abs($vds) - abs($vdsat)}] ibias $ibias out $out]
    }
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $points $index]} {
            fail "mirror simulation printed no point $index"
        }
    }
    if {![regexp -line {^sink\s+(\S+)\s*$} $output -> sink] || ![finite $sink]} {
        fail "mirror simulation printed no sink vdsat"
    }
    return [dict create points $points sink [expr {abs($sink)}]]
}

# judging and choosing

# corners: name -> {points sink}
proc size::mirror_judge {candidate corners coefficient} {
    variable mirror_ratio
    variable mirror_sigma_limit
    variable mirror_headroom
    variable mirror_headroom_corners
    dict with candidate {}
    set sigmas [dict create]
    set headrooms [dict create]
    set rooms [dict create]
    set points [dict create]
    dict for {corner run} $corners {
        set point [dict get $run points $index]
        dict set points $corner $point
        dict set sigmas $corner [mirror_sigma [dict get $point gm_id] $coefficient $wf $l $fingers $mirror_ratio]
        if {$corner in $mirror_headroom_corners} {
            dict set headrooms $corner [dict get $point headroom]
            dict set rooms $corner [expr {[dict get $point ibias] - [dict get $run sink]}]
        }
    }
    set verdict pass
    foreach check [list \
            [list check_mirror_sigma $sigmas $mirror_sigma_limit] \
            [list check_mirror_headroom $headrooms $mirror_headroom "output headroom"] \
            [list check_mirror_headroom $rooms $mirror_headroom "ibias room"]] {
        if {[catch {{*}$check} message]} {
            set verdict $message
            break
        }
    }
    return [dict merge $candidate [dict create sigmas $sigmas headrooms $headrooms rooms $rooms \
        points $points verdict $verdict]]
}

# Fewer fingers first, then the smallest gate area. At these lengths every
# finger adds about 4 um of row, and the matching depends on area alone.
proc size::choose_mirror {candidates corners coefficient} {
    set judged {}
    foreach candidate $candidates {
        lappend judged [mirror_judge $candidate $corners $coefficient]
    }
    set order [lsort -command {apply {{a b} {
        foreach key {fingers area l} {
            set difference [expr {[dict get $a $key] - [dict get $b $key]}]
            if {abs($difference) > 1e-9} {
                return [expr {$difference < 0 ? -1 : 1}]
            }
        }
        return 0
    }}} $judged]
    foreach candidate $order {
        if {[dict get $candidate verdict] eq "pass"} {
            return [dict create chosen $candidate judged $judged]
        }
    }
    fail "no mirror candidate closes, the largest fails with: [dict get [lindex $order end] verdict]"
}

proc size::mirror_runs {} {
    variable corners
    set candidates [mirror_candidates]
    set runs {}
    foreach corner $corners {
        lappend runs [start_run mirror_[lindex $corner 0] [mirror_deck $corner $candidates]]
    }
    return $runs
}

proc size::mirror_design {facts outputs} {
    variable corners
    variable mirror_ratio
    variable mirror_current
    variable mirror_load_w
    variable mirror_load_l
    set candidates [mirror_candidates]
    set runs [dict create]
    foreach corner $corners {
        set name [lindex $corner 0]
        if {![dict exists $outputs mirror_$name]} {
            fail "mirror simulation at $name gave no output"
        }
        lassign [dict get $outputs mirror_$name] dir output
        dict set runs $name [mirror_points $output [llength $candidates]]
    }
    set choice [choose_mirror $candidates $runs [dict get $facts mismatch.pfet_01v8]]
    set chosen [dict get $choice chosen]
    return [dict merge $chosen [dict create ratio $mirror_ratio current $mirror_current \
        load_w $mirror_load_w load_l $mirror_load_l judged [dict get $choice judged]]]
}

# the smallest passing width for each length and finger count, or the
# widest where none passes
proc size::mirror_table {mirror} {
    set rows {}
    set seen {}
    foreach candidate [dict get $mirror judged] {
        set key [list [dict get $candidate l] [dict get $candidate fingers]]
        if {$key in $seen} continue
        set same {}
        foreach other [dict get $mirror judged] {
            if {[list [dict get $other l] [dict get $other fingers]] eq $key} {
                lappend same $other
            }
        }
        set shown [lindex $same end]
        foreach other $same {
            if {[dict get $other verdict] eq "pass"} {
                set shown $other
                break
            }
        }
        lappend seen $key
        lappend rows $shown
    }
    return $rows
}

proc size::mirror_report {mirror} {
    set lines {}
    lappend lines [format "bias mirror          pfet_01v8 %d x %.2f um, l %.2f um per device, ratio %s, %.1f uA" \
        [dict get $mirror fingers] [dict get $mirror wf] [dict get $mirror l] [dict get $mirror ratio] \
        [expr {[dict get $mirror current] * 1e6}]]
    lappend lines [format "  gate area          %.2f um2 both devices, load nfet_01v8 %.2f/%.2f um" \
        [dict get $mirror area] [dict get $mirror load_w] [dict get $mirror load_l]]
    dict for {corner point} [dict get $mirror points] {
        set line [format "  %-4s sigma %.3f %% gm/id %.2f /V ibias %.3f V out %.3f V" $corner \
            [expr {100 * [dict get $mirror sigmas $corner]}] [dict get $point gm_id] \
            [dict get $point ibias] [dict get $point out]]
        if {[dict exists $mirror headrooms $corner]} {
            append line [format " headroom %.0f mV ibias room %.0f mV" \
                [expr {1e3 * [dict get $mirror headrooms $corner]}] [expr {1e3 * [dict get $mirror rooms $corner]}]]
        }
        lappend lines $line
    }
    lappend lines "  candidates, smallest passing width per length and finger count:"
    foreach row [mirror_table $mirror] {
        set worst [check_mirror_sigma [dict get $row sigmas] 1.0]
        set verdict [dict get $row verdict]
        lappend lines [format "    l %4.2f fingers %d wf %4.2f area %6.2f um2 sigma %.3f %% at %s  %s" \
            [dict get $row l] [dict get $row fingers] [dict get $row wf] [dict get $row area] \
            [expr {100 * [lindex $worst 1]}] [lindex $worst 0] $verdict]
    }
    return [join $lines \n]
}
