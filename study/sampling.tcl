#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [info script]] .. sizing text.tcl]

namespace eval sampling {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable here [file join $root study]

    # specification corners: name process vdd temperature mim
    variable corners {
        {tt tt 1.8 27 nom}
        {ss ss 1.62 125 high}
        {ff ff 1.98 -40 low}
    }

    # converter
    variable vcm 0.9
    variable fullscale 1.2
    variable bits 6
    variable units 32

    # timing, seconds
    variable edge 50e-12
    variable lead 200e-12
    variable window 8e-9
    variable hold 2e-9

    # the gain study samples these differential inputs
    variable gain_input 0.56

    # drain and source extension of the gate devices, as in the sizing deck
    variable extension 0.29

    variable studies {
        settling {step_up_lsb step_down_lsb}
        gain {gain_error_pct}
    }
    variable settling_limit 0.25
    variable jobs 2
}

proc sampling::fail {message} {
    return -code error -errorcode STUDY $message
}

proc sampling::lsb {} {
    variable fullscale
    variable bits
    return [expr {double($fullscale) / (1 << $bits)}]
}


proc sampling::number {text what} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || $value != $value || abs($value) > 1e300} {
        fail "$what is not a number ($text)"
    }
    return $value
}

# inputs from the sizing

proc sampling::read_sizes {text} {
    if {[catch {sizes_from_text $text} sizes]} {
        fail "sizes: $sizes"
    }
    foreach key {gate.wn gate.ln gate.wp gate.lp unit.side} {
        if {![dict exists $sizes $key]} {
            fail "sizes hold no $key"
        }
        dict set sizes $key [format %g [number [dict get $sizes $key] "size $key"]]
    }
    return $sizes
}

# the gate devices are in the deck, so only the rest of the top-plate parasitic is added
proc sampling::read_parasitic {text} {
    set number {([-+0-9.eE]+)}
    set pattern "top-plate parasitic\\s+$number fF \\(comparator $number fF, gate $number fF, wiring $number fF\\)"
    if {![regexp $pattern $text -> total comparator gate wiring]} {
        fail "sizing report holds no top-plate parasitic line"
    }
    set rest [expr {[number $total "parasitic"] - [number $gate "gate parasitic"]}]
    if {$rest <= 0.0} {
        fail "top-plate parasitic without the gate is not positive ($rest fF)"
    }
    return [expr {$rest * 1e-15}]
}

# decks

proc sampling::fill {template values} {
    set mapping {}
    dict for {key value} $values {
        lappend mapping @$key@ $value
    }
    set text [string map $mapping $template]
    if {[regexp {@(\w+)@} $text -> key]} {
        fail "template token @$key@ has no value"
    }
    return $text
}

proc sampling::side_values {corner sizes parasitic pdk_root} {
    variable units
    variable extension
    lassign $corner name process vdd temperature mim
    set models [file join $pdk_root sky130A libs.tech combined]
    set values [dict create \
        models [file join $models sky130.lib.spice] process $process \
        mim [file join $models continuous parameters_cap_$mim.spice] \
        temperature $temperature vdd $vdd \
        wn [dict get $sizes gate.wn] ln [dict get $sizes gate.ln] \
        wp [dict get $sizes gate.wp] lp [dict get $sizes gate.lp] \
        side [dict get $sizes unit.side] units $units \
        parasitic [format %.4g $parasitic]]
    foreach {device key} {n wn p wp} {
        set w [dict get $sizes gate.$key]
        dict set values a$device [format %.6g [expr {$w * $extension}]]
        dict set values p$device [format %.6g [expr {2.0 * ($w + $extension)}]]
    }
    return $values
}

proc sampling::study_values {study} {
    variable vcm
    variable fullscale
    variable gain_input
    variable edge
    variable lead
    variable window
    variable hold
    switch -- $study {
        settling {
            set swing [expr {$fullscale / 2.0}]
            set start $lead
            set end [expr {$start + $window}]
            set times [dict create start $start on [expr {$start + $edge}] end $end \
                off [expr {$end + $edge}] stop [expr {$end + $edge + $lead}]]
        }
        gain {
            set swing $gain_input
            set end $lead
            set off [expr {$end + $edge}]
            set times [dict create end $end off $off hold [expr {$off + $hold}] \
                stop [expr {$off + $hold + $lead}]]
        }
        default {
            fail "unknown study $study"
        }
    }
    set values [dict create lsb [format %.6g [lsb]] \
        high [format %.6g [expr {$vcm + $swing / 2.0}]] \
        low [format %.6g [expr {$vcm - $swing / 2.0}]]]
    dict for {key time} $times {
        dict set values $key [format %.6g $time]
    }
    return $values
}

proc sampling::write_deck {dir side deck} {
    file mkdir $dir
    foreach {name text} [list side.sp $side run.sp $deck] {
        set handle [open [file join $dir $name] w]
        puts -nonewline $handle $text
        close $handle
    }
}

