namespace eval size {
    # sampling gate
    variable sample_time 8e-9
    variable sample_step 0.6
    variable sample_error_lsb 0.25
    variable ron_ceiling 1200.0
    variable gate_ratio 2.0
    variable gate_ln 0.15
    variable gate_lp 0.35
    variable gate_reference_w 10.0
    variable hold_reference 1.6e-12
    variable hold_inputs {0.62 1.18}

    # gain error over the capacitor corners, a quarter of the 2 % row kept
    # for the wiring and junctions that the hand Cp leaves out
    variable gain_error_limit 0.015
    variable cp_spread 0.15

    # Top-plate wiring per side, from the extraction of cap_array at 5.75 um
    # and of cdac at 7.75 um. The array's part (dummies, substrate and twice
    # the coupling to the other top plate) grows with the unit side. The
    # sampling gate's wiring and the comparator's input wiring add the rest.
    variable array_wiring 7.65e-15
    variable gate_wiring 13e-15
    variable comparator_wiring 22e-15
    variable unit_sides {}
    for {set side 2.0} {$side <= 10.0} {set side [expr {$side + 0.25}]} {
        lappend unit_sides $side
    }
}

# capacitor array and gain error

proc size::unit_cap {facts corner side} {
    set ca [dict get $facts mim.$corner.ca]
    set dw [expr {[dict get $facts mim.$corner.dw] * 1e6}]
    return [expr {$ca * pow($side + $dw, 2)}]
}

proc size::routing_cap {side} {
    variable array_wiring
    variable gate_wiring
    variable comparator_wiring
    return [expr {$array_wiring * $side + $gate_wiring + $comparator_wiring}]
}

proc size::dac_gain {units c0 cp} {
    return [expr {$units * $c0 / ($units * $c0 + $cp)}]
}

# Cap high meets the slow devices, whose gate capacitance is low, and cap low
# the fast. The wiring is extracted once at nominal, so it keeps its value at
# every corner. The sampling gate's channel charge enlarges the held input by
# injection/(32 C0 + Cp) at each corner; vrefp takes out the nominal part.
proc size::gain_errors {facts side cp {injection {tt 0.0 ss 0.0 ff 0.0}} {wiring 0.0}} {
    variable active_units
    variable cp_spread
    set gains {}
    foreach {corner mim spread} [list tt nom 0.0 ss high [expr {-$cp_spread}] ff low $cp_spread] {
        set c0 [unit_cap $facts $mim $side]
        set parasitic [expr {$cp * (1.0 + $spread) + $wiring}]
        set sampled [expr {1.0 + [dict get $injection $corner] / ($active_units * $c0 + $parasitic)}]
        dict set gains $corner [expr {[dac_gain $active_units $c0 $parasitic] / $sampled}]
    }
    return [dict create high [expr {[dict get $gains ss] / [dict get $gains tt] - 1.0}] \
        low [expr {[dict get $gains ff] / [dict get $gains tt] - 1.0}]]
}

proc size::sampled_gain {facts side cp injection} {
    variable active_units
    return [expr {1.0 + [dict get $injection tt] / ($active_units * [unit_cap $facts nom $side] + $cp)}]
}

proc size::check_gain_error {errors limit} {
    lassign [largest $errors] corner error
    if {abs($error) > $limit} {
        fail [format "gain error budget does not close: %+.2f %% at cap %s, limit %.2f %%" \
            [expr {$error * 100}] $corner [expr {$limit * 100}]]
    }
    return [list $corner $error]
}

proc size::choose_unit {facts cp sides limit {injection {tt 0.0 ss 0.0 ff 0.0}} {wiring 0.0}} {
    foreach side $sides {
        if {![catch {check_gain_error [gain_errors $facts $side $cp $injection $wiring] $limit}]} {
            return $side
        }
    }
    check_gain_error [gain_errors $facts [lindex $sides end] $cp $injection $wiring] $limit
}

# sampling gate

proc size::ron_limit {facts side cp} {
    variable active_units
    variable sample_time
    variable sample_step
    variable sample_error_lsb
    variable ron_ceiling
    variable fullscale
    variable bits
    set final [expr {$sample_error_lsb * [lsb $fullscale $bits]}]
    set tau [expr {$sample_time / log($sample_step / $final)}]
    set total [expr {$active_units * [unit_cap $facts high $side] + $cp}]
    return [expr {min($ron_ceiling, $tau / $total)}]
}

