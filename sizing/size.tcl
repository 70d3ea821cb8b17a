#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]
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

    # the latch gain is a first estimate until the comparator is simulated
    variable latch_gain 4.0
    variable load_gm_id 9.0
    variable load_l 0.5
    variable latch_l 0.5
    variable regen_l 0.15

    # preamplifier settling inside the cycle
    variable settle_window 0.75e-9
    variable settle_step 0.35
    variable settle_load 95e-15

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

    # input pair
    variable pair_lengths {0.15 0.18 0.25 0.35 0.5 0.75 1.0}
    variable pair_quads {1 2}
    variable pair_finger_max 6.0
    variable pair_reference_w 10.0
    variable pair_source 0.3
    variable pair_drain 0.65
    variable width_grid 0.05

    variable thermal_voltage [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    variable eps_ox [expr {3.9 * 8.8541878128e-12}]
}

proc size::fail {message} {
    return -code error -errorcode SIZING $message
}

proc size::lsb {fullscale bits} {
    return [expr {double($fullscale) / (1 << $bits)}]
}

# kit files

proc size::kit_dir {pdk_root kit} {
    if {$kit ne "sky130A"} {
        fail "kit $kit is not supported: the models are read from sky130A only"
    }
    set dir [file join $pdk_root $kit libs.tech combined continuous]
    if {![file isdirectory $dir]} {
        fail "model folder $dir is missing"
    }
    return $dir
}

proc size::number {text path what} {
    if {![string is double -strict $text]} {
        fail "$path: $what is not a number ($text)"
    }
    return [expr {double($text)}]
}

# a corner parameter is written {nominal+corner_factor*shift}
proc size::corner_param {text name path} {
    set pattern "\\.param\\s+${name}\\s*=\\s*\\{(\[^+\}\]+)\\+corner_factor\\*(\[^\}\]+)\\}"
    if {![regexp $pattern $text -> nominal shift]} {
        fail "$path: parameter $name is missing or not in the expected form"
    }
    return [expr {[number $nominal $path $name] + [number $shift $path $name]}]
}

proc size::global_param {text name path} {
    if {![regexp "\\+\\s*${name}\\s*=\\s*(\[^ ;\\n\]+)" $text -> value]} {
        fail "$path: parameter $name is missing"
    }
    return [number $value $path $name]
}

proc size::subckt_body {text device path} {
    set start [string first ".subckt  $device " $text]
    if {$start < 0} {
        set start [string first ".subckt $device " $text]
    }
    if {$start < 0} {
        fail "$path: subcircuit $device is missing"
    }
    set stop [string first ".ends" $text $start]
    if {$stop < 0} {
        fail "$path: subcircuit $device has no end"
    }
    return [string range $text $start $stop]
}

# the nfet threshold shift, mismatch included, is scaled by
# (a*b/l+c)*(d*e/w+f)*(g*h/(w*l)+i)
proc size::geometry_coefficients {body path} {
    set number {([-+0-9.eE]+)}
    set pattern "delvto\\s*=\\s*\\{swx_vth\\*\\(${number}\\*${number}/l\\+${number}\\)\\*\\(${number}\\*${number}/w\\+${number}\\)\\*\\(${number}\\*${number}/\\(w\\*l\\)\\+${number}\\)\\}"
    if {![regexp $pattern $body -> a1 b1 c1 a2 b2 c2 a3 b3 c3]} {
        fail "$path: the nfet_01v8 geometry factor is not in the expected form"
    }
    set coefficients {}
    foreach value [list $a1 $b1 $c1 $a2 $b2 $c2 $a3 $b3 $c3] {
        lappend coefficients [number $value $path "geometry factor"]
    }
    return $coefficients
}

