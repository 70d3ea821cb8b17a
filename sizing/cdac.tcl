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

    # gain error over the capacitor corners
    variable gain_error_limit 0.02
    variable cp_spread 0.15
    variable routing_cap 10e-15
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

proc size::dac_gain {units c0 cp} {
    return [expr {$units * $c0 / ($units * $c0 + $cp)}]
}

# Cap high meets the slow devices, whose gate capacitance is low, and cap low
# the fast. The sampling gate's channel charge enlarges the held input by
# injection/(32 C0 + Cp) at each corner; vrefp takes out the nominal part.
proc size::gain_errors {facts side cp {injection {tt 0.0 ss 0.0 ff 0.0}}} {
    variable active_units
    variable cp_spread
    set gains {}
    foreach {corner mim spread} [list tt nom 0.0 ss high [expr {-$cp_spread}] ff low $cp_spread] {
        set c0 [unit_cap $facts $mim $side]
        set parasitic [expr {$cp * (1.0 + $spread)}]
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

proc size::choose_unit {facts cp sides limit {injection {tt 0.0 ss 0.0 ff 0.0}}} {
    foreach side $sides {
        if {![catch {check_gain_error [gain_errors $facts $side $cp $injection] $limit}]} {
            return $side
        }
    }
    check_gain_error [gain_errors $facts [lindex $sides end] $cp $injection] $limit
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