proc size::check_ron {ron limit} {
    lassign [largest $ron] where value
    if {$value > $limit} {
        fail [format "sampling gate budget does not close: Ron %.0f ohm at %s > %.0f ohm" $value $where $limit]
    }
    return [list $where $value]
}

proc size::gate_deck {corner} {
    variable gate_reference_w
    variable gate_ratio
    variable gate_ln
    variable gate_lp
    variable hold_reference
    variable hold_inputs
    lassign $corner name process vdd temperature
    set wn $gate_reference_w
    set wp [expr {$gate_ratio * $wn}]
    set lines [list [deck_header $process $temperature]]
    foreach {device gate_on gate_off body} {n vdd 0 0 p 0 vdd vdd} {
        if {$device eq "n"} {
            set model sky130_fd_pr__nfet_01v8_lvt
            set w $wn
            set l $gate_ln
        } else {
            set model sky130_fd_pr__pfet_01v8_lvt
            set w $wp
            set l $gate_lp
        }
        set area [expr {$w * 0.29}]
        set perimeter [expr {2.0 * ($w + 0.29)}]
        set geometry "w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
        lappend lines "x${device}on top $gate_on in $body $model $geometry"
        lappend lines "x${device}off topoff $gate_off inoff $body $model $geometry"
        foreach hold {low high} {
            lappend lines "x${device}$hold hold$hold clock$device in$hold $body $model $geometry"
        }
    }
    lassign $hold_inputs low high
    lappend lines "vdd vdd 0 $vdd" "vin in 0 0.9" "vstep top in 1m" \
        "vinoff inoff 0 0.9" "voff topoff 0 dc 0.9 ac 1" \
        "vinlow inlow 0 $low" "vinhigh inhigh 0 $high" \
        "clow holdlow 0 $hold_reference" "chigh holdhigh 0 $hold_reference" \
        "vclockn clockn 0 pulse($vdd 0 1n 50p 50p 10n 20n)" \
        "vclockp clockp 0 pulse(0 $vdd 1n 50p 50p 10n 20n)" \
        ".control" "set num_threads=1" "dc vin 0.6 1.2 0.05" \
        "let ron = 1e-3/abs(i(vstep))" "wrdata ron.txt ron" \
        "ac lin 1 1e6 1e6" "let coff = abs(imag(i(voff)))/(2*pi*1e6)" "print coff" \
        "tran 5p 4n" "meas tran held_low find v(holdlow) at=3.5n" \
        "meas tran held_high find v(holdhigh) at=3.5n" \
        "let sampled = (held_high - held_low)/[expr {$high - $low}] - 1" "print sampled" \
        ".endc" ".end"
    return [join $lines \n]
}

# bottom-plate drivers

namespace eval size {
    variable settle_window 0.75e-9
    variable settle_error_lsb 0.25
    variable control_edge 1e-9
    variable control_rise 50e-12
    variable driver_l 0.15
    variable driver_widths {}
    for {set width 1} {$width <= 40} {incr width} {
        lappend driver_widths $width
    }
    variable driver_finger_max 5.0
    variable inverter_fanout 8.0
    variable inverter_least 0.42
    variable sample_wn 2.0
    variable sample_wp 4.0
    variable gate_finger_max 4.0
}

