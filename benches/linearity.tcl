#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [info script]] capacitance.tcl]

namespace eval linearity {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bits 6
    variable vcm 0.9
    variable vrefn 0.0
    variable tops {p topp n topn}
    variable fixed {vrefp vrefn vdd vss vinp vinn sample hold_p hold_n track_p track_n}

    # names the reader leaves on a floating substrate that signoff ties to ground
    variable substrate {0 untied_substrate}

    # bisection stops at this fraction of the search span, about 1e-10 LSB
    variable resolution 1e-13

    variable usage "usage: tclsh benches/linearity.tcl ?-cap nom|high|low? ?-vdd V? ?-sizes build/sizes.tcl? ?-limit LSB? ?NETLIST?"
}

proc linearity::fail {message} {
    return -code error -errorcode LINEARITY $message
}

proc linearity::positive {text what} {
    if {![string is double -strict $text] || !($text > 0.0) || $text > 1e300} {
        fail "$what $text is not a positive number"
    }
    return [expr {double($text)}]
}

# groups and their controls

proc linearity::groups {} {
    set groups [dict create]
    foreach side {p n} {
        set own [dict get {p ctlp n ctln} $side]
        set other [dict get {p ctln n ctlp} $side]
        for {set k 4} {$k >= 1} {incr k -1} {
            set size [expr {1 << $k}]
            set units [expr {$size / 2}]
            dict set groups $side${size}a [dict create side $side units $units control $own\[$k\] rest vrefp moved vrefn]
            dict set groups $side${size}b [dict create side $side units $units control $other\[$k\] rest vrefn moved vrefp]
        }
        dict set groups ${side}1 [dict create side $side units 1 control $other\[0\] rest vrefn moved vrefp]
    }
    return $groups
}

proc linearity::controls {} {
    set controls {}
    for {set k 4} {$k >= 0} {incr k -1} {
        lappend controls ctlp\[$k\] ctln\[$k\]
    }
    return $controls
}

# role of a net: its voltage at rest and with its control asserted
proc linearity::roles {vrefp vdd} {
    variable vrefn
    variable fixed
    variable substrate
    set volts [dict create vrefp $vrefp vrefn $vrefn]
    set roles [dict create topp {kind top} topn {kind top}]
    dict for {name group} [groups] {
        set control [dict get $group control]
        dict set roles $name [dict create kind bottom control $control \
            rest [dict get $volts [dict get $group rest]] moved [dict get $volts [dict get $group moved]]]
        dict set roles ${name}_on [dict create kind gate control $control rest 0.0 moved $vdd]
        dict set roles ${name}_off [dict create kind gate control $control rest $vdd moved 0.0]
    }
    foreach control [controls] {
        dict set roles $control [dict create kind control control $control rest 0.0 moved $vdd]
    }
    foreach name [concat $fixed $substrate] {
        dict set roles $name {kind fixed}
    }
    return $roles
}

# capacitance from each top plate to every other net
proc linearity::model {data vrefp vdd} {
    variable tops
    set vrefp [positive $vrefp vrefp]
    set vdd [positive $vdd vdd]
    set roles [roles $vrefp $vdd]
    set groups [groups]
    set problems {}

    # couplings, MIM and wiring apart
    set couplings [dict create]
    foreach top [dict values $tops] {
        dict set couplings $top [dict create]
    }
    dict for {pair amount} [dict get $data mim] {
        lassign $pair upper lower
        if {$upper eq $lower} continue
        if {[dict exists $couplings $lower]} {
            lappend problems "MIM from $upper to $lower has its bottom plate on a top plate"
        } elseif {[dict exists $couplings $upper]} {
            dict update couplings $upper found {
                capacitance::add found [list $lower mim] $amount
            }
        }
    }
    dict for {pair amount} [dict get $data wiring] {
        lassign $pair one two
        if {$one eq $two} continue
        foreach top [dict values $tops] {
            if {$top ni $pair} continue
            set other [lindex $pair [expr {$one eq $top}]]
            dict update couplings $top found {
                capacitance::add found [list $other wiring] $amount
            }
        }
    }

    # every net on a top plate has a role
    set nets [dict create]
    dict for {top found} $couplings {
        dict for {key amount} $found {
            capacitance::add nets [list $top [lindex $key 0]] $amount
        }
    }
    dict for {key amount} $nets {
        lassign $key top net
        if {![dict exists $roles $net]} {
            lappend problems [format "%s couples to %s (%.3f fF), which has no role" $top $net [expr {$amount * 1e15}]]
        }
    }

    # every group has its MIM
    dict for {name group} $groups {
        set top [dict get $tops [dict get $group side]]
        set key [list $name mim]
        if {![dict exists $couplings $top $key] || !([dict get $couplings $top $key] > 0.0)} {
            lappend problems "$name has no MIM to $top"
        }
    }
    if {[llength $problems]} {
        fail [join $problems "; "]
    }

    # totals and the charge each control moves onto the top plates
    set totals [dict create]
    set charges [dict create]
    foreach control [controls] {
        dict set charges $control {0.0 0.0}
    }
    foreach side {p n} index {0 1} {
        set top [dict get $tops $side]
        set total 0.0
        dict for {key amount} $nets {
            lassign $key owner net
            if {$owner ne $top} continue
            set total [expr {$total + $amount}]
            set role [dict get $roles $net]
            if {[dict get $role kind] in {top fixed}} continue
            set control [dict get $role control]
            set charge [lindex [dict get $charges $control] $index]
            set charge [expr {$charge + $amount * ([dict get $role moved] - [dict get $role rest])}]
            dict set charges $control [lreplace [dict get $charges $control] $index $index $charge]
        }
        dict set totals $top $total
    }
    set coupling 0.0
    if {[dict exists $nets {topp topn}]} {
        set coupling [dict get $nets {topp topn}]
    }
    set determinant [expr {[dict get $totals topp] * [dict get $totals topn] - $coupling * $coupling}]
    if {!($determinant > 0.0)} {
        fail "the top plates have no capacitance of their own"
    }
    return [dict create vrefp $vrefp vdd $vdd couplings $couplings nets $nets roles $roles totals $totals \
        coupling $coupling determinant $determinant charges $charges]
}

