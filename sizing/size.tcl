#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]
source [file join [file dirname [info script]] kit.tcl]
source [file join [file dirname [info script]] device.tcl]
source [file join [file dirname [info script]] pair.tcl]
source [file join [file dirname [info script]] comparator.tcl]
source [file join [file dirname [info script]] parasitic.tcl]
source [file join [file dirname [info script]] cdac.tcl]
source [file join [file dirname [info script]] mirror.tcl]

namespace eval size {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # converter
    variable fullscale 1.2
    variable bits 6
    variable vcm 0.9
    variable vrefn 0.0
    variable active_units 32

    # specification corners: name process vdd temperature mim
    variable corners {
        {tt tt 1.8 27 nom}
        {ss ss 1.62 125 high}
        {ff ff 1.98 -40 low}
    }

    # offset budget in volts, input referred
    variable offset_target 2.1e-3
    variable offset_share {pair 1.5e-3 loads 0.9e-3 latch 1.0e-3 regen 0.6e-3}

    # device width grid, um
    variable width_grid 0.05

    # benches that bias the block's vrefp port
    variable reference_decks {benches/conversion.sp benches/kickback.sp}
}

proc size::fail {message} {
    return -code error -errorcode SIZING $message
}

proc size::lsb {fullscale bits} {
    return [expr {double($fullscale) / (1 << $bits)}]
}

proc size::largest {values} {
    set best_name ""
    set best_value ""
    dict for {name value} $values {
        if {$best_value eq "" || abs($value) > abs($best_value)} {
            set best_name $name
            set best_value $value
        }
    }
    return [list $best_name $best_value]
}

proc size::round_up {value grid} {
    return [expr {$grid * ceil($value / $grid - 1e-9)}]
}

# the design

