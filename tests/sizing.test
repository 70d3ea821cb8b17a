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

# a copy of the kit's model folder with one file replaced or removed
proc fake_kit {name replace {with ""}} {
    set source [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set top [makeDirectory $name]
    set dir [file join $top sky130A libs.tech combined continuous]
    file mkdir $dir
    foreach file {models_global.spice models_fet.spice parameters_cap_nom.spice \
            parameters_cap_high.spice parameters_cap_low.spice} {
        if {$file eq $replace} {
            if {$with ne ""} {
                file copy $with [file join $dir $file]
            }
            continue
        }
        file copy [file join $source $file] [file join $dir $file]
    }
    return $top
}

testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory $env(PDK_ROOT)/sky130A]}]

test lsb-1 {six bits over 1.2 Vpp} {
    format %.5f [size::lsb 1.2 6]
} 0.01875

# offset budget

test offset-1 {one contributor just inside the target} {
    format %.4f [expr {1e3 * [size::check_offset {pair 2.099e-3} 2.1e-3]}]
} 2.0990

test offset-2 {one contributor just past the target} {
    sizing_error {size::check_offset {pair 2.101e-3} 2.1e-3}
} {offset budget does not close: sigma 2.101 mV > 2.100 mV, largest pair 2.101 mV}

test offset-3 {two contributors just inside} {
    format %.4f [expr {1e3 * [size::check_offset {pair 1.2e-3 loads 1.722e-3} 2.1e-3]}]
} 2.0989

test offset-4 {two contributors just past} {
    string match "offset budget does not close*" \
        [sizing_error {size::check_offset {pair 1.2e-3 loads 1.724e-3} 2.1e-3}]
} 1

test offset-5 {largest contributor named, pair first} {
    sizing_error {size::check_offset {pair 2.0e-3 loads 1.0e-3} 2.1e-3}
} {offset budget does not close: sigma 2.236 mV > 2.100 mV, largest pair 2.000 mV}

test offset-6 {largest contributor named, loads first} {
    sizing_error {size::check_offset {loads 1.0e-3 pair 2.0e-3} 2.1e-3}
} {offset budget does not close: sigma 2.236 mV > 2.100 mV, largest pair 2.000 mV}

test offset-7 {largest contributor named when it comes second} {
    sizing_error {size::check_offset {pair 1.0e-3 latch 2.0e-3} 2.1e-3}
} {offset budget does not close: sigma 2.236 mV > 2.100 mV, largest latch 2.000 mV}

test offset-8 {garbled contributor} {
    sizing_error {size::check_offset {pair 1.0e-3 latch 1.O-3} 2.1e-3}
} {offset contributor latch is not a sigma (1.O-3)}

# gain error

test gain-1 {just inside at cap high} {
    size::check_gain_error {high 0.0199 low -0.01} 0.02
} {high 0.0199}

test gain-2 {just past at cap high} {
    sizing_error {size::check_gain_error {high 0.0201 low -0.01} 0.02}
} {gain error budget does not close: +2.01 % at cap high, limit 2.00 %}

test gain-3 {just past at cap low} {
    sizing_error {size::check_gain_error {high 0.01 low -0.0201} 0.02}
} {gain error budget does not close: -2.01 % at cap low, limit 2.00 %}

test gain-4 {worst corner picked, low larger} {
    size::check_gain_error {high 0.015 low -0.019} 0.02
} {low -0.019}

test gain-5 {worst corner picked, high larger} {
    size::check_gain_error {low -0.015 high 0.019} 0.02
} {high 0.019}

test gain-6 {gain error grows with the parasitic} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    set small [dict get [size::gain_errors $facts 4.0 50e-15] low]
    set large [dict get [size::gain_errors $facts 4.0 150e-15] low]
    expr {$large < $small && $small < 0}
} -result 1

test gain-7 {smallest unit that closes the budget} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    set side [size::choose_unit $facts 100e-15 {2.0 3.0 4.0 5.0 6.0 8.0} 0.02]
    set below [lindex {2.0 3.0 4.0 5.0 6.0 8.0} [expr {[lsearch {2.0 3.0 4.0 5.0 6.0 8.0} $side] - 1}]]
    list $side [catch {size::check_gain_error [size::gain_errors $facts $below 100e-15] 0.02}]
} -result {5.0 1}