proc linearity::load {path cap vrefp vdd} {
    if {$cap ni {nom high low}} {
        fail "capacitor corner $cap is not nom, high or low"
    }
    lassign [capacitance::kit $cap] ca dw
    return [model [capacitance::read $path cdac $ca $dw] $vrefp $vdd]
}

# top-plate moves for the charges put on them
proc linearity::solve {model charge_p charge_n} {
    set cp [dict get $model totals topp]
    set cn [dict get $model totals topn]
    set cc [dict get $model coupling]
    set determinant [dict get $model determinant]
    return [list [expr {($cn * $charge_p + $cc * $charge_n) / $determinant}] \
        [expr {($cc * $charge_p + $cp * $charge_n) / $determinant}]]
}

proc linearity::step {model control} {
    lassign [solve $model {*}[dict get $model charges $control]] move_p move_n
    return [expr {$move_p - $move_n}]
}

# v(topp) - v(topn) after minus before ctlp[4] alone, at zero input
proc linearity::msb_step {model} {
    return [step $model ctlp\[4\]]
}

# conversion

proc linearity::convert {model input} {
    variable bits
    variable vcm
    set cp [dict get $model totals topp]
    set cn [dict get $model totals topn]
    set cc [dict get $model coupling]
    set determinant [dict get $model determinant]
    set charges [dict get $model charges]
    set charge_p 0.0
    set charge_n 0.0
    set code 0
    for {set decision 1} {$decision <= $bits} {incr decision} {
        set topp [expr {$vcm + 0.5 * $input + ($cn * $charge_p + $cc * $charge_n) / $determinant}]
        set topn [expr {$vcm - 0.5 * $input + ($cc * $charge_p + $cp * $charge_n) / $determinant}]
        set bit [expr {$topp > $topn}]
        set code [expr {2 * $code + $bit}]
        if {$decision < $bits} {
            set k [expr {$bits - 1 - $decision}]
            set control [expr {$bit ? "ctlp" : "ctln"}]\[$k\]
            lassign [dict get $charges $control] moved_p moved_n
            set charge_p [expr {$charge_p + $moved_p}]
            set charge_n [expr {$charge_n + $moved_n}]
        }
    }
    return $code
}

proc linearity::transitions {model} {
    variable bits
    variable resolution
    set top [expr {(1 << $bits) - 1}]
    set span 0.0
    foreach control [controls] {
        set span [expr {$span + 2.0 * abs([step $model $control])}]
    }
    if {!($span > 0.0)} {
        fail "no control moves the top plates"
    }
    set tolerance [expr {$span * $resolution}]
    set transitions {}
    set low [expr {-$span}]
    for {set code 1} {$code <= $top} {incr code} {
        set high $span
        while {$high - $low > $tolerance} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[convert $model $middle] >= $code} {
                set high $middle
            } else {
                set low $middle
            }
        }
        lappend transitions [expr {0.5 * ($low + $high)}]
    }
    return [list $transitions $tolerance]
}

