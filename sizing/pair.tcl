namespace eval size {
    variable pair_lengths {0.15 0.18 0.25 0.35 0.5 0.75 1.0}
    variable pair_quads {1 2}
    variable pair_finger_max 6.0
    variable pair_reference_w 10.0
    variable pair_source 0.3
    variable pair_drain 0.65
}

# sigma of the threshold difference of a pair, mV, for fingers of width wf
proc size::pair_sigma {coefficient factor wf l fingers} {
    return [expr {sqrt(2.0) * $coefficient * $factor / sqrt($wf * $l * $fingers)}]
}

# gate area that holds a pair's threshold difference to sigma (mV)
proc size::pair_area {coefficient factor sigma} {
    return [expr {pow(sqrt(2.0) * $coefficient * $factor / $sigma, 2)}]
}

proc size::check_offset {contributors target} {
    set sum 0.0
    dict for {name sigma} $contributors {
        if {![string is double -strict $sigma] || $sigma < 0} {
            fail "offset contributor $name is not a sigma ($sigma)"
        }
        set sum [expr {$sum + $sigma * $sigma}]
    }
    set total [expr {sqrt($sum)}]
    if {$total > $target} {
        lassign [largest $contributors] name sigma
        fail [format "offset budget does not close: sigma %.3f mV > %.3f mV, largest %s %.3f mV" \
            [expr {$total * 1e3}] [expr {$target * 1e3}] $name [expr {$sigma * 1e3}]]
    }
    return $total
}

# most gm per input capacitance among lengths that meet the offset share
proc size::choose_pair {facts models branch gm2} {
    variable offset_share
    variable pair_lengths
    variable pair_quads
    variable pair_finger_max
    variable width_grid
    set coefficient [dict get $facts mismatch.nfet_01v8]
    set geometry [dict get $facts geometry.nfet_01v8]
    set share [expr {[dict get $offset_share pair] * 1e3}]
    set best ""
    foreach l $pair_lengths {
        set model [dict get $models $l]
        foreach quads $pair_quads {
            set fingers [expr {8 * $quads}]
            set wf 1.0
            for {set k 0} {$k < 50} {incr k} {
                set factor [geometry_factor $geometry $wf $l]
                set area [pair_area $coefficient $factor $share]
                set next [round_up [expr {$area / $l / $fingers}] $width_grid]
                if {abs($next - $wf) < 1e-9} break
                set wf $next
            }
            if {$wf <= $pair_finger_max} break
        }
        if {$wf > $pair_finger_max} continue
        set w [expr {$wf * $fingers}]
        set point [device_point $model $branch $w $l]
        set input [expr {[dict get $point cgs] + [dict get $point cgd] * (1.0 + [dict get $point gm] / $gm2)}]
        set merit [expr {[dict get $point gm] / $input}]
        if {$best eq "" || $merit > [dict get $best merit]} {
            set best [dict create l $l wf $wf w $w quads $quads fingers $fingers point $point \
                input $input merit $merit factor [geometry_factor $geometry $wf $l]]
        }
    }
    if {$best eq ""} {
        fail "no input pair length keeps the finger width within $pair_finger_max um"
    }
    dict set best sigma [expr {1e-3 * [pair_sigma $coefficient [dict get $best factor] \
        [dict get $best wf] [dict get $best l] [dict get $best fingers]]}]
    return $best
}

proc size::pair_deck {} {
    variable pair_lengths
    variable pair_reference_w
    variable pair_source
    variable pair_drain
    return [sweep_deck $pair_lengths $pair_reference_w $pair_source $pair_drain]
}