proc size::kit_facts {pdk_root kit} {
    set dir [kit_dir $pdk_root $kit]
    set facts [dict create]

    set path [file join $dir models_global.spice]
    set text [read_text $path "model file"]
    foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        dict set facts mismatch.$device \
            [expr {1e3 * [global_param $text sw_mm_vth0_sky130_fd_pr__$device $path]}]
    }

    set path [file join $dir models_fet.spice]
    set text [read_text $path "model file"]
    set body [subckt_body $text sky130_fd_pr__nfet_01v8 $path]
    dict set facts geometry.nfet_01v8 [geometry_coefficients $body $path]
    if {![regexp {toxe\s*=\s*([-+0-9.eE]+)} $body -> toxe]} {
        fail "$path: toxe of nfet_01v8 is missing"
    }
    dict set facts toxe [number $toxe $path toxe]
    if {![regexp {cgso\s*=\s*\{([-+0-9.eE]+)/} $body -> cgso]} {
        fail "$path: cgso of nfet_01v8 is missing"
    }
    dict set facts cgso [number $cgso $path cgso]

    foreach corner {nom high low} {
        set path [file join $dir parameters_cap_$corner.spice]
        set text [read_text $path "model file"]
        dict set facts mim.$corner.ca [corner_param $text sw_cap_mim_ca $path]
        dict set facts mim.$corner.dw [corner_param $text sw_cap_mim_dw $path]
    }
    return $facts
}

# mismatch

proc size::geometry_factor {coefficients w l} {
    lassign $coefficients a1 b1 c1 a2 b2 c2 a3 b3 c3
    return [expr {($a1*$b1/$l + $c1) * ($a2*$b2/$w + $c2) * ($a3*$b3/($w*$l) + $c3)}]
}

# sigma of the threshold difference of a pair, mV, for fingers of width wf
proc size::pair_sigma {coefficient factor wf l fingers} {
    return [expr {sqrt(2.0) * $coefficient * $factor / sqrt($wf * $l * $fingers)}]
}