test gain-8 {no unit closes the budget} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    string match "gain error budget does not close*" \
        [sizing_error {size::choose_unit $facts 2e-12 {2.0 4.0 8.0} 0.02}]
} -result 1

test gain-9 {hand value of the gain at cap high} -constraints pdk -body {
    # 32 units of 4 um: nominal 32*2.0f*4.15^2, high 32*2.23f*4.245^2
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    set nominal [expr {32 * 2.0e-15 * 4.15 * 4.15}]
    set high [expr {32 * 2.23e-15 * 4.245 * 4.245}]
    set expected [expr {($high / ($high + 85e-15)) / ($nominal / ($nominal + 100e-15)) - 1}]
    format %.5f [expr {[dict get [size::gain_errors $facts 4.0 100e-15] high] - $expected}]
} -result 0.00000

test gain-10 {channel charge of the sampling gate, hand value at cap high} -constraints pdk -body {
    # 4 um units, Cp 100 fF, 20 fF x 1 V of charge per side at every corner:
    # tt: 32 C0 + Cp = 1.2022 pF, dac gain 0.91682, sampled gain 1.016636
    # ss: 1.37089 pF with Cp 85 fF, dac gain 0.93800, sampled gain 1.014589
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    set errors [size::gain_errors $facts 4.0 100e-15 {tt 20e-15 ss 20e-15 ff 20e-15}]
    set expected [expr {(0.93800 / 1.014589) / (0.91682 / 1.016636) - 1}]
    expr {abs([dict get $errors high] - $expected) < 1e-4}
} -result 1

test gain-11 {sampled gain at the typical corner} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    format %.6f [size::sampled_gain $facts 4.0 100e-15 {tt 20e-15 ss 0.0 ff 0.0}]
} -result 1.016636

test gain-12 {charge on the typical corner alone shifts both corners alike} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    set plain [size::gain_errors $facts 4.0 100e-15]
    set charged [size::gain_errors $facts 4.0 100e-15 {tt 20e-15 ss 0.0 ff 0.0}]
    list [expr {[dict get $charged high] > [dict get $plain high]}] \
        [expr {[dict get $charged low] > [dict get $plain low]}]
} -result {1 1}

# sampling gate

test ron-1 {just inside} {
    size::check_ron {{ss 0.95 V} 878.0 {tt 0.90 V} 500.0} 879.0
} {{ss 0.95 V} 878.0}

test ron-2 {just past} {
    sizing_error {size::check_ron {{ss 0.95 V} 880.0 {tt 0.90 V} 500.0} 879.0}
} {sampling gate budget does not close: Ron 880 ohm at ss 0.95 V > 879 ohm}

test ron-3 {worst point picked, second larger} {
    size::check_ron {{tt 0.90 V} 500.0 {ss 0.95 V} 800.0} 879.0
} {{ss 0.95 V} 800.0}

test ron-4 {worst point picked, first larger} {
    size::check_ron {{ss 0.95 V} 800.0 {tt 0.90 V} 500.0} 879.0
} {{ss 0.95 V} 800.0}

test ron-5 {limit from the time constant} -constraints pdk -body {
    # tau = 8 ns / ln(0.6 / (0.25 * 18.75 mV)) on 32 units at cap high plus Cp
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    set total [expr {32 * 2.23e-15 * pow(5.0 + 0.245, 2) + 100e-15}]
    set expected [expr {8e-9 / log(0.6 / (0.25 * 0.01875)) / $total}]
    format %.1f [expr {[size::ron_limit $facts 5.0 100e-15] - $expected}]
} -result 0.0

test ron-6 {small arrays keep the plan's ceiling} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    size::ron_limit $facts 2.0 10e-15
} -result 1200.0

# preamplifier settling

test settle-1 {just inside} {
    format %.4f [expr {1e9 * [size::check_settling 95e-15 0.4405e-3 0.2157e-9]}]
} 0.2157