proc size::design {facts {candidates 0}} {
    variable root
    variable offset_target
    variable fullscale
    variable bits
    variable vrefn
    variable active_units
    variable pair_lengths
    variable load_lengths
    variable pair_reference_w
    variable unit_sides
    variable gain_error_limit
    variable gate_reference_w
    variable gate_ratio
    variable corners
    variable eps_ox
    variable hold_reference
    variable gate_finger_max
    variable width_grid

    set result [dict create]
    set step [lsb $fullscale $bits]
    dict set result lsb $step

    set runs [list [start_run pair [pair_deck]] [start_run load [load_deck]]]
    foreach corner $corners {
        lappend runs [start_run gate_[lindex $corner 0] [gate_deck $corner]]
    }
    lappend runs {*}[mirror_runs]
    set outputs {}
    foreach run $runs {
        dict set outputs [lindex $run 0] [list [lindex $run 1] [finish_run $run]]
    }

    # slope factor and specific current per length
    lassign [dict get $outputs pair] dir
    set models [ekv_fits [file join $dir sweep.txt] $pair_lengths $pair_reference_w $facts]
    lassign [dict get $outputs load] dir
    set load_models [ekv_fits [file join $dir sweep.txt] $load_lengths $pair_reference_w $facts]

    set result [dict merge $result [preamp_design $facts $models $step]]

    # sampling gate at reference width, scaled; its off capacitance joins Cp
    set reference_ron [dict create]
    set reference_cap 0.0
    set reference_charge [dict create]
    foreach corner $corners {
        set name [lindex $corner 0]
        lassign [dict get $outputs gate_$name] dir output
        foreach row [read_columns [file join $dir ron.txt]] {
            lassign $row vin ron
            dict set reference_ron [format "%s %.2f V" $name $vin] $ron
        }
        set reference_cap [expr {max($reference_cap, [printed $output coff])}]
        dict set reference_charge $name [expr {[printed $output sampled] * $hold_reference}]
    }

    dict set result mirror [mirror_design $facts $outputs]

    # comparator candidates simulated with this pair and mirror
    set texts [dict create]
    dict for {name spec} [netlist_rules $result] {
        lassign $spec rules
        dict set texts $name [lindex [rewrite_netlist [read_text [file join $root $name] netlist] $rules] 0]
    }
    set context [dict create lsb $step tail [dict get $result preamp tail] \
        mirror_current [dict get $result mirror current] pair [dict get $result pair] facts $facts \
        pair_text [dict get $texts netlist/pair_cc.spice] mirror_text [dict get $texts netlist/mirror_p.spice]]
    lassign [choose_comparator $context $candidates] chosen evaluations

    # the chosen comparator's simulated input capacitance at tt, which the
    # closed form of the pair put about 20 % low
    set comparator_cap [dict get $chosen op tt input_cap]
    set gate_wn 0.42
    set side [lindex $unit_sides 0]
    for {set pass 0} {$pass < 20} {incr pass} {
        set switch_cap [expr {$reference_cap * $gate_wn / $gate_reference_w}]
        set devices [expr {$comparator_cap + $switch_cap}]
        set wiring [routing_cap $side]
        set cp [expr {$devices + $wiring}]
        set injection [dict create]
        dict for {name charge} $reference_charge {
            dict set injection $name [expr {$charge * $gate_wn / $gate_reference_w}]
        }
        set next_side [choose_unit $facts $devices $unit_sides $gain_error_limit $injection $wiring]
        set limit [ron_limit $facts $next_side $cp]
        lassign [largest $reference_ron] where worst
        set next [round_up [expr {max(0.42, $gate_reference_w * $worst / $limit)}] 0.5]
        if {abs($next - $gate_wn) < 1e-9 && $next_side == $side} break
        set gate_wn $next
        set side $next_side
    }
    set scaled [dict create]
    dict for {where ron} $reference_ron {
        dict set scaled $where [expr {$ron * $gate_reference_w / $gate_wn}]
    }
    lassign [check_ron $scaled $limit] where worst
    set gate_wp [expr {$gate_ratio * $gate_wn}]
    lassign [fingers $gate_wn $gate_finger_max $width_grid] nfingers wnf
    lassign [fingers $gate_wp $gate_finger_max $width_grid] pfingers wpf
    dict set result gate [dict create wn $gate_wn ln [set size::gate_ln] wp $gate_wp \
        lp [set size::gate_lp] ron $worst where $where limit $limit cap $switch_cap \
        nfingers $nfingers wnf $wnf pfingers $pfingers wpf $wpf]

    lassign [check_gain_error [gain_errors $facts $side $devices $injection $wiring] $gain_error_limit] corner error
    set c0 [unit_cap $facts nom $side]
    set dac [dac_gain $active_units $c0 $cp]
    set sampled [sampled_gain $facts $side $cp $injection]
    set held {}
    foreach {name mim} {tt nom ss high ff low} {
        dict set held $name [expr {[dict get $injection $name] / ($active_units * [unit_cap $facts $mim $side] + $cp)}]
    }
    dict set result dac [dict create side $side c0 $c0 cp $cp comparator $comparator_cap \
        gain $dac sampled $sampled held $held gain_error $error gain_error_corner $corner \
        vrefp [expr {$vrefn + round(1e3 * $fullscale / 2.0 * $sampled / $dac) / 1e3}]]

    dict set result driver [driver_design [finish_run [start_run driver \
        [driver_deck $facts $side $cp [dict get $result dac vrefp]]]]]
    dict set result comparator $chosen
    dict set result candidates $evaluations
    dict set result hand [hand_preamp $models $load_models $facts [dict get $result pair] [dict get $chosen sizes]]
    set shares [dict get $chosen shares]
    dict set result offset [dict create total [check_offset $shares $offset_target] \
        largest [lindex [largest $shares] 0]]
    return $result
}

# netlists and outputs

proc size::rewrite_netlist {text rules} {
    set lines {}
    set counts [dict create]
    foreach line [split $text \n] {
        foreach {model values} $rules {
            if {[string match {^x*} $model]} {
                set hit [expr {[regexp {^(\S+)\s} $line -> instance] && [regexp -nocase $model $instance]}]
            } else {
                set hit [regexp -nocase "^x\\S*\\s.*\\s$model\\s" "$line "]
            }
            if {!$hit} continue
            dict incr counts $model
            dict for {key value} $values {
                if {$key eq "model"} {
                    set pattern {(\s)sky130_fd_pr__\S+}
                    set replacement "\\1$value"
                } else {
                    set pattern "(\\s)${key}=\\S+"
                    set replacement "\\1${key}=$value"
                }
                if {![regsub -nocase $pattern $line $replacement line]} {
                    fail "instance line has no $key: $line"
                }
            }
        }
        lappend lines $line
    }
    return [list [join $lines \n] $counts]
}

