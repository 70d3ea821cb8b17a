#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [info script]] .. sizing size.tcl]
source [file join [file dirname [info script]] .. layout cap_array.tcl]

namespace eval capacitance {
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable hand_limit 0.02
    variable tops {p topp n topn}
    variable suffixes {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # signoff ties a floating substrate to ground with a short and an open
    variable short_ohms 1.0
    variable open_ohms 1e12
}

proc capacitance::fail {message} {
    return -code error -errorcode CAPACITANCE $message
}

# a SPICE value, where a capacitor may add the farad after a suffix (0.2fF)
proc capacitance::value {text {unit ""}} {
    variable suffixes
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?([a-z]*)$}
    if {![regexp -nocase $pattern $text -> mantissa suffix trailer]
            || ($trailer ne "" && ($suffix eq "" || ![string equal -nocase $trailer $unit]))} {
        fail "garbled value $text"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $suffixes [string tolower $suffix]]}]
    if {[catch {expr {double($mantissa) * $scale}} number] || $number != $number
            || abs($number) > 1e300} {
        fail "garbled value $text"
    }
    return $number
}

proc capacitance::plain {text} {
    if {![regexp -nocase {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?$} $text]} {
        fail "garbled value $text"
    }
    return [value $text]
}

# pieces of a net extracted with resistance are named NET__piece
proc capacitance::net {name} {
    set index [string first __ $name]
    if {$index > 0} {
        return [string range $name 0 [expr {$index - 1}]]
    }
    return $name
}

proc capacitance::add {dictionary key amount} {
    upvar 1 $dictionary values
    if {[dict exists $values $key]} {
        set amount [expr {[dict get $values $key] + $amount}]
    }
    dict set values $key $amount
}

# statements with continuations joined, each with its first line number
proc capacitance::statements {text path} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                fail "$path:$number: continuation without a statement"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

proc capacitance::parameters {words where} {
    set parameters [dict create]
    foreach word $words {
        if {![regexp {^([a-z_][a-z0-9_]*)=(.+)$} $word -> key text]} {
            fail "$where: unparsed parameter $word"
        }
        if {[dict exists $parameters $key]} {
            fail "$where: parameter $key given twice"
        }
        dict set parameters $key $text
    }
    return $parameters
}

# w and l are in um, so a suffix would be taken in metres
proc capacitance::mim_cap {nodes parameters ca dw where} {
    if {[llength $nodes] != 2} {
        fail "$where: a MIM has two terminals, not [llength $nodes]"
    }
    set count 1
    foreach {key text} $parameters {
        switch -- $key {
            w - l {
                set size [plain $text]
                if {$size <= 0.0} {
                    fail "$where: $key=$text is not positive"
                }
                set $key $size
            }
            m - mult {
                set copies [plain $text]
                if {$copies < 1 || $copies != round($copies)} {
                    fail "$where: $key=$text is not a positive whole number"
                }
                if {[info exists multiplier] && $multiplier != $copies} {
                    fail "$where: m and mult disagree"
                }
                set multiplier $copies
            }
            default {
                fail "$where: unexpected MIM parameter $key"
            }
        }
    }
    foreach key {w l} {
        if {![info exists $key]} {
            fail "$where: MIM without $key"
        }
    }
    if {[info exists multiplier]} {
        set count $multiplier
    }
    return [expr {$ca * ($w + $dw) * ($l + $dw) * $count}]
}