test settle-2 {just past} {
    sizing_error {size::check_settling 95e-15 0.4400e-3 0.2157e-9}
} {settling budget does not close: tau 0.216 ns > 0.216 ns}

test settle-3 {hand value of the settling time constant} {
    # 0.75 ns to settle 0.35 V to a quarter LSB times a gain of 2.5
    format %.4f [expr {1e9 * [size::settling_tau 0.75e-9 0.35 [expr {0.25 * 0.01875 * 2.5}]]}]
} 0.2208

test settle-4 {final error above the step} {
    sizing_error {size::settling_tau 0.75e-9 0.35 0.4}
} {settling error 0.4 is not below the step 0.35}

# bottom-plate drivers

test driver-1 {narrowest width just inside the limit} {
    size::choose_driver {12 4.80e-3 13 4.70e-3 14 4.60e-3} 4.6875e-3
} {14 0.0046}

test driver-2 {the narrowest just past is refused, the next taken} {
    size::choose_driver {13 4.6880e-3 14 4.6870e-3} 4.6875e-3
} {14 0.004687}

test driver-3 {widths given widest first} {
    size::choose_driver {14 4.6870e-3 13 4.6880e-3} 4.6875e-3
} {14 0.004687}

test driver-4 {no width settles} {
    sizing_error {size::choose_driver {10 9e-3 20 5e-3} 4.6875e-3}
} {driver budget does not close: 5.00 mV at 20 um > 4.69 mV}

test driver-5 {garbled error} {
    sizing_error {size::choose_driver {10 nan 20 1e-3} 4.6875e-3}
} {driver settling: error nan at 10 um is not a number}

test driver-6 {nothing simulated} {
    sizing_error {size::choose_driver {} 4.6875e-3}
} {driver settling: no width was simulated}

test driver-7 {fingers of at most 5 um on the 50 nm grid} {
    list [size::fingers 14 5.0 0.05] [size::fingers 10 5.0 0.05] [size::fingers 10.05 5.0 0.05]
} {{3 4.7} {2 5.0} {3 3.35}}

test driver-8 {inverters follow the switch, never under the minimum width} {
    list [size::driver_inverter 14] [size::driver_inverter 2]
} {{1.75 3.5} {0.45 0.9}}

test driver-9 {deck drives the half group of 8 C0 at ss and reads 0.75 ns after the control edge} -constraints pdk -body {
    set size::pdk_root $env(PDK_ROOT)
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    set deck [size::driver_deck $facts 7.0 140e-15 0.633]
    set half [format %.4g [expr {8 * [size::unit_cap $facts high 7.0]}]]
    list [llength [regexp -all -inline -line {^xon[rf]\d+ } $deck]] \
        [regexp -line "^chalfr14 bottomr14 topr14 $half\$" $deck] \
        [regexp -line {^xonr14 bottomr14 onr14 vrefp 0 \S+ w=14 } $deck] \
        [regexp -line {^xonf14 bottomf14 onf14 0 0 } $deck] \
        [regexp -line {find v\(topr14\) at=1.775e-09$} $deck] \
        [regexp {\.lib \S+ ss\n\.temp 125} $deck]
} -result {80 1 1 1 1 1}

# hand model

test ekv-1 {weak inversion limit of gm/Id} {
    format %.3f [expr {[size::gm_id 1e-6 1.3] * 1.3 * $size::thermal_voltage}]
} 1.000

test ekv-2 {inversion coefficient from gm/Id and back} {
    set ic [size::inversion_from_gm_id [size::gm_id 0.44 1.35] 1.35]
    format %.4f $ic
} 0.4400

test ekv-3 {interpolation inside the table} {
    format %.3f [size::interpolate {{1.0 0.2} {2.0 0.4} {4.0 0.5}} 3.0 "current per square"]
} 0.450

test ekv-4 {interpolation outside the table} {
    sizing_error {size::interpolate {{1.0 0.2} {2.0 0.4}} 2.5 "current per square"}
} {current per square of 2.5 is outside the characterised range}

test ekv-4b {unsorted table} {
    sizing_error {size::interpolate {{2.0 0.4} {1.0 0.2}} 1.5 "current per square"}
} {current per square table is not sorted}