proc size::netlist_rules {result} {
    set pair [dict get $result pair]
    set active [expr {2 * [dict get $pair fingers]}]
    set rules [dict create netlist/pair_cc.spice [list \
        [list sky130_fd_pr__nfet_01v8 [dict create w [format %g [dict get $pair wf]] l [format %g [dict get $pair l]]]] \
        [list {^xa} [expr {[dict get $pair fingers]}] {^xb} [expr {[dict get $pair fingers]}]]]]
    if {[dict exists $result dac]} {
        set side [format %g [dict get $result dac side]]
        dict set rules netlist/cap_array.spice [list \
            [list sky130_fd_pr__cap_mim_m3_1 [dict create w $side l $side]] \
            [list {^x[pn](?:16a|16b|8a|8b|4a|4b|2a|2b|1|term)} 64 {^xd} 36]]
    }
    if {[dict exists $result driver]} {
        set gate [dict get $result gate]
        set driver [dict get $result driver]
        set switch [dict create w [format %g [dict get $driver wf]] l [format %g [dict get $driver l]]]
        dict set rules netlist/cdac.spice [list [list \
            {^xgate[pn]n\d+$} [dict create w [format %g [dict get $gate wnf]] l [format %g [dict get $gate ln]]] \
            {^xgate[pn]p\d+$} [dict create w [format %g [dict get $gate wpf]] l [format %g [dict get $gate lp]]] \
            {^x(hold|track)[pn]n$} [dict create w [format %g [set size::sample_wn]]] \
            {^x(hold|track)[pn]p$} [dict create w [format %g [set size::sample_wp]]] \
            {^x[pn]\w+_(inv|buf)n$} [dict create w [format %g [dict get $driver inverter_wn]]] \
            {^x[pn]\w+_(inv|buf)p$} [dict create w [format %g [dict get $driver inverter_wp]]] \
            {^x[pn]\w+_(on|off)\d+$} $switch] \
            [list {^xgate[pn]n} [expr {2 * [dict get $gate nfingers]}] \
                {^xgate[pn]p} [expr {2 * [dict get $gate pfingers]}] \
                {^x[pn]\w+_on} [expr {18 * [dict get $driver fingers]}] \
                {^x[pn]\w+_off} [expr {18 * [dict get $driver fingers]}]]]
    }
    if {[dict exists $result mirror]} {
        set mirror [dict get $result mirror]
        dict set rules netlist/mirror_p.spice [list \
            [list sky130_fd_pr__pfet_01v8 [dict create w [format %g [dict get $mirror wf]] l [format %g [dict get $mirror l]]]] \
            [list {^xa} [dict get $mirror fingers] {^xb} [expr {[dict get $mirror ratio] * [dict get $mirror fingers]}] \
                {^xd} 2]]
    }
    if {[dict exists $result comparator]} {
        set sizes [dict get $result comparator sizes]
        dict set rules netlist/comparator.spice [list [comparator_rules $sizes] [comparator_fingers $sizes]]
    }
    return $rules
}

# a file that differs from the sizing is written, or in check mode reported
proc size::stale {name path text updated mode} {
    if {$updated eq $text} {
        return 0
    }
    if {$mode eq "check"} {
        return 1
    }
    set handle [open $path w]
    puts -nonewline $handle $updated
    close $handle
    puts "updated $name"
    return 0
}

# decks that take vrefp from the sizing on their .param line
proc size::update_decks {result mode} {
    variable root
    variable reference_decks
    set stale {}
    if {![dict exists $result dac vrefp]} {
        return $stale
    }
    set value [format %g [dict get $result dac vrefp]]
    foreach name $reference_decks {
        set path [file join $root $name]
        set text [read_text $path deck]
        set count [regsub -all -line -nocase {^(\.param\s.*\mvrefp\s*=\s*)[^\s{}]+} $text "\\1$value" updated]
        if {$count != 1} {
            fail "$name has $count .param lines that set vrefp, not one"
        }
        if {[stale $name $path $text $updated $mode]} {
            lappend stale $name
        }
    }
    return $stale
}