proc capacitance::read {path cell ca dw} {
    variable mim
    variable short_ohms
    variable open_ohms
    set ca [plain $ca]
    set dw [plain $dw]
    if {$ca <= 0.0} {
        fail "MIM density $ca is not positive"
    }
    set text [read_text $path netlist]

    set cell [string tolower $cell]
    set state before
    set ports {}
    set mims [dict create]
    set wiring [dict create]
    set counts [dict create mim 0 skipped 0 capacitor 0 resistor 0]
    set shorts {}
    foreach statement [statements [string tolower $text] $path] {
        lassign $statement number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]

        # subcircuit bounds
        if {$first eq ".subckt"} {
            if {$state ne "before" || [lindex $words 1] ne $cell} {
                fail "$where: unexpected subcircuit [lindex $words 1], $cell must be flat and alone"
            }
            set state inside
            set ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside" || [llength $words] > 2
                    || ([llength $words] == 2 && [lindex $words 1] ne $cell)} {
                fail "$where: unexpected $line"
            }
            set state after
            continue
        }
        if {$state ne "inside"} {
            if {$line eq ".end" && $state eq "after"} continue
            fail "$where: unexpected line outside $cell: $line"
        }

        # elements
        switch -- [string index $first 0] {
            x {
                set positional {}
                set named {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        lappend named $word
                    } elseif {[llength $named]} {
                        fail "$where: node $word after the parameters"
                    } else {
                        lappend positional $word
                    }
                }
                if {[llength $positional] < 2} {
                    fail "$where: unparsed device $line"
                }
                set model [lindex $positional end]
                set nodes [lmap node [lrange $positional 0 end-1] {net $node}]
                set parameters [parameters $named $where]
                if {$model eq $mim} {
                    add mims $nodes [mim_cap $nodes $parameters $ca $dw $where]
                    dict incr counts mim
                } elseif {[string match sky130_fd_pr__cap_mim* $model]} {
                    fail "$where: $model is not read, only $mim"
                } elseif {[string match sky130_fd_pr__* $model]} {
                    dict for {key text} $parameters {
                        if {[catch {value $text}]} {
                            fail "$where: garbled value $key=$text"
                        }
                    }
                    dict incr counts skipped
                } else {
                    fail "$where: $model is not a kit device"
                }
            }
            c - r {
                if {[llength $words] != 4} {
                    fail "$where: unparsed element $line"
                }
                lassign $words - one two text
                set kind [expr {[string index $first 0] eq "c" ? "capacitor" : "resistor"}]
                if {[catch {value $text [expr {$kind eq "capacitor" ? "f" : ""}]} amount]} {
                    fail "$where: $amount"
                }
                if {$amount < 0.0} {
                    fail "$where: negative $kind $text"
                }
                set one [net $one]
                set two [net $two]
                if {$kind eq "capacitor"} {
                    add wiring [lsort [list $one $two]] $amount
                } elseif {$one ne $two && $amount <= $short_ohms} {
                    lappend shorts $one $two
                } elseif {$one ne $two && $amount < $open_ohms} {
                    fail "$where: resistor joins $one and $two"
                }
                dict incr counts $kind
            }
            . {
                fail "$where: unexpected statement $line"
            }
            default {
                fail "$where: unexpected element $line"
            }
        }
    }
    if {$state eq "before"} {
        fail "$path: no subcircuit $cell"
    }
    if {$state eq "inside"} {
        fail "$path: subcircuit $cell has no .ends"
    }
    if {[llength $shorts]} {
        set names [joined_names $shorts $ports]
        set mims [fold $mims $names 0]
        set wiring [fold $wiring $names 1]
    }
    return [dict create cell $cell ports $ports mim $mims wiring $wiring counts $counts]
}

# nets joined by shorts take one name, a port's where there is one
proc capacitance::joined_names {shorts ports} {
    set names [dict create]
    foreach {one two} $shorts {
        foreach name [list $one $two] {
            while {[dict exists $names $name]} {
                set name [dict get $names $name]
            }
            lappend roots $name
        }
        lassign [lrange $roots end-1 end] one two
        if {$one eq $two} continue
        if {$two in $ports && $one ni $ports} {
            dict set names $one $two
        } else {
            dict set names $two $one
        }
    }
    set resolved [dict create]
    dict for {name -} $names {
        set root $name
        while {[dict exists $names $root]} {
            set root [dict get $names $root]
        }
        dict set resolved $name $root
    }
    return $resolved
}