test ekv-5 {fit recovers slope factor and specific current} {
    # synthetic charge-based curve: IC = q^2 + q, (Vg - Vt) / (n Ut) = 2 q + ln q
    set n 1.4
    set ispec 0.5e-6
    set ratio [expr {10.0 / 0.5}]
    set vg {}
    set id {}
    for {set k 0} {$k <= 240} {incr k} {
        set q [expr {1e-4 * pow(10.0, $k / 40.0)}]
        lappend vg [expr {0.8 + $n * $size::thermal_voltage * (2 * $q + log($q))}]
        lappend id [expr {$ispec * $ratio * ($q * $q + $q)}]
    }
    set fit [size::fit_ekv $vg $id 10.0 0.5]
    list [format %.2f [dict get $fit n]] [format %.2f [expr {[dict get $fit ispec] / $ispec}]]
} {1.40 1.00}

test ekv-6 {ragged curve fails} {
    sizing_error {size::fit_ekv {0.3 0.4 0.5 0.6 0.7} {1e-9 1e-8 1e-7 1e-6} 10.0 0.5}
} {characterisation curve for l 0.5 is too short or ragged}

# kit facts

test kit-1 {mismatch coefficients from the kit} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    list [dict get $facts mismatch.nfet_01v8] [dict get $facts mismatch.pfet_01v8]
} -result {3.356 5.856}

test kit-2 {geometry factor exceeds 1.4 at minimum length} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    expr {[size::geometry_factor [dict get $facts geometry.nfet_01v8] 5.0 0.15] > 1.4}
} -result 1

test kit-3 {mim density at the three corners} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    list [format %.3g [dict get $facts mim.nom.ca]] [format %.3g [dict get $facts mim.high.ca]] \
        [format %.3g [dict get $facts mim.low.ca]]
} -result {2e-15 2.23e-15 1.78e-15}

test kit-4 {unit capacitor of 4 um at nominal} -constraints pdk -body {
    set facts [size::kit_facts $env(PDK_ROOT) sky130A]
    format %.2f [expr {1e15 * [size::unit_cap $facts nom 4.0]}]
} -result 34.45

test kit-5 {other kit refused} -body {
    sizing_error {size::kit_facts /nonexistent nokit}
} -result {kit nokit is not supported: the models are read from sky130A only}

test kit-6 {missing model file} -constraints pdk -body {
    set top [fake_kit missing models_global.spice]
    string match "model file *models_global.spice cannot be read" \
        [sizing_error {size::kit_facts $top sky130A}]
} -result 1

test kit-7 {garbled mismatch coefficient} -constraints pdk -body {
    set top [fake_kit garbled_global models_global.spice [file join $here cases models_global_garbled.spice]]
    sizing_error {size::kit_facts $top sky130A}
} -match glob -result {*sw_mm_vth0_sky130_fd_pr__nfet_01v8 is not a number (3.3S6e-03)}

test kit-8 {garbled capacitor corner} -constraints pdk -body {
    set top [fake_kit garbled_cap parameters_cap_high.spice [file join $here cases parameters_cap_high_garbled.spice]]
    sizing_error {size::kit_facts $top sky130A}
} -match glob -result {*parameter sw_cap_mim_ca is missing or not in the expected form}

test kit-9 {geometry factor in another form} -constraints pdk -body {
    set top [fake_kit garbled_fet models_fet.spice [file join $here cases models_fet_garbled.spice]]
    sizing_error {size::kit_facts $top sky130A}
} -match glob -result {*the nfet_01v8 geometry factor is not in the expected form}

test kit-10 {missing kit folder} -body {
    string match "model folder * is missing" [sizing_error {size::kit_facts /nonexistent sky130A}]
} -result 1

# netlist rewrite

test netlist-1 {sizes written on nfet lines only} {
    set text "xa1 da ga s vss sky130_fd_pr__nfet_01v8 w=1 l=2\nxg top vdd in 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2"
    lassign [size::rewrite_netlist $text {sky130_fd_pr__nfet_01v8 {w 5.35 l 0.35}}] updated counts
    list $updated $counts
} [list "xa1 da ga s vss sky130_fd_pr__nfet_01v8 w=5.35 l=0.35\nxg top vdd in 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2" {sky130_fd_pr__nfet_01v8 1}]