# gate area that holds a pair's threshold difference to sigma (mV)
proc size::pair_area {coefficient factor sigma} {
    return [expr {pow(sqrt(2.0) * $coefficient * $factor / $sigma, 2)}]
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

# hand model, EKV interpolation

proc size::inversion {id ispec_square ratio} {
    return [expr {$id / ($ispec_square * $ratio)}]
}

proc size::gm_id {ic n} {
    variable thermal_voltage
    return [expr {2.0 / ($n * $thermal_voltage * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
}

proc size::inversion_from_gm_id {gm_id n} {
    variable thermal_voltage
    set x [expr {$gm_id * $n * $thermal_voltage}]
    if {$x <= 0.0 || $x >= 1.0} {
        fail "gm/Id of $gm_id is out of reach for slope factor $n"
    }
    return [expr {(pow(2.0 / $x - 1.0, 2) - 1.0) / 4.0}]
}

proc size::vdsat {ic n} {
    variable thermal_voltage
    return [expr {2.0 * $thermal_voltage * sqrt($ic) + 2.0 * $thermal_voltage / $n}]
}

# linear interpolation in a table of {x y} rows sorted by x
proc size::interpolate {table x what} {
    set previous ""
    foreach row $table {
        lassign $row x1 y1
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {$x1 <= $x0} {
                fail "$what table is not sorted"
            }
            if {$x >= $x0 && $x <= $x1} {
                return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
            }
        }
        set previous $row
    }
    fail "$what of $x is outside the characterised range"
}

# The kit's charge model sees stronger inversion than its current model, so
# the intrinsic Cgs is taken per Cox W L at equal current per square from the
# characterisation rather than from the EKV closed form, which gave half.
proc size::device_point {model id w l} {
    variable eps_ox
    set n [dict get $model n]
    set ic [inversion $id [dict get $model ispec] [expr {$w / $l}]]
    set cox [expr {$eps_ox / [dict get $model toxe]}]
    set fraction [interpolate [dict get $model gate] [expr {$id * $l / $w}] "current per square"]
    set cgs [expr {$fraction * $cox * $w * $l * 1e-12 + [dict get $model cgso] * $w * 1e-6}]
    return [dict create ic $ic gm [expr {$id * [gm_id $ic $n]}] vdsat [vdsat $ic $n] \
        cgs $cgs cgd [expr {[dict get $model cgso] * $w * 1e-6}]]
}

# characterisation curves to slope factor and specific current per square
proc size::fit_ekv {vg id w l} {
    variable thermal_voltage
    set count [llength $vg]
    if {$count < 5 || $count != [llength $id]} {
        fail "characterisation curve for l $l is too short or ragged"
    }
    set best 0.0
    set slopes {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set low [lindex $id [expr {$k - 1}]]
        set high [lindex $id [expr {$k + 1}]]
        if {$low <= 0.0 || $high <= 0.0} {
            lappend slopes 0.0
            continue
        }
        set slope [expr {log($high / $low) / ([lindex $vg [expr {$k + 1}]] - [lindex $vg [expr {$k - 1}]])}]
        lappend slopes $slope
        if {$slope > $best} {
            set best $slope
        }
    }
    if {$best <= 0.0} {
        fail "characterisation curve for l $l has no subthreshold slope"
    }
    set n [expr {1.0 / ($thermal_voltage * $best)}]
    set estimates {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set x [expr {[lindex $slopes [expr {$k - 1}]] * $n * $thermal_voltage}]
        if {$x < 0.35 || $x > 0.65} continue
        set ic [expr {(pow(2.0 / $x - 1.0, 2) - 1.0) / 4.0}]
        lappend estimates [expr {[lindex $id $k] / ($ic * $w / $l)}]
    }
    if {[llength $estimates] == 0} {
        fail "characterisation curve for l $l does not reach moderate inversion"
    }
    set estimates [lsort -real $estimates]
    return [dict create n $n ispec [lindex $estimates [expr {[llength $estimates] / 2}]]]
}

# settling and tail current

proc size::settling_tau {window step final} {
    if {$final <= 0.0 || $final >= $step} {
        fail "settling error $final is not below the step $step"
    }
    return [expr {$window / log($step / $final)}]
}

proc size::check_settling {load gm tau_limit} {
    set tau [expr {$load / $gm}]
    if {$tau > $tau_limit} {
        fail [format "settling budget does not close: tau %.3f ns > %.3f ns" \
            [expr {$tau * 1e9}] [expr {$tau_limit * 1e9}]]
    }
    return $tau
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

proc size::round_up {value grid} {
    return [expr {$grid * ceil($value / $grid - 1e-9)}]
}

# simulation

proc size::deck_header {process temperature} {
    variable pdk_root
    return [join [list "* sizing characterisation" \
        ".lib $pdk_root/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".temp $temperature"] \n]
}

proc size::pair_deck {} {
    variable pair_lengths
    variable pair_reference_w
    variable pair_source
    variable pair_drain
    set lines [list [deck_header tt 27]]
    set k 0
    set saves {}
    foreach l $pair_lengths {
        incr k
        lappend lines "x$k d$k g s 0 sky130_fd_pr__nfet_01v8 w=$pair_reference_w l=$l"
        lappend lines "vd$k d$k 0 $pair_drain"
        lappend saves "@m.x$k.msky130_fd_pr__nfet_01v8\[cgs\]"
    }
    lappend lines "vs s 0 $pair_source" "vg g 0 0.9" ".control" "set num_threads=1" \
        "save all [join $saves { }]" "dc vg 0.3 1.5 0.005"
    set columns {}
    for {set j 1} {$j <= $k} {incr j} {
        lappend lines "let id$j = -i(vd$j)" "let cg$j = -@m.x$j.msky130_fd_pr__nfet_01v8\[cgs\]"
        lappend columns id$j cg$j
    }
    lappend lines "wrdata pair.txt [join $columns { }]" ".endc" ".end"
    return [join $lines \n]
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

proc size::start_run {name deck} {
    variable rundir
    set dir [file join $rundir $name]
    file mkdir $dir
    set handle [open [file join $dir run.sp] w]
    puts $handle $deck
    close $handle
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the path"
    }
    set pipe [open "|sh -c {cd [list $dir] && exec ngspice -b run.sp 2>&1}" r]
    return [list $name $dir $pipe]
}

proc size::finish_run {run} {
    lassign $run name dir pipe
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        fail "ngspice run $name failed: $message"
    }
    set handle [open [file join $dir run.log] w]
    puts -nonewline $handle $output
    close $handle
    if {[regexp -line {^.*(Error|error:).*$} $output line]} {
        fail "ngspice run $name: $line"
    }
    return $output
}

proc size::read_columns {path} {
    if {![file readable $path]} {
        fail "simulation output $path is missing"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        foreach value $line {
            if {![string is double -strict $value]} {
                close $handle
                fail "$path: unparsed line: $line"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} {
        fail "$path holds no data"
    }
    return $rows
}

proc size::printed {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
        fail "simulation printed no value for $name"
    }
    return $value
}

# the design

proc size::design {facts} {
    variable offset_target
    variable offset_share
    variable latch_gain
    variable load_gm_id
    variable load_l
    variable latch_l
    variable regen_l
    variable settle_window
    variable settle_step
    variable settle_load
    variable fullscale
    variable bits
    variable vcm
    variable vrefn
    variable active_units
    variable pair_lengths
    variable pair_quads
    variable pair_finger_max
    variable pair_reference_w
    variable width_grid
    variable routing_cap
    variable unit_sides
    variable gain_error_limit
    variable gate_reference_w
    variable gate_ratio
    variable corners
    variable eps_ox
    variable hold_reference

    set result [dict create]
    set step [lsb $fullscale $bits]
    dict set result lsb $step

    set runs [list [start_run pair [pair_deck]]]
    foreach corner $corners {
        lappend runs [start_run gate_[lindex $corner 0] [gate_deck $corner]]
    }
    lappend runs {*}[mirror_runs]
    set outputs {}
    foreach run $runs {
        dict set outputs [lindex $run 0] [list [lindex $run 1] [finish_run $run]]
    }

    # slope factor and specific current per length
    lassign [dict get $outputs pair] dir output
    set rows [read_columns [file join $dir pair.txt]]
    set models [dict create]
    set index 0
    set cox [expr {$eps_ox / [dict get $facts toxe]}]
    foreach l $pair_lengths {
        set vg {}
        set id {}
        set gate {}
        foreach row $rows {
            if {[llength $row] != 4 * [llength $pair_lengths]} {
                fail "characterisation output has [llength $row] columns: $row"
            }
            set current [lindex $row [expr {4 * $index + 1}]]
            lappend vg [lindex $row [expr {4 * $index}]]
            lappend id $current
            if {$current > 0.0} {
                lappend gate [list [expr {$current * $l / $pair_reference_w}] \
                    [expr {[lindex $row [expr {4 * $index + 3}]] / ($cox * $pair_reference_w * $l * 1e-12)}]]
            }
        }
        set fit [fit_ekv $vg $id $pair_reference_w $l]
        dict set fit toxe [dict get $facts toxe]
        dict set fit cgso [dict get $facts cgso]
        dict set fit gate $gate
        dict set models $l $fit
        incr index
    }

    # preamplifier: gain, tail current and input pair settle together
    set coefficient [dict get $facts mismatch.nfet_01v8]
    set geometry [dict get $facts geometry.nfet_01v8]
    set pair_share [expr {[dict get $offset_share pair] * 1e3}]
    set gain 2.5
    for {set pass 0} {$pass < 20} {incr pass} {
        set tau [settling_tau $settle_window $settle_step [expr {0.25 * $step * $gain * 0.99}]]
        set gm2 [expr {$settle_load / $tau}]
        set branch [expr {$gm2 / $load_gm_id}]
        set best ""
        foreach l $pair_lengths {
            set model [dict get $models $l]
            foreach quads $pair_quads {
                set fingers [expr {8 * $quads}]
                set wf 1.0
                for {set k 0} {$k < 50} {incr k} {
                    set factor [geometry_factor $geometry $wf $l]
                    set area [pair_area $coefficient $factor $pair_share]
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
        set next [expr {[dict get $best point gm] / $gm2}]
        if {abs($next - $gain) < 1e-4} break
        set gain $next
    }
    set gain [expr {[dict get $best point gm] / $gm2}]
    set tau [settling_tau $settle_window $settle_step [expr {0.25 * $step * $gain}]]
    check_settling $settle_load $gm2 $tau
    dict set result preamp [dict create gain $gain gm2 $gm2 tau $tau tail [expr {2.0 * $branch}]]
    dict set result pair $best
    dict set result pair sigma [expr {1e-3 * [pair_sigma $coefficient [dict get $best factor] \
        [dict get $best wf] [dict get $best l] [dict get $best fingers]]}]

    # first estimates of the other contributors
    set load_model [dict get $models $load_l]
    set load_ic [inversion_from_gm_id $load_gm_id [dict get $load_model n]]
    set load_ratio [expr {$branch / ($load_ic * [dict get $load_model ispec])}]
    set load_factor [geometry_factor $geometry 4.0 $load_l]
    set load_area [pair_area $coefficient $load_factor [expr {[dict get $offset_share loads] * 1e3 * $gain}]]
    set load_w [round_up [expr {max($load_ratio * $load_l, $load_area / $load_l)}] $width_grid]
    set load_sigma [expr {1e-3 * [pair_sigma $coefficient [geometry_factor $geometry $load_w $load_l] $load_w $load_l 1] / $gain}]
    dict set result load [dict create w $load_w l $load_l sigma $load_sigma]

    set pcoefficient [dict get $facts mismatch.pfet_01v8]
    set latch_area [pair_area $pcoefficient 1.0 [expr {[dict get $offset_share latch] * 1e3 * $gain}]]
    set latch_w [round_up [expr {$latch_area / $latch_l}] $width_grid]
    set latch_sigma [expr {1e-3 * [pair_sigma $pcoefficient 1.0 $latch_w $latch_l 1] / $gain}]
    dict set result latch [dict create w $latch_w l $latch_l sigma $latch_sigma]

    set regen_share [expr {[dict get $offset_share regen] * 1e3 * $gain * $latch_gain}]
    set regen_w 0.42
    for {set k 0} {$k < 50} {incr k} {
        set area [pair_area $coefficient [geometry_factor $geometry $regen_w $regen_l] $regen_share]
        set next [round_up [expr {max(0.42, $area / $regen_l)}] $width_grid]
        if {abs($next - $regen_w) < 1e-9} break
        set regen_w $next
    }
    set regen_sigma [expr {1e-3 * [pair_sigma $coefficient [geometry_factor $geometry $regen_w $regen_l] \
        $regen_w $regen_l 1] / ($gain * $latch_gain)}]
    dict set result regen [dict create w $regen_w l $regen_l sigma $regen_sigma]

    set contributors [dict create pair [dict get $result pair sigma] loads $load_sigma \
        latch $latch_sigma regen $regen_sigma]
    dict set result offset [dict create total [check_offset $contributors $offset_target] \
        largest [lindex [largest $contributors] 0]]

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

    set comparator_cap [dict get $best input]
    set gate_wn 0.42
    for {set pass 0} {$pass < 20} {incr pass} {
        set switch_cap [expr {$reference_cap * $gate_wn / $gate_reference_w}]
        set cp [expr {$comparator_cap + $switch_cap + $routing_cap}]
        set injection [dict create]
        dict for {name charge} $reference_charge {
            dict set injection $name [expr {$charge * $gate_wn / $gate_reference_w}]
        }
        set side [choose_unit $facts $cp $unit_sides $gain_error_limit $injection]
        set limit [ron_limit $facts $side $cp]
        lassign [largest $reference_ron] where worst
        set next [round_up [expr {max(0.42, $gate_reference_w * $worst / $limit)}] 0.5]
        if {abs($next - $gate_wn) < 1e-9} break
        set gate_wn $next
    }
    set scaled [dict create]
    dict for {where ron} $reference_ron {
        dict set scaled $where [expr {$ron * $gate_reference_w / $gate_wn}]
    }
    lassign [check_ron $scaled $limit] where worst
    dict set result gate [dict create wn $gate_wn ln [set size::gate_ln] wp [expr {$gate_ratio * $gate_wn}] \
        lp [set size::gate_lp] ron $worst where $where limit $limit cap $switch_cap]

    lassign [check_gain_error [gain_errors $facts $side $cp $injection] $gain_error_limit] corner error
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

    dict set result mirror [mirror_design $facts $outputs]
    return $result
}

# netlists and outputs

proc size::rewrite_netlist {text rules} {
    set lines {}
    set counts [dict create]
    foreach line [split $text \n] {
        foreach {model values} $rules {
            if {[regexp -nocase "^x\\S*\\s.*\\s$model\\s" "$line "]} {
                dict incr counts $model
                dict for {key value} $values {
                    if {![regsub -nocase "(\\s)${key}=\\S+" $line "\\1${key}=$value" line]} {
                        fail "instance line has no $key: $line"
                    }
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
    if {[dict exists $result mirror]} {
        set mirror [dict get $result mirror]
        dict set rules netlist/mirror_p.spice [list \
            [list sky130_fd_pr__pfet_01v8 [dict create w [format %g [dict get $mirror wf]] l [format %g [dict get $mirror l]]]] \
            [list {^xa} [dict get $mirror fingers] {^xb} [expr {[dict get $mirror ratio] * [dict get $mirror fingers]}] \
                {^xd} 2]]
    }
    return $rules
}

proc size::update_netlists {result mode} {
    variable root
    set stale {}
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
        if {$updated eq $text} continue
        if {$mode eq "check"} {
            lappend stale $name
        } else {
            set handle [open $path w]
            puts -nonewline $handle $updated
            close $handle
            puts "updated $name"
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
        load.w [dict get $result load w] load.l [dict get $result load l] \
        latch.w [dict get $result latch w] latch.l [dict get $result latch l] \
        regen.w [dict get $result regen w] regen.l [dict get $result regen l] \
        tail.current [format %.4g [dict get $result preamp tail]] \
        gate.wn [dict get $gate wn] gate.ln [dict get $gate ln] \
        gate.wp [dict get $gate wp] gate.lp [dict get $gate lp] \
        unit.side [dict get $dac side] vrefp [dict get $dac vrefp] \
        hand.id [format %.4g [expr {[dict get $result preamp tail] / 2.0}]] \
        hand.source [set size::pair_source] hand.drain [set size::pair_drain] \
        hand.gm [format %.4g [dict get $pair point gm]] \
        hand.vdsat [format %.4g [dict get $pair point vdsat]] \
        hand.cgs [format %.4g [dict get $pair point cgs]] \
        hand.sigma [format %.4g [dict get $pair sigma]]]
    if {[dict exists $result mirror]} {
        set mirror [dict get $result mirror]
        lappend values mirror.wf [dict get $mirror wf] mirror.l [dict get $mirror l] \
            mirror.fingers [dict get $mirror fingers] mirror.ratio [dict get $mirror ratio] \
            mirror.current [dict get $mirror current] \
            mirror.load_w [dict get $mirror load_w] mirror.load_l [dict get $mirror load_l] \
            mirror.sigma [format %.4g [dict get $mirror sigmas tt]]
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
    foreach part {pair load latch regen} {
        lappend lines [format "offset %-13s %.3f mV" $part [expr {[dict get $result $part sigma] * 1e3}]]
    }
    lappend lines [format "offset total         %.3f mV, largest %s" \
        [expr {[dict get $result offset total] * 1e3}] [dict get $result offset largest]]
    foreach part {load latch regen} {
        lappend lines [format "%-20s w %.2f um l %.2f um" $part [dict get $result $part w] [dict get $result $part l]]
    }
    lappend lines [format "unit capacitor       %.2f um side, %.2f fF, 32 C0 %.3f pF" [dict get $dac side] \
        [expr {[dict get $dac c0] * 1e15}] [expr {32 * [dict get $dac c0] * 1e12}]]
    lappend lines [format "top-plate parasitic  %.1f fF (comparator %.1f fF, gate %.1f fF)" \
        [expr {[dict get $dac cp] * 1e15}] [expr {[dict get $dac comparator] * 1e15}] \
        [expr {[dict get $gate cap] * 1e15}]]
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
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set sizes [file join $root build sizes.tcl]
    set rundir [file join $root build sizing]
    foreach {option value} $arguments {
        switch -- $option {
            -kit { set kit $value }
            -pdk-root { set pdk_root $value }
            -sizes { set sizes $value }
            -check { set mode [expr {$value ? "check" : "write"}] }
            default { fail "unknown option $option" }
        }
    }
    if {$pdk_root eq ""} {
        fail "PDK_ROOT is not set"
    }
    set facts [kit_facts $pdk_root $kit]
    set result [design $facts]
    update_netlists $result $mode
    write_sizes $result $sizes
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