proc capacitance::fold {values names sorted} {
    set folded [dict create]
    dict for {key amount} $values {
        set key [lmap name $key {expr {[dict exists $names $name] ? [dict get $names $name] : $name}}]
        if {[lindex $key 0] eq [lindex $key 1]} continue
        if {$sorted} {
            set key [lsort $key]
        }
        add folded $key $amount
    }
    return $folded
}

# the signed value of largest magnitude, the first of equals
proc capacitance::largest {values} {
    if {[dict size $values] == 0} {
        fail "no value to pick from"
    }
    return [size::largest $values]
}

proc capacitance::groups {data tops groups} {
    set problems {}
    set ports [dict get $data ports]
    set mims [dict get $data mim]
    set wiring [dict get $data wiring]

    # expected nets
    set owner [dict create]
    set members [dict create]
    dict for {side top} $tops {
        dict set members $top {}
    }
    dict for {name units} $groups {
        set side [string index $name 0]
        if {![dict exists $tops $side]} {
            fail "group $name has no top plate"
        }
        if {![string is integer -strict $units] || $units < 1} {
            fail "group $name has $units units"
        }
        dict set owner $name [dict get $tops $side]
        dict lappend members [dict get $tops $side] $name
    }
    foreach name [concat [dict values $tops] [dict keys $groups]] {
        if {$name ni $ports} {
            lappend problems "$name is not a port of [dict get $data cell]"
        }
    }

    # every MIM on a top plate reaches one of its own groups
    dict for {pair amount} $mims {
        lassign $pair upper lower
        if {[dict exists $members $upper]} {
            if {$lower ni [dict get $members $upper]} {
                lappend problems "MIM from $upper to $lower, which is not one of its groups"
            }
        } elseif {[dict exists $members $lower]} {
            lappend problems "MIM from $upper to $lower has its bottom plate on a top plate"
        } elseif {[dict exists $owner $upper] || [dict exists $owner $lower]} {
            lappend problems "MIM from $upper to $lower reaches no top plate"
        }
    }

    # groups
    set rows [dict create]
    dict for {name units} $groups {
        set top [dict get $owner $name]
        set part 0.0
        if {[dict exists $mims [list $top $name]]} {
            set part [dict get $mims [list $top $name]]
        }
        if {$part <= 0.0} {
            lappend problems "$name has no MIM to $top"
        }
        set extra 0.0
        if {[dict exists $wiring [lsort [list $top $name]]]} {
            set extra [dict get $wiring [lsort [list $top $name]]]
        }
        dict set rows $name [dict create top $top units $units mim $part wiring $extra \
            total [expr {$part + $extra}]]
    }

    # top-plate parasitics
    set parasitics [dict create]
    dict for {top names} $members {
        set found [dict create]
        dict for {pair amount} $wiring {
            if {$top ni $pair} continue
            set other [lindex $pair [expr {[lindex $pair 0] eq $top}]]
            if {$other eq $top || $other in $names} continue
            add found $other $amount
        }
        if {[dict size $found] == 0} {
            lappend problems "$top has no extracted capacitance"
        }
        dict set parasitics $top [lsort -stride 2 -index 0 $found]
    }
    if {[llength $problems]} {
        fail [join $problems "; "]
    }

    # deviation from the side's mean unit
    set sides [dict create]
    dict for {side top} $tops {
        set sum 0.0
        set count 0
        foreach name [dict get $members $top] {
            set sum [expr {$sum + [dict get $rows $name total]}]
            incr count [dict get $rows $name units]
        }
        if {$count == 0} {
            fail "top plate $top has no groups"
        }
        set unit [expr {$sum / $count}]
        set deviations [dict create]
        foreach name [dict get $members $top] {
            set deviation [expr {[dict get $rows $name total] / ([dict get $rows $name units] * $unit) - 1.0}]
            dict set rows $name deviation $deviation
            dict set deviations $name $deviation
        }
        lassign [largest $deviations] name deviation
        dict set sides $side [dict create top $top unit $unit largest $name deviation $deviation]
    }
    return [dict create groups $rows parasitics $parasitics sides $sides]
}