test netlist-2 {instance without a length} {
    sizing_error {size::rewrite_netlist "xa1 da ga s vss sky130_fd_pr__nfet_01v8 w=1" {sky130_fd_pr__nfet_01v8 {w 5 l 1}}}
} {instance line has no l: xa1 da ga s vss sky130_fd_pr__nfet_01v8 w=5}

proc fake_root {name text} {
    set top [makeDirectory $name]
    file mkdir [file join $top netlist]
    set handle [open [file join $top netlist pair_cc.spice] w]
    puts -nonewline $handle $text
    close $handle
    return $top
}

proc pair_netlist {w l active dummies} {
    set lines [list "* pair" ".subckt pair_cc da db ga gb s vss"]
    foreach side {a b} {
        for {set k 1} {$k <= $active} {incr k} {
            lappend lines "x$side$k d$side g$side s vss sky130_fd_pr__nfet_01v8 w=$w l=$l"
        }
    }
    for {set k 1} {$k <= $dummies} {incr k} {
        lappend lines "xd$k s vss vss vss sky130_fd_pr__nfet_01v8 w=$w l=$l"
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

set sized {pair {wf 5.35 l 0.35 fingers 8}}

test netlist-3 {committed netlist equal to the sizing} -setup {
    set saved $size::root
    set size::root [fake_root equal [pair_netlist 5.35 0.35 8 4]]
} -body {
    size::update_netlists $sized check
} -cleanup {
    set size::root $saved
} -result {}

test netlist-4 {committed netlist differs from the sizing} -setup {
    set saved $size::root
    set size::root [fake_root differs [pair_netlist 5.3 0.35 8 4]]
} -body {
    sizing_error {size::update_netlists $sized check}
} -cleanup {
    set size::root $saved
} -result {netlists differ from the sizing, run tclsh sizing/size.tcl: netlist/pair_cc.spice}

test netlist-5 {netlist with a finger missing} -setup {
    set saved $size::root
    set size::root [fake_root short [pair_netlist 5.35 0.35 7 4]]
} -body {
    sizing_error {size::update_netlists $sized check}
} -cleanup {
    set size::root $saved
} -result {netlist/pair_cc.spice has 7 instances matching ^xa, the sizing gives 8}

test netlist-6 {sizes written in place} -setup {
    set saved $size::root
    set size::root [fake_root write [pair_netlist 5.3 0.5 8 4]]
} -body {
    size::update_netlists $sized write
    set handle [open [file join $size::root netlist pair_cc.spice]]
    set text [read $handle]
    close $handle
    expr {$text eq [pair_netlist 5.35 0.35 8 4]}
} -cleanup {
    set size::root $saved
} -output "updated netlist/pair_cc.spice\n" -result 1

test netlist-7 {missing netlist} -setup {
    set saved $size::root
    set size::root [makeDirectory empty]
} -body {
    string match "netlist *pair_cc.spice cannot be read" [sizing_error {size::update_netlists $sized check}]
} -cleanup {
    set size::root $saved
} -result 1

proc array_root {name text} {
    set top [fake_root $name [pair_netlist 5.35 0.35 8 4]]
    set handle [open [file join $top netlist cap_array.spice] w]
    puts -nonewline $handle $text
    close $handle
    return $top
}

proc array_netlist {side active dummies} {
    set lines [list "* array" ".subckt cap_array topp topn vss"]
    set count 0
    foreach group {16a 16b 8a 8b 4a 4b 2a 2b 1 term} units {8 8 4 4 2 2 1 1 1 1} {
        foreach top {p n} {
            for {set k 1} {$k <= $units && $count < $active} {incr k} {
                lappend lines "x$top$group$k top$top $top$group sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
                incr count
            }
        }
    }
    for {set k 1} {$k <= $dummies} {incr k} {
        lappend lines "xd$k vss vss sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

set sized_array {pair {wf 5.35 l 0.35 fingers 8} dac {side 5.75}}

test netlist-8 {array units sized to the unit side} -setup {
    set saved $size::root
    set size::root [array_root array_write [array_netlist 5.5 64 36]]
} -body {
    size::update_netlists $sized_array write
    set handle [open [file join $size::root netlist cap_array.spice]]
    set text [read $handle]
    close $handle
    expr {$text eq [array_netlist 5.75 64 36]}
} -cleanup {
    set size::root $saved
} -output "updated netlist/cap_array.spice\n" -result 1

test netlist-9 {array with an active unit missing} -setup {
    set saved $size::root
    set size::root [array_root array_short [array_netlist 5.75 63 36]]
} -body {
    sizing_error {size::update_netlists $sized_array check}
} -cleanup {
    set size::root $saved
} -result {netlist/cap_array.spice has 63 instances matching ^x[pn](?:16a|16b|8a|8b|4a|4b|2a|2b|1|term), the sizing gives 64}

test netlist-10 {array with a dummy missing} -setup {
    set saved $size::root
    set size::root [array_root array_dummy [array_netlist 5.75 64 35]]
} -body {
    sizing_error {size::update_netlists $sized_array check}
} -cleanup {
    set size::root $saved
} -result {netlist/cap_array.spice has 35 instances matching ^xd, the sizing gives 36}

proc deck_root {name conversion kickback} {
    set top [array_root $name [array_netlist 5.75 64 36]]
    file mkdir [file join $top benches]
    foreach deck {conversion kickback} {
        set handle [open [file join $top benches $deck.sp] w]
        puts -nonewline $handle [set $deck]
        close $handle
    }
    return $top
}

proc deck {vrefp} {
    return "* deck\n.param vrefp=$vrefp vrefn=0 common=0.9\nvsupply vdd 0 {vdd}\n"
}

set sized_reference {pair {wf 5.35 l 0.35 fingers 8} dac {side 5.75 vrefp 0.641}}

test deck-1 {decks that bias vrefp as the sizing gives} -setup {
    set saved $size::root
    set size::root [deck_root deck_equal [deck 0.641] [deck 0.641]]
} -body {
    size::update_netlists $sized_reference check
} -cleanup {
    set size::root $saved
} -result {}

test deck-2 {a deck's vrefp one millivolt off} -setup {
    set saved $size::root
    set size::root [deck_root deck_off [deck 0.641] [deck 0.642]]
} -body {
    sizing_error {size::update_netlists $sized_reference check}
} -cleanup {
    set size::root $saved
} -result {netlists differ from the sizing, run tclsh sizing/size.tcl: benches/kickback.sp}

test deck-3 {vrefp written in place} -setup {
    set saved $size::root
    set size::root [deck_root deck_write [deck 0.6] [deck 0.641]]
} -body {
    size::update_netlists $sized_reference write
    set handle [open [file join $size::root benches conversion.sp]]
    set text [read $handle]
    close $handle
    expr {$text eq [deck 0.641]}
} -cleanup {
    set size::root $saved
} -output "updated benches/conversion.sp\n" -result 1

test deck-4 {a deck without its vrefp line} -setup {
    set saved $size::root
    set size::root [deck_root deck_none [deck 0.641] "* deck\nvreferencep vrefp 0 0.641\n"]
} -body {
    sizing_error {size::update_netlists $sized_reference check}
} -cleanup {
    set size::root $saved
} -result {benches/kickback.sp has 0 .param lines that set vrefp, not one}

test deck-5 {a deck that sets vrefp twice} -setup {
    set saved $size::root
    set size::root [deck_root deck_twice "[deck 0.641].param vrefp=0.7\n" [deck 0.641]]
} -body {
    sizing_error {size::update_netlists $sized_reference check}
} -cleanup {
    set size::root $saved
} -result {benches/conversion.sp has 2 .param lines that set vrefp, not one}

test deck-6 {a missing deck} -setup {
    set saved $size::root
    set size::root [deck_root deck_missing [deck 0.641] [deck 0.641]]
    file delete [file join $size::root benches conversion.sp]
} -body {
    string match "deck *conversion.sp cannot be read" [sizing_error {size::update_netlists $sized_reference check}]
} -cleanup {
    set size::root $saved
} -result 1

cleanupTests