# DNL per code and INL per transition against the endpoint line
proc linearity::analyse {transitions {tolerance 0.0}} {
    variable bits
    set count [expr {(1 << $bits) - 1}]
    if {[llength $transitions] != $count} {
        fail "[llength $transitions] transitions, not $count"
    }
    foreach value $transitions {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            fail "transition $value is not a number"
        }
    }
    set first [lindex $transitions 0]
    set last [lindex $transitions end]
    set lsb [expr {($last - $first) / ($count - 1)}]
    if {!($lsb > 0.0)} {
        fail "the last transition does not lie above the first"
    }
    if {$tolerance > 1e-9 * $lsb} {
        fail [format "the transitions are found to %.3g LSB, not well under 1e-6 LSB" [expr {$tolerance / $lsb}]]
    }
    set dnl [dict create]
    set inl [dict create]
    for {set code 1} {$code <= $count} {incr code} {
        set here [lindex $transitions $code-1]
        dict set inl $code [expr {($here - $first) / $lsb - ($code - 1)}]
        if {$code < $count} {
            dict set dnl $code [expr {([lindex $transitions $code] - $here) / $lsb - 1.0}]
        }
    }
    return [dict create lsb $lsb transitions $transitions dnl $dnl inl $inl \
        worst_dnl [capacitance::largest $dnl] worst_inl [capacitance::largest $inl]]
}

proc linearity::measure {model} {
    lassign [transitions $model] transitions tolerance
    return [analyse $transitions $tolerance]
}

proc linearity::judge {result limit} {
    set problems {}
    foreach figure {dnl inl} {
        lassign [dict get $result worst_$figure] code value
        if {abs($value) > $limit} {
            lappend problems [format "%s %+.6f LSB at code %d is beyond %g LSB" $figure $value $code $limit]
        }
    }
    return $problems
}

# report