# hand comparison

proc capacitance::read_sizes {path} {
    set text [read_text $path sizes]
    if {[catch {sizes_from_text $text} values]} {
        fail "$path: $values"
    }
    if {![dict exists $values unit.side] || [catch {plain [dict get $values unit.side]} side] || $side <= 0.0} {
        fail "$path: sizes(unit.side) is missing or not a positive number"
    }
    return $side
}

# The MIM part is held to ca (s + dw)^2 per unit. Magic also counts the
# metal4 over each MIM as metal4 to metal3 overlap, although the capm shields
# it, so the total is held to the same plus cover per unit.
proc capacitance::hand {result side ca dw {cover 0.0}} {
    variable hand_limit
    set rows [dict create]
    set offsets [dict create mim {} total {}]
    set problems {}
    dict for {name row} [dict get $result groups] {
        set units [dict get $row units]
        set mim [expr {$ca * pow($side + $dw, 2) * $units}]
        set total [expr {$mim + $cover * $units}]
        if {!($mim > 0.0) || $cover < 0.0} {
            fail "hand value of $name is not positive"
        }
        set entry [dict create]
        foreach part {mim total} expected [list $mim $total] label {MIM total} {
            set ratio [expr {[dict get $row $part] / $expected}]
            dict set entry $part [dict create hand $expected ratio $ratio]
            dict set offsets $part $name [expr {$ratio - 1.0}]
            if {abs($ratio - 1.0) > $hand_limit} {
                lappend problems [format "%s %s ratio %.4f is outside %.2f..%.2f" $name $label $ratio \
                    [expr {1.0 - $hand_limit}] [expr {1.0 + $hand_limit}]]
            }
        }
        dict set rows $name $entry
    }
    set largest [dict create]
    foreach part {mim total} {
        lassign [largest [dict get $offsets $part]] name offset
        dict set largest $part [list $name [expr {1.0 + $offset}]]
    }
    return [dict create rows $rows largest $largest problems $problems]
}

# nominal metal4 to metal3 overlap of Magic's extraction, aF/um2
proc capacitance::cover_coefficient {path} {
    set text [read_text $path "technology file"]
    set section ""
    set variants ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
        if {[llength $words] == 1 && $section eq ""} {
            set section [lindex $words 0]
            continue
        }
        if {[lindex $words 0] eq "end"} {
            set section ""
            continue
        }
        if {$section ne "extract"} continue
        if {[lindex $words 0] eq "variants"} {
            set variants [lindex $words 1]
            continue
        }
        if {[lrange $words 0 4] eq {defaultoverlap allm4 metal4 allm3 metal3}
                && [lsearch -exact [split $variants ,] ()] >= 0} {
            if {[llength $words] != 6 || ![string is double -strict [lindex $words 5]]} {
                fail "$path: unparsed overlap line: $line"
            }
            return [lindex $words 5]
        }
    }
    fail "$path: no nominal metal4 to metal3 overlap in the extract section"
}

# report

