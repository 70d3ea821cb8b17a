#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]

# known misses: test name, then the reason
set misses [dict create]
set path [file join $here misses]
if {[file exists $path]} {
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "tests/misses: unparsed line: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $handle
}

set passed 0
set failed 0
set listed 0
set broken 0
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output options]} {
        set output [dict get $options -errorinfo]
    }
    puts $output
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total pass skip fail]} {
        puts stderr "$name: no summary line, counted as failed"
        incr broken
        continue
    }
    if {$skip > 0} {
        puts stderr "$name: $skip tests skipped, counted as failed"
        incr broken $skip
    }
    incr passed $pass
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $misses $test]} {
            puts "known miss: $test ([dict get $misses $test])"
            incr listed
        } else {
            incr failed
        }
    }
    if {$fail != [llength [regexp -all -inline -line {^==== \S+ FAILED$} $output]]} {
        puts stderr "$name: failure count and failure lines disagree"
        incr broken
    }
}

puts "known misses: $listed"
puts "$passed passed, [expr {$failed + $broken}] failed"
exit [expr {$failed + $broken > 0}]