# runs and results

proc sampling::start_run {dir} {
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the path"
    }
    return [open "|sh -c {cd [list $dir] && exec ngspice -b run.sp 2>&1}" r]
}

proc sampling::finish_run {dir pipe} {
    set output [read $pipe]
    set status [catch {close $pipe} message]
    set handle [open [file join $dir run.log] w]
    puts -nonewline $handle $output
    close $handle
    check_log $output
    if {$status} {
        fail "ngspice failed: $message"
    }
    return $output
}

proc sampling::check_log {output} {
    if {[regexp -nocase -line {^.*\merror\M.*$} $output line]} {
        fail "ngspice: [string trim $line]"
    }
}

proc sampling::values {output names} {
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=(.*)$" $output -> text]} {
            fail "no value printed for $name"
        }
        dict set result $name [number [string trim $text] "printed $name"]
    }
    return $result
}

proc sampling::table {corners results} {
    set lines [list [format "%-7s %5s %6s %-5s  %14s %14s %16s" \
        corner vdd temp mim "0 to 63 (LSB)" "63 to 0 (LSB)" "gain error (%)"]]
    foreach corner $corners {
        lassign $corner name process vdd temperature mim
        set row [format "%-7s %5.2f %6s %-5s " $name $vdd $temperature $mim]
        foreach {key width format} {step_up_lsb 14 %+.3f step_down_lsb 14 %+.3f gain_error_pct 16 %+.3f} {
            if {[dict exists $results $name $key]} {
                append row [format " %${width}s" [format $format [dict get $results $name $key]]]
            } else {
                append row [format " %${width}s" missing]
            }
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# settling outside the limit is reported, not raised, because this is a study
proc sampling::verdicts {corners results limit} {
    set lines {}
    foreach corner $corners {
        set name [lindex $corner 0]
        foreach key {step_up_lsb step_down_lsb} {
            if {[dict exists $results $name $key] && abs([dict get $results $name $key]) > $limit} {
                lappend lines [format "%s %s %+.3f LSB is outside %.2f LSB" \
                    $name $key [dict get $results $name $key] $limit]
            }
        }
    }
    return $lines
}

proc sampling::main {arguments} {
    variable root
    variable here
    variable corners
    variable studies
    variable jobs
    variable edge
    variable units
    variable settling_limit
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    foreach {option value} $arguments {
        switch -- $option {
            -edge {
                set edge [number $value "edge"]
                if {$edge <= 0.0} {
                    fail "edge is not a positive time ($value)"
                }
            }
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "jobs is not a positive count ($value)"
                }
                set jobs $value
            }
            -pdk-root { set pdk_root $value }
            default { fail "unknown option $option" }
        }
    }
    if {$pdk_root eq ""} {
        fail "PDK_ROOT is not set"
    }

    set sizes_path [file join $root build sizes.tcl]
    set report_path [file join $root build sizing report.txt]
    foreach path [list $sizes_path $report_path] {
        if {![file exists $path]} {
            fail "$path is missing, run tclsh sizing/size.tcl -check 1"
        }
    }
    set sizes [read_sizes [read_text $sizes_path]]
    set parasitic [read_parasitic [read_text $report_path]]

    # decks
    set side_template [read_text [file join $here side.sp]]
    set queue {}
    foreach corner $corners {
        set side [fill $side_template [side_values $corner $sizes $parasitic $pdk_root]]
        dict for {study names} $studies {
            set dir [file join $root build study ${study}_[lindex $corner 0]]
            set deck [fill [read_text [file join $here $study.sp]] [study_values $study]]
            write_deck $dir $side $deck
            lappend queue [list [lindex $corner 0] $dir $names]
        }
    }

    # runs, a fixed number at a time
    set results [dict create]
    set failures {}
    set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set run [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lappend running [list {*}$run [start_run [lindex $run 1]]]
        }
        lassign [lindex $running 0] name dir names pipe
        set running [lrange $running 1 end]
        if {[catch {values [finish_run $dir $pipe] $names} found]} {
            lappend failures "[file tail $dir]: $found"
            continue
        }
        dict for {key value} $found {
            dict set results $name $key $value
        }
    }

    puts [format "sampling gate nfet_01v8_lvt %s/%s pfet_01v8_lvt %s/%s um, %d C0 of %s um, %.1f fF added, edges %.0f ps" \
        [dict get $sizes gate.wn] [dict get $sizes gate.ln] [dict get $sizes gate.wp] \
        [dict get $sizes gate.lp] $units [dict get $sizes unit.side] [expr {$parasitic * 1e15}] \
        [expr {$edge * 1e12}]]
    puts [table $corners $results]
    foreach line [verdicts $corners $results $settling_limit] {
        puts $line
    }
    if {[llength $failures]} {
        fail [join $failures \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sampling::main $argv} message]} {
        puts stderr "sampling.tcl: $message"
        exit 1
    }
}
