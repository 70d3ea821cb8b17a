#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt {vdd 1.8 temp 27} ss {vdd 1.62 temp 125} ff {vdd 1.98 temp -40}}
    variable netlists {netlist/comparator.spice netlist/pair_cc.spice netlist/mirror_p.spice}
    variable includes {benches/sar_logic.spice}
    variable minutes 30
    variable usage "usage: tclsh benches/run.tcl ?-corner tt|ss|ff? ?-vdd V? ?-seed N? ?-netlist path ...? BENCH.sp"
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # the start-up file that signoff gives ngspice
    variable init {
        "set num_threads=1"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
    }

    # ngspice goes on after these, with results that mean nothing
    variable failures {
        {^\s*(error|fatal)\M}
        {error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {timestep too small}
        {no such command}
        {no such vector}
        {is not a valid .* line, ignored}
        {^\s*undefined parameter}
        {unable to open input file}
        {^\s*too (few|many) parameters for subcircuit}
        {^warning from checkvalid}
        {^warning: (upper|lower) limit}
        {^warning : ic on non-existent node}
        {\mfailed!}
        {=\s*failed\s*$}
    }
}

proc bench::fail {message} {
    return -code error -errorcode BENCH $message
}

proc bench::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc bench::pdk_root {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

proc bench::options {arguments} {
    variable corners
    variable netlists
    variable root
    variable usage
    set options [dict create corner tt vdd "" seed "" netlists {}]
    if {[llength $arguments] % 2 != 1} {
        fail $usage
    }
    foreach {option value} [lrange $arguments 0 end-1] {
        switch -- $option {
            -corner { dict set options corner $value }
            -vdd { dict set options vdd $value }
            -seed { dict set options seed $value }
            -netlist { dict lappend options netlists [file normalize $value] }
            default { fail "unknown option $option; $usage" }
        }
    }
    dict set options bench [file normalize [lindex $arguments end]]

    set corner [dict get $options corner]
    if {![dict exists $corners $corner]} {
        fail "corner $corner is not tt, ss or ff"
    }
    set vdd [dict get $options vdd]
    if {$vdd eq ""} {
        dict set options vdd [dict get $corners $corner vdd]
    } elseif {![regexp {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)$} $vdd] || $vdd <= 0.0} {
        fail "supply $vdd is not a voltage in volts"
    }
    set seed [dict get $options seed]
    if {$seed ne "" && (![regexp {^[0-9]+$} $seed] || $seed < 1 || $seed > 2147483647)} {
        fail "seed $seed is not a whole number from 1"
    }
    if {[llength [dict get $options netlists]] == 0} {
        dict set options netlists [lmap path $netlists {file join $root $path}]
    }
    return $options
}

# title, models, corner and cells, then the bench
proc bench::deck {text options} {
    variable corners
    variable includes
    variable root
    set corner [dict get $options corner]
    set seed [dict get $options seed]
    set lines [split $text \n]
    set library [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        fail "model library $library cannot be read"
    }

    set deck [list [lindex $lines 0]]
    if {$seed eq ""} {
        lappend deck ".lib $library $corner"
    } else {
        # ngspice seeds again at every reset, so the sample is kept across
        # alterparam and reset, as signoff keeps it
        lappend deck ".lib $library ${corner}_mm" ".option seed=$seed"
    }
    lappend deck ".temp [dict get $corners $corner temp]" ".param vdd=[dict get $options vdd]"

    # what the sign-off configuration includes in every run
    foreach name $includes {
        set path [file join $root $name]
        if {![file isfile $path] || ![file readable $path]} {
            fail "include $path cannot be read"
        }
        lappend deck ".include $path"
    }
    foreach path [dict get $options netlists] {
        if {![file isfile $path] || ![file readable $path]} {
            fail "netlist $path cannot be read"
        }
        lappend deck ".include $path"
    }
    lappend deck {*}[lrange $lines 1 end]
    return [join $deck \n]
}

# figures: print and echo in .control, and .meas
proc bench::figures {text} {
    set names {}
    set control 0
    foreach line [split $text \n] {
        set line [string trim $line]
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".control"} {
            set control 1
            continue
        }
        if {$word eq ".endc"} {
            set control 0
            continue
        }
        if {!$control && [regexp -nocase {^\.meas(?:ure)?\s+\w+\s+([a-z_]\w*)} $line -> name]} {
            lappend names [string tolower $name]
        }
        if {!$control} continue
        if {$word eq "print"} {
            foreach name [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[regexp -nocase {^[a-z_]\w*$} $name] && [string tolower $name] ni {col line}} {
                    lappend names [string tolower $name]
                }
            }
        }
        if {[regexp -nocase {^echo\s+"?([a-z_]\w*)\s*=} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return [lsort -unique $names]
}

proc bench::problems {text} {
    variable failures
    set found {}
    foreach line [split $text \n] {
        foreach pattern $failures {
            if {[regexp -nocase $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# figure values in the order printed
proc bench::values {text names} {
    variable number
    set values {}
    set seen {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(?:(?:const|[a-z]+[0-9]+)\.)?([a-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {$name ni $names} continue
        if {![regexp $number $value] || [catch {expr {double($value)}} real] || abs($real) > 1e300} {
            fail "unparsed figure line: [string trim $line]"
        }
        lappend values $name $value
        lappend seen $name
    }
    set missing {}
    foreach name $names {
        if {$name ni $seen} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        fail "no value printed for [join $missing {, }]"
    }
    return $values
}

proc bench::run_folder {bench options} {
    variable root
    set name [file rootname [file tail $bench]]-[dict get $options corner]
    if {[dict get $options seed] ne ""} {
        append name -[dict get $options seed]
    }
    append name -[clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]
    set folder [file join $root build bench $name]
    for {set count 2} {[file exists $folder]} {incr count} {
        set folder [file join $root build bench $name-$count]
    }
    file mkdir $folder
    return $folder
}

proc bench::simulate {folder} {
    variable init
    variable minutes
    foreach tool {ngspice timeout stdbuf} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the path"
        }
    }
    write_text [file join $folder .spiceinit] [join $init \n]\n
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {
        exec timeout --kill-after=10 [expr {$minutes * 60}] stdbuf -oL ngspice -b deck.sp >& run.log
    } message options]
    cd $here
    set log [file join $folder run.log]
    set text [expr {[file readable $log] ? [read_text $log log] : ""}]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            && [lindex [dict get $options -errorcode] end] == 124} {
        fail "ngspice timed out after $minutes minutes, see $log"
    }
    set problems [problems $text]
    if {$status && [llength $problems] == 0} {
        fail "ngspice failed ($message), see $log"
    }
    if {[llength $problems]} {
        fail "ngspice: [join [lrange $problems 0 2] {; }], see $log"
    }
    return $text
}

proc bench::main {arguments} {
    set options [options $arguments]
    set bench [dict get $options bench]
    set text [read_text $bench bench]
    set names [figures $text]
    if {[llength $names] == 0} {
        fail "bench $bench prints no figure"
    }
    set deck [deck $text $options]
    set folder [run_folder $bench $options]
    write_text [file join $folder deck.sp] $deck
    set values [values [simulate $folder] $names]
    foreach {name value} $values {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $argv} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
}
