#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [info script]] text.tcl]

namespace eval compare {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable decks {pair_mc pair_op mirror_mc}
    variable tolerance 0.15
    variable least_samples 200
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc compare::fail {message} {
    return -code error -errorcode COMPARE $message
}

proc compare::is_number {text} {
    variable number
    if {![regexp $number $text]} {
        return 0
    }
    return [expr {![catch {expr {abs($text) < 1e300}} finite] && $finite}]
}


# hand values

proc compare::read_sizes {path} {
    if {[catch {sizes_from_text [read_text $path]} sizes]} {
        fail "$path: $sizes"
    }
    foreach key {pair.wf pair.l pair.fingers hand.id hand.source hand.drain hand.gm hand.vdsat hand.cgs hand.sigma
            mirror.wf mirror.l mirror.fingers mirror.ratio mirror.current mirror.load_w mirror.load_l mirror.sigma} {
        if {![dict exists $sizes $key] || ![is_number [dict get $sizes $key]]} {
            fail "$path: sizes($key) is missing or not a number"
        }
    }
    return $sizes
}

# the hand values hold only for the sized netlist of the pair or the mirror
proc compare::netlist_problems {text sizes {part pair}} {
    set model [dict get {pair sky130_fd_pr__nfet_01v8 mirror sky130_fd_pr__pfet_01v8} $part]
    set ratio [expr {[dict exists $sizes $part.ratio] ? [dict get $sizes $part.ratio] : 1}]
    set fingers [dict create a [dict get $sizes $part.fingers] b [expr {$ratio * [dict get $sizes $part.fingers]}]]
    set problems {}
    set counts [dict create a 0 b 0]
    foreach line [split $text \n] {
        if {![regexp -nocase "^x(a|b)\\d+\\s.*\\s$model\\s+(.*)$" $line -> side parameters]} {
            continue
        }
        dict incr counts [string tolower $side]
        foreach {key wanted} [list w [dict get $sizes $part.wf] l [dict get $sizes $part.l]] {
            if {![regexp -nocase "(^|\\s)$key=(\\S+)" $parameters -> - value] || ![is_number $value]
                    || abs($value - $wanted) > 1e-9} {
                lappend problems "$key is not $wanted: $line"
            }
        }
    }
    dict for {side count} $counts {
        if {$count != [dict get $fingers $side]} {
            lappend problems "device $side has $count fingers, the sizing gives [dict get $fingers $side]"
        }
    }
    return $problems
}

# comparison

proc compare::rows {sizes} {
    variable tolerance
    variable least_samples
    set finger_sigma [expr {[dict get $sizes hand.sigma] * sqrt([dict get $sizes pair.fingers] / 2.0)}]
    set rows {}
    foreach {deck name quantity unit scale kind reference limit} [list \
            pair_mc sigma "offset sigma" mV 1e3 ratio [dict get $sizes hand.sigma] $tolerance \
            pair_mc finger_sigma "finger vth sigma" mV 1e3 ratio $finger_sigma $tolerance \
            pair_mc samples samples "" 1 least "" $least_samples \
            pair_mc residual "offset residual" uV 1e6 most "" 1e-6 \
            pair_mc repeat "sample 0 repeated" uV 1e6 most "" 0.0 \
            pair_op current "drain current" uA 1e6 ratio [dict get $sizes hand.id] 1e-4 \
            pair_op gm gm mS 1e3 ratio [dict get $sizes hand.gm] $tolerance \
            pair_op vdsat vdsat mV 1e3 ratio [dict get $sizes hand.vdsat] $tolerance \
            pair_op cgs cgs fF 1e15 ratio [dict get $sizes hand.cgs] $tolerance \
            mirror_mc sigma "mirror ratio sigma" % 100 ratio [dict get $sizes mirror.sigma] $tolerance \
            mirror_mc samples "mirror samples" "" 1 least "" $least_samples \
            mirror_mc repeat "mirror repeat" % 100 most "" 0.0] {
        lappend rows [dict create deck $deck name $name quantity $quantity unit $unit scale $scale \
            kind $kind reference $reference limit $limit]
    }
    return $rows
}

# a value printed by ngspice as "name = value", exactly once
proc compare::printed {text name} {
    set lines [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=.*$" $text]
    if {[llength $lines] == 0} {
        fail "ngspice printed no value for $name"
    }
    if {[llength $lines] > 1} {
        fail "ngspice printed $name more than once"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp {=\s*(\S+)$} $line -> value] || ![is_number $value]} {
        fail "unparsed value for $name: $line"
    }
    return $value
}

proc compare::ngspice_problems {text} {
    set problems {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|error:|warning from checkvalid|no such vector|not available|aborted|timestep too small|singular matrix|stepping failed|\m(nan|inf)\M} $line]} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