proc capacitance::femto {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

proc capacitance::report {result} {
    set lines [list [format "%-6s %-5s %5s %10s %10s %10s %11s" \
        group top units "MIM fF" "wiring fF" "total fF" "deviation %"]]
    dict for {name row} [dict get $result groups] {
        lappend lines [format "%-6s %-5s %5d %10s %10s %10s %+11.3f" $name [dict get $row top] \
            [dict get $row units] [femto [dict get $row mim]] [femto [dict get $row wiring]] \
            [femto [dict get $row total]] [expr {100 * [dict get $row deviation]}]]
    }
    dict for {top found} [dict get $result parasitics] {
        lappend lines "" "parasitics of $top (fF)"
        set sum 0.0
        dict for {other amount} $found {
            lappend lines [format "  %-12s %10s" $other [femto $amount]]
            set sum [expr {$sum + $amount}]
        }
        lappend lines [format "  %-12s %10s" total [femto $sum]]
    }
    lappend lines ""
    dict for {side row} [dict get $result sides] {
        lappend lines [format "largest deviation on %s: %s %+.3f %% (unit %s fF)" [dict get $row top] \
            [dict get $row largest] [expr {100 * [dict get $row deviation]}] [femto [dict get $row unit]]]
    }
    return [join $lines \n]
}

proc capacitance::hand_report {comparison side cover} {
    set lines [list "" [format "hand comparison at nominal capacitance, unit side %s um, %s fF of cover a unit" \
        $side [femto $cover]] [format "%-6s %10s %9s %10s %9s" group "MIM fF" ratio "total fF" ratio]]
    dict for {name row} [dict get $comparison rows] {
        lappend lines [format "%-6s %10s %9.4f %10s %9.4f" $name \
            [femto [dict get $row mim hand]] [dict get $row mim ratio] \
            [femto [dict get $row total hand]] [dict get $row total ratio]]
    }
    set problems [dict get $comparison problems]
    set verdict [expr {[llength $problems] ? "fail" : "pass"}]
    lassign [dict get $comparison largest mim] mim_name mim_ratio
    lassign [dict get $comparison largest total] total_name total_ratio
    lappend lines [format "hand comparison: %s, largest MIM ratio %.4f (%s), largest total ratio %.4f (%s)" \
        $verdict $mim_ratio $mim_name $total_ratio $total_name]
    lappend lines {*}$problems
    return [join $lines \n]
}

proc capacitance::pdk_root {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

proc capacitance::kit {corner} {
    set facts [size::kit_facts [pdk_root] sky130A]
    return [list [dict get $facts mim.$corner.ca] [expr {[dict get $facts mim.$corner.dw] * 1e6}]]
}

proc capacitance::main {arguments} {
    variable tops
    set corner nom
    set cell cap_array
    set sizes ""
    if {[llength $arguments] % 2 != 1} {
        fail "usage: tclsh benches/capacitance.tcl ?-cap nom|high|low? ?-cell CELL? ?-hand SIZES? NETLIST"
    }
    foreach {option value} [lrange $arguments 0 end-1] {
        switch -- $option {
            -cap { set corner $value }
            -cell { set cell $value }
            -hand { set sizes $value }
            default { fail "unknown option $option" }
        }
    }
    set path [lindex $arguments end]
    if {$corner ni {nom high low}} {
        fail "capacitor corner $corner is not nom, high or low"
    }
    if {$sizes ne "" && $corner ne "nom"} {
        fail "the hand values are at nominal capacitance, so -hand needs -cap nom"
    }

    lassign [kit $corner] ca dw
    set groups [dict create]
    foreach name [placement::group_names] {
        dict set groups $name [placement::units $name]
    }
    set result [groups [read $path $cell $ca $dw] $tops $groups]
    puts [format "%s from %s at cap %s (ca %.4g F/um2, dw %.4g um)" $cell $path $corner $ca $dw]
    puts [report $result]
    if {$sizes eq ""} {
        return 0
    }
    set side [read_sizes $sizes]
    set coefficient [cover_coefficient [file join [pdk_root] sky130A libs.tech magic sky130A.tech]]
    set cover [expr {$coefficient * 1e-18 * pow([cap_array::cover_side [expr {round($side * 1000)}]] / 1000.0, 2)}]
    set comparison [hand $result $side $ca $dw $cover]
    puts [hand_report $comparison $side $cover]
    return [llength [dict get $comparison problems]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {capacitance::main $argv} failed]} {
        puts stderr "capacitance.tcl: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