proc size::update_netlists {result mode} {
    variable root
    set stale [update_decks $result $mode]
    dict for {name spec} [netlist_rules $result] {
        lassign $spec rules fingers
        set path [file join $root $name]
        set text [read_text $path netlist]
        lassign [rewrite_netlist $text $rules] updated counts
        foreach {pattern wanted} $fingers {
            set found [llength [regexp -all -inline -line -nocase "${pattern}\\d+\\s" $text]]
            if {$found != $wanted} {
                fail "$name has $found instances matching $pattern, the sizing gives $wanted"
            }
        }
        if {[stale $name $path $text $updated $mode]} {
            lappend stale $name
        }
    }
    if {[llength $stale]} {
        fail "netlists differ from the sizing, run tclsh sizing/size.tcl: [join $stale {, }]"
    }
}

proc size::write_sizes {result path} {
    set pair [dict get $result pair]
    set gate [dict get $result gate]
    set dac [dict get $result dac]
    set values [list \
        pair.wf [dict get $pair wf] pair.l [dict get $pair l] pair.quads [dict get $pair quads] \
        pair.fingers [dict get $pair fingers] \
        gate.wn [dict get $gate wn] gate.ln [dict get $gate ln] \
        gate.wp [dict get $gate wp] gate.lp [dict get $gate lp] \
        unit.side [dict get $dac side] vrefp [dict get $dac vrefp] \
        hand.cp [format %.4g [dict get $dac cp]] hand.cp_comparator [format %.4g [dict get $dac comparator]] \
        hand.cp_gate [format %.4g [dict get $gate cap]] \
        hand.cp_routing [format %.4g [routing_cap [dict get $dac side]]] \
        hand.cp_comparator_wiring [format %.4g [set size::comparator_wiring]] \
        hand.id [format %.4g [expr {[dict get $result preamp tail] / 2.0}]] \
        hand.source [set size::pair_source] hand.drain [set size::pair_drain] \
        hand.gm [format %.4g [dict get $pair point gm]] \
        hand.vdsat [format %.4g [dict get $pair point vdsat]] \
        hand.cgs [format %.4g [dict get $pair point cgs]] \
        hand.sigma [format %.4g [dict get $pair sigma]]]
    lappend values gate.nfingers [dict get $gate nfingers] gate.wnf [dict get $gate wnf] \
        gate.pfingers [dict get $gate pfingers] gate.wpf [dict get $gate wpf] \
        sample.wn [set size::sample_wn] sample.wp [set size::sample_wp]
    if {[dict exists $result driver]} {
        set driver [dict get $result driver]
        lappend values driver.wf [dict get $driver wf] driver.fingers [dict get $driver fingers] \
            driver.l [dict get $driver l] driver.inverter_wn [dict get $driver inverter_wn] \
            driver.inverter_wp [dict get $driver inverter_wp] \
            hand.settle_error [format %.4g [dict get $driver error]] hand.settle_limit [dict get $driver limit]
    }
    if {[dict exists $result mirror]} {
        set mirror [dict get $result mirror]
        lappend values mirror.wf [dict get $mirror wf] mirror.l [dict get $mirror l] \
            mirror.fingers [dict get $mirror fingers] mirror.ratio [dict get $mirror ratio] \
            mirror.current [dict get $mirror current] \
            mirror.load_w [dict get $mirror load_w] mirror.load_l [dict get $mirror load_l] \
            mirror.sigma [format %.4g [dict get $mirror sigmas tt]]
    }
    if {[dict exists $result comparator]} {
        dict for {key value} [dict get $result comparator sizes] {
            if {$key ne "latch.model"} {
                lappend values $key $value
            }
        }
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# written by sizing/size.tcl"
    foreach {key value} $values {
        puts $handle [list set sizes($key) [format %.6g $value]]
    }
    close $handle
}

proc size::report {result} {
    set pair [dict get $result pair]
    set point [dict get $pair point]
    set preamp [dict get $result preamp]
    set dac [dict get $result dac]
    set gate [dict get $result gate]
    set lines {}
    lappend lines [format "lsb                  %.4f mV" [expr {[dict get $result lsb] * 1e3}]]
    lappend lines [format "input pair           w %.2f um (%d x %.2f) l %.2f um" [dict get $pair w] \
        [dict get $pair fingers] [dict get $pair wf] [dict get $pair l]]
    lappend lines [format "  geometry factor    %.3f" [dict get $pair factor]]
    lappend lines [format "  operating point    id %.1f uA gm %.3f mS vdsat %.1f mV cgs %.1f fF ic %.2f" \
        [expr {[dict get $preamp tail] / 2 * 1e6}] [expr {[dict get $point gm] * 1e3}] \
        [expr {[dict get $point vdsat] * 1e3}] [expr {[dict get $point cgs] * 1e15}] [dict get $point ic]]
    lappend lines [format "preamplifier         gain %.2f gm2 %.3f mS tau %.3f ns tail %.1f uA" \
        [dict get $preamp gain] [expr {[dict get $preamp gm2] * 1e3}] \
        [expr {[dict get $preamp tau] * 1e9}] [expr {[dict get $preamp tail] * 1e6}]]
    if {[dict exists $result comparator]} {
        lappend lines [comparator_report $result]
    }
    lappend lines [format "unit capacitor       %.2f um side, %.2f fF, 32 C0 %.3f pF" [dict get $dac side] \
        [expr {[dict get $dac c0] * 1e15}] [expr {32 * [dict get $dac c0] * 1e12}]]
    lappend lines [format "top-plate parasitic  %.1f fF (comparator %.1f fF, gate %.1f fF, wiring %.1f fF)" \
        [expr {[dict get $dac cp] * 1e15}] [expr {[dict get $dac comparator] * 1e15}] \
        [expr {[dict get $gate cap] * 1e15}] [expr {[routing_cap [dict get $dac side]] * 1e15}]]
    lappend lines [format "dac gain             %.4f, sampled gain %.4f at tt" \
        [dict get $dac gain] [dict get $dac sampled]]
    lappend lines [format "gate gain error      %+.2f %% tt, %+.2f %% ss, %+.2f %% ff (Cp nominal)" \
        {*}[lmap name {tt ss ff} {expr {100 * [dict get $dac held $name]}}]]
    lappend lines [format "worst gain error     %+.2f %% at cap %s" \
        [expr {[dict get $dac gain_error] * 100}] [dict get $dac gain_error_corner]]
    lappend lines [format "vrefp                %.3f V" [dict get $dac vrefp]]
    lappend lines [format "sampling gate        nfet_01v8_lvt %.2f/%.2f pfet_01v8_lvt %.2f/%.2f um" \
        [dict get $gate wn] [dict get $gate ln] [dict get $gate wp] [dict get $gate lp]]
    lappend lines [format "  ron                %.0f ohm at %s, limit %.0f ohm" \
        [dict get $gate ron] [dict get $gate where] [dict get $gate limit]]
    lappend lines [format "  fingers            %d x %.2f um and %d x %.2f um" [dict get $gate nfingers] \
        [dict get $gate wnf] [dict get $gate pfingers] [dict get $gate wpf]]
    if {[dict exists $result driver]} {
        set driver [dict get $result driver]
        lappend lines [format "bottom-plate driver  nfet_01v8 %d x %.2f/%.2f um per switch (%g um simulated)" \
            [dict get $driver fingers] [dict get $driver wf] [dict get $driver l] [dict get $driver width]]
        lappend lines [format "  settling           %.2f mV at ss in the window, limit %.2f mV" \
            [expr {[dict get $driver error] * 1e3}] [expr {[dict get $driver limit] * 1e3}]]
    }
    if {[dict exists $result mirror]} {
        lappend lines [mirror_report [dict get $result mirror]]
    }
    return [join $lines \n]
}

proc size::main {arguments} {
    variable root
    variable pdk_root
    variable rundir
    set kit sky130A
    set mode write
    set candidates 0
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set sizes [file join $root build sizes.tcl]
    set rundir [file join $root build sizing]
    foreach {option value} $arguments {
        switch -- $option {
            -kit { set kit $value }
            -pdk-root { set pdk_root $value }
            -sizes { set sizes $value }
            -check { set mode [expr {$value ? "check" : "write"}] }
            -candidates { set candidates [expr {$value eq "all"}] }
            default { fail "unknown option $option" }
        }
    }
    if {$pdk_root eq ""} {
        fail "PDK_ROOT is not set"
    }
    set facts [kit_facts $pdk_root $kit]
    set result [design $facts $candidates]
    update_netlists $result $mode
    write_sizes $result $sizes
    write_comparator_figures $result [file join $rundir comparator.tcl]
    set report [report $result]
    file mkdir $rundir
    set handle [open [file join $rundir report.txt] w]
    puts $handle $report
    close $handle
    puts $report
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr "size.tcl: $message"
        exit 1
    }
}