proc linearity::femto {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

# a rounded zero keeps no sign
proc linearity::figure {value {pattern %.6f}} {
    set text [format $pattern $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc linearity::report {model result heading} {
    variable tops
    variable vcm
    set couplings [dict get $model couplings]
    set roles [dict get $model roles]
    set groups [groups]
    set lines [list $heading [format "vrefp %.4f V, vdd %.3f V, input common mode %.3f V" \
        [dict get $model vrefp] [dict get $model vdd] $vcm] ""]

    # group weights
    lappend lines [format "%-6s %-5s %-8s %5s %10s %10s %10s %9s" group top control units "MIM fF" "wiring fF" "total fF" "error %"]
    foreach side {p n} {
        set top [dict get $tops $side]
        set found [dict get $couplings $top]
        set sum 0.0
        set count 0
        set rows {}
        dict for {name group} $groups {
            if {[dict get $group side] ne $side} continue
            set parts {}
            foreach part {mim wiring} {
                lappend parts [expr {[dict exists $found [list $name $part]] ? [dict get $found [list $name $part]] : 0.0}]
            }
            lassign $parts mim wiring
            lappend rows [list $name [dict get $group control] [dict get $group units] $mim $wiring]
            set sum [expr {$sum + $mim + $wiring}]
            incr count [dict get $group units]
        }
        set unit [expr {$sum / $count}]
        foreach row $rows {
            lassign $row name control units mim wiring
            lappend lines [format "%-6s %-5s %-8s %5d %10s %10s %10s %+9.3f" $name $top $control $units \
                [femto $mim] [femto $wiring] [femto [expr {$mim + $wiring}]] \
                [expr {100.0 * (($mim + $wiring) / ($units * $unit) - 1.0)}]]
        }
    }

    # top plates
    dict for {side top} $tops {
        set parts [dict create array 0.0 fixed 0.0 switched 0.0 other 0.0]
        set listed {}
        dict for {key amount} [dict get $model nets] {
            lassign $key owner net
            if {$owner ne $top} continue
            set kind [dict get $roles $net kind]
            if {$kind eq "bottom" && [dict get $groups $net side] eq $side} {
                set part array
            } elseif {$kind eq "fixed"} {
                set part fixed
            } elseif {$kind eq "top"} {
                set part other
            } else {
                set part switched
            }
            capacitance::add parts $part $amount
            if {$part ne "array"} {
                lappend listed [list $net $kind $amount]
            }
        }
        lappend lines "" [format "%s: total %s fF, own groups %s fF, fixed nets %s fF, other switched nets %s fF, other top plate %s fF" \
            $top [femto [dict get $model totals $top]] [femto [dict get $parts array]] [femto [dict get $parts fixed]] \
            [femto [dict get $parts switched]] [femto [dict get $parts other]]]
        foreach entry [lsort -index 0 $listed] {
            lassign $entry net kind amount
            lappend lines [format "  %-18s %-8s %10s fF" $net $kind [femto $amount]]
        }
    }

    # steps and linearity
    set lsb [dict get $result lsb]
    lappend lines "" [format "LSB %.6f mV from the endpoints, transitions %.6f mV to %.6f mV" [expr {1e3 * $lsb}] \
        [expr {1e3 * [lindex [dict get $result transitions] 0]}] [expr {1e3 * [lindex [dict get $result transitions] end]}]]
    foreach control [controls] {
        lappend lines [format "step of %-8s %+10.4f mV %+9.4f LSB" $control [expr {1e3 * [step $model $control]}] \
            [expr {[step $model $control] / $lsb}]]
    }
    lappend lines "" [format "%4s %12s %10s %10s" code "from mV" "DNL LSB" "INL LSB"]
    dict for {code inl} [dict get $result inl] {
        set dnl ""
        if {[dict exists $result dnl $code]} {
            set dnl [figure [dict get $result dnl $code] %.5f]
        }
        lappend lines [format "%4d %12.6f %10s %10s" $code [expr {1e3 * [lindex [dict get $result transitions] $code-1]}] \
            $dnl [figure $inl %.5f]]
    }
    lassign [dict get $result worst_dnl] dnl_code dnl
    lassign [dict get $result worst_inl] inl_code inl
    lappend lines "" [format "worst code: DNL %+.6f LSB at code %d, INL %+.6f LSB at code %d" $dnl $dnl_code $inl $inl_code]
    lappend lines "dnl_lsb = [figure $dnl]" "inl_lsb = [figure $inl]"
    return [join $lines \n]
}

# command line

proc linearity::options {arguments} {
    variable root
    variable usage
    set options [dict create sizes [file join $root build sizes.tcl]]
    if {[llength $arguments] % 2 == 1} {
        dict set options netlist [lindex $arguments end]
        set arguments [lrange $arguments 0 end-1]
    }
    foreach {option value} $arguments {
        switch -- $option {
            -cap - -vdd - -sizes - -limit {
                dict set options [string range $option 1 end] $value
            }
            default {
                fail "unknown option $option; $usage"
            }
        }
    }
    if {[dict exists $options netlist] && [string index [dict get $options netlist] 0] eq "-"} {
        fail $usage
    }

    # signoff gives the netlist, the corner's capacitors and its supply
    set signoff 0
    if {![dict exists $options netlist]} {
        if {![info exists ::env(SIGNOFF_NETLIST)]} {
            fail "no netlist; $usage"
        }
        dict set options netlist $::env(SIGNOFF_NETLIST)
        set signoff 1
    }
    if {![dict exists $options cap]} {
        if {[info exists ::env(SIGNOFF_CAP)]} {
            set caps {typ nom high high low low}
            if {![dict exists $caps $::env(SIGNOFF_CAP)]} {
                fail "SIGNOFF_CAP $::env(SIGNOFF_CAP) is not typ, high or low"
            }
            dict set options cap [dict get $caps $::env(SIGNOFF_CAP)]
        } elseif {$signoff} {
            fail "SIGNOFF_CAP is not set"
        } else {
            dict set options cap nom
        }
    }
    if {![dict exists $options vdd]} {
        if {[info exists ::env(SIGNOFF_VDD)]} {
            dict set options vdd $::env(SIGNOFF_VDD)
        } elseif {$signoff} {
            fail "SIGNOFF_VDD is not set"
        } else {
            dict set options vdd 1.8
        }
    }
    dict set options vdd [positive [dict get $options vdd] vdd]
    if {[dict exists $options limit]} {
        dict set options limit [positive [dict get $options limit] "limit"]
    }
    return $options
}

proc linearity::read_vrefp {path} {
    set text [read_text $path sizes]
    if {[catch {sizes_from_text $text} values]} {
        fail "$path: $values"
    }
    if {![dict exists $values vrefp]} {
        fail "$path: sizes(vrefp) is missing"
    }
    return [positive [dict get $values vrefp] "$path: sizes(vrefp)"]
}

proc linearity::main {arguments} {
    set options [options $arguments]
    set path [dict get $options netlist]
    set cap [dict get $options cap]
    set vrefp [read_vrefp [dict get $options sizes]]
    set model [load $path $cap $vrefp [dict get $options vdd]]
    set result [measure $model]

    set heading "cdac from $path at cap $cap"
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        append heading ", corner $::env(SIGNOFF_CORNER)"
    }
    set text [report $model $result $heading]
    puts $text
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set handle [open [file join $::env(SIGNOFF_DIR) linearity.txt] w]
        puts $handle $text
        close $handle
    }
    if {![dict exists $options limit]} {
        return 0
    }
    set problems [judge $result [dict get $options limit]]
    foreach problem $problems {
        puts stderr "linearity.tcl: $problem"
    }
    return [llength $problems]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $argv} failed]} {
        puts stderr "linearity.tcl: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