proc compare::evaluate {rows outputs} {
    set table {}
    set failures {}
    foreach row $rows {
        dict with row {}
        set label [expr {$unit eq "" ? $quantity : "$quantity ($unit)"}]
        if {$kind eq "ratio"} {
            set hand [format %.4g [expr {$reference * $scale}]]
        } elseif {$kind eq "least"} {
            set hand ">= [format %.4g [expr {$limit * $scale}]]"
        } else {
            set hand "<= [format %.4g [expr {$limit * $scale}]]"
        }
        if {![dict exists $outputs $deck]} {
            lappend table [list $label $hand "no output" "" fail]
            lappend failures "$quantity: $deck gave no output"
            continue
        }
        if {[catch {printed [dict get $outputs $deck] $name} value]} {
            lappend table [list $label $hand missing "" fail]
            lappend failures "$quantity: $value"
            continue
        }
        set shown [format %.4g [expr {$value * $scale}]]
        set ratio ""
        switch -- $kind {
            ratio {
                if {![is_number $reference] || $reference <= 0.0} {
                    set good 0
                    lappend failures "$quantity: hand value $reference is not positive"
                } else {
                    set ratio [expr {$value / $reference}]
                    set good [expr {$ratio >= 1.0 - $limit && $ratio <= 1.0 + $limit}]
                    if {!$good} {
                        lappend failures [format "%s: ratio %.4f is outside %.4f..%.4f" \
                            $quantity $ratio [expr {1.0 - $limit}] [expr {1.0 + $limit}]]
                    }
                    set ratio [format %.3f $ratio]
                }
            }
            least {
                set good [expr {$value >= $limit}]
                if {!$good} {
                    lappend failures "$quantity: $value is below $limit"
                }
            }
            most {
                set good [expr {abs($value) <= $limit}]
                if {!$good} {
                    lappend failures "$quantity: $value is above $limit"
                }
            }
            default {
                fail "row $quantity has an unknown kind $kind"
            }
        }
        lappend table [list $label $hand $shown $ratio [expr {$good ? "pass" : "fail"}]]
    }
    return [dict create table $table failures $failures]
}

proc compare::format_table {table} {
    set lines [list [format "%-24s %12s %12s %7s  %s" quantity hand ngspice ratio ""]]
    foreach row $table {
        lassign $row label hand value ratio verdict
        lappend lines [format "%-24s %12s %12s %7s  %s" $label $hand $value $ratio $verdict]
    }
    return [join $lines \n]
}

# runs

proc compare::run_folder {parent} {
    set stamp [clock format [clock seconds] -format %Y%m%d-%H%M%S]
    set dir [file join $parent $stamp]
    for {set k 2} {[file exists $dir]} {incr k} {
        set dir [file join $parent $stamp-$k]
    }
    file mkdir $dir
    return $dir
}

proc compare::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc compare::run_deck {dir deck} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        fail "ngspice is not on the path"
    }
    set start [clock milliseconds]
    set here [pwd]
    cd $dir
    set status [catch {exec {*}$ngspice -b $deck.sp >& $deck.log} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [expr {[file readable [file join $dir $deck.log]] ? [read_text [file join $dir $deck.log]] : ""}]
    set problems [ngspice_problems $text]
    if {$status} {
        set problems [linsert $problems 0 "ngspice exited with an error: $message"]
    }
    return [list $text $problems $seconds]
}

proc compare::main {arguments} {
    variable root
    variable decks
    set sizes_path [file join $root build sizes.tcl]
    set netlist_path [file join $root netlist pair_cc.spice]
    set mirror_path [file join $root netlist mirror_p.spice]
    set parent [file join $root build compare]
    foreach {option value} $arguments {
        switch -- $option {
            -sizes { set sizes_path $value }
            -netlist { set netlist_path $value }
            -mirror { set mirror_path $value }
            -rundir { set parent $value }
            default { fail "unknown option $option" }
        }
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        fail "PDK_ROOT is not set to a folder holding sky130A"
    }

    set sizes [read_sizes $sizes_path]
    set netlist [read_text $netlist_path]
    set mirror [read_text $mirror_path]
    foreach {path text part} [list $netlist_path $netlist pair $mirror_path $mirror mirror] {
        set problems [netlist_problems $text $sizes $part]
        if {[llength $problems]} {
            fail "$path does not match $sizes_path, run tclsh sizing/size.tcl:\n  [join $problems "\n  "]"
        }
    }

    set dir [run_folder $parent]
    write_file [file join $dir pair_cc.spice] $netlist
    write_file [file join $dir mirror_p.spice] $mirror
    write_file [file join $dir hand.spice] [join [list \
        [format ".param hand_id=%s hand_drain=%s hand_source=%s hand_gm=%s" \
            [dict get $sizes hand.id] [dict get $sizes hand.drain] [dict get $sizes hand.source] [dict get $sizes hand.gm]] \
        [format ".param mirror_current=%s mirror_ratio=%s mirror_load_w=%s mirror_load_l=%s" \
            [dict get $sizes mirror.current] [dict get $sizes mirror.ratio] \
            [dict get $sizes mirror.load_w] [dict get $sizes mirror.load_l]]] \n]
    foreach deck $decks {
        file copy [file join $root sizing benches $deck.sp] [file join $dir $deck.sp]
    }

    set outputs [dict create]
    set failures {}
    foreach deck $decks {
        lassign [run_deck $dir $deck] text problems seconds
        puts [format "%-8s %6.1f s" $deck $seconds]
        if {[llength $problems]} {
            foreach problem [lrange $problems 0 4] {
                lappend failures "$deck: $problem"
            }
            continue
        }
        dict set outputs $deck $text
    }

    set result [evaluate [rows $sizes] $outputs]
    lappend failures {*}[dict get $result failures]
    set report [format_table [dict get $result table]]
    if {[llength $failures]} {
        append report \n\n [join $failures \n]
    }
    write_file [file join $dir compare.txt] $report
    puts $report
    puts "run folder [file join {*}[lrange [file split $dir] [llength [file split $root]] end]]"
    return [llength $failures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} failed]} {
        puts stderr "compare.tcl: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