# Every width in the list drives the largest half group at ss, one copy
# rising to vrefp and one falling to vrefn. The top plate floats on the rest
# of its side, so the error of each copy is read on its top plate.
proc size::driver_deck {facts side cp vrefp} {
    variable active_units
    variable driver_widths
    variable driver_l
    variable settle_window
    variable control_edge
    variable control_rise
    variable vcm
    lassign [lsearch -inline -index 0 [set size::corners] ss] name process vdd temperature mim
    set c0 [unit_cap $facts $mim $side]
    set half [expr {$active_units / 4 * $c0}]
    set rest [expr {$active_units * $c0 - $half + $cp}]
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set lines [list [deck_header $process $temperature]]
    set prints {}
    set settled [format %.4g [expr {$control_edge + $control_rise / 2 + $settle_window}]]
    set late [format %.4g [expr {$settled + 5e-9}]]
    set half [format %.4g $half]
    set rest [format %.4g $rest]
    set index 0
    foreach width $driver_widths {
        incr index
        lassign [driver_inverter $width] inverter_wn inverter_wp
        set area [format %.4g [expr {$width * 0.29}]]
        set perimeter [format %.4g [expr {2.0 * ($width + 0.29)}]]
        set switch "l=$driver_l ad=$area as=$area pd=$perimeter ps=$perimeter"
        foreach edge {r f} on [list vrefp 0] off [list 0 vrefp] {
            set tag $edge$index
            lappend lines \
                "xinvn$tag off$tag c 0 0 $nfet w=$inverter_wn l=$driver_l" \
                "xinvp$tag off$tag c vdd vdd $pfet w=$inverter_wp l=$driver_l" \
                "xbufn$tag on$tag off$tag 0 0 $nfet w=$inverter_wn l=$driver_l" \
                "xbufp$tag on$tag off$tag vdd vdd $pfet w=$inverter_wp l=$driver_l" \
                "xon$tag bottom$tag on$tag $on 0 $nfet w=$width $switch" \
                "xoff$tag bottom$tag off$tag $off 0 $nfet w=$width $switch" \
                "chalf$tag bottom$tag top$tag $half" "crest$tag top$tag 0 $rest" \
                "rleak$tag top$tag cm 1g"
            lappend prints "meas tran at$tag find v(top$tag) at=$settled" \
                "meas tran end$tag find v(top$tag) at=$late"
        }
        lappend prints "let error$index = abs(atr$index - endr$index) + abs(atf$index - endf$index)"
    }
    set stop [format %.4g [expr {$settled + 6e-9}]]
    lappend lines "vdd vdd 0 $vdd" "vrefp vrefp 0 $vrefp" "vcm cm 0 $vcm" \
        "vc c 0 pulse(0 $vdd $control_edge $control_rise $control_rise 20n 40n)" \
        ".control" "set num_threads=1" "tran 2p $stop" {*}$prints
    for {set k 1} {$k <= $index} {incr k} {
        lappend lines "print error$k"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# each inverter drives one switch gate
proc size::driver_inverter {width} {
    variable inverter_fanout
    variable inverter_least
    variable width_grid
    set wn [round_up [expr {max($inverter_least, $width / $inverter_fanout)}] $width_grid]
    return [list $wn [expr {2.0 * $wn}]]
}

# the narrowest switch whose two edges settle together to the limit
proc size::choose_driver {errors limit} {
    set widths [lsort -real [dict keys $errors]]
    if {[llength $widths] == 0} {
        fail "driver settling: no width was simulated"
    }
    foreach width $widths {
        set error [dict get $errors $width]
        if {![string is double -strict $error] || $error != $error || $error < 0.0} {
            fail "driver settling: error $error at $width um is not a number"
        }
        if {$error <= $limit} {
            return [list $width [expr {double($error)}]]
        }
    }
    fail [format "driver budget does not close: %.2f mV at %g um > %.2f mV" \
        [expr {[dict get $errors [lindex $widths end]] * 1e3}] [lindex $widths end] [expr {$limit * 1e3}]]
}

proc size::fingers {width most grid} {
    set count [expr {int(ceil($width / $most - 1e-9))}]
    return [list $count [round_up [expr {double($width) / $count}] $grid]]
}

proc size::driver_design {output} {
    variable driver_widths
    variable settle_error_lsb
    variable fullscale
    variable bits
    variable driver_finger_max
    variable width_grid
    set errors [dict create]
    set index 0
    foreach width $driver_widths {
        incr index
        dict set errors $width [printed $output error$index]
    }
    set limit [expr {$settle_error_lsb * [lsb $fullscale $bits]}]
    lassign [choose_driver $errors $limit] width error
    lassign [fingers $width $driver_finger_max $width_grid] count finger
    lassign [driver_inverter $width] inverter_wn inverter_wp
    return [dict create width $width error $error limit $limit fingers $count wf $finger \
        l [set size::driver_l] inverter_wn $inverter_wn inverter_wp $inverter_wp]
}
