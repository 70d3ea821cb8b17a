#!/usr/bin/env tclsh
# Stands in for LVS on cells without devices, which signoff's lvs refuses:
# the extracted subcircuit must have the schematic's ports and no device.

namespace eval match {}

proc match::read_subckt {path cell} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set ports ""
    set devices {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "+"} {
            error "$path: continued line inside $cell: $line"
        }
        if {[string index $first 0] eq "."} {
            error "$path: unexpected statement inside $cell: $line"
        }
        lappend devices $line
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    return [list $ports $devices]
}

proc match::compare {cell schematic extracted} {
    lassign [read_subckt $schematic $cell] ports devices
    lassign [read_subckt $extracted $cell] layout_ports layout_devices
    set problems {}
    if {[lsort $ports] ne [lsort $layout_ports]} {
        lappend problems "ports differ: schematic {$ports}, layout {$layout_ports}"
    }
    if {[llength $devices]} {
        lappend problems "the schematic holds [llength $devices] devices"
    }
    if {[llength $layout_devices]} {
        lappend problems "the layout holds [llength $layout_devices] devices: [lindex $layout_devices 0]"
    }
    if {[llength $problems]} {
        error "$cell: [join $problems {; }]"
    }
    return "$cell: ports {$ports} match, no devices on either side"
}

proc match::extract {cell gds dir} {
    if {![file readable $gds]} {
        error "$gds cannot be read"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the path"
    }
    file delete -force $dir
    file mkdir $dir
    set gds [file normalize $gds]
    set dir [file normalize $dir]
    set script [file join $dir extract.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "gds read $gds" "load $cell" "select top cell" \
        "extract path $dir" "extract all" "ext2spice lvs" \
        "ext2spice -p $dir -o $dir/$cell.spice" "quit -noprompt"] \n]
    close $handle
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > [file join $dir magic.log] 2>@1
    set netlist [file join $dir $cell.spice]
    if {![file exists $netlist]} {
        error "magic wrote no netlist for $cell, see [file join $dir magic.log]"
    }
    return $netlist
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/match_deviceless.tcl CELL"
        exit 2
    }
    set cell [lindex $argv 0]
    if {[catch {
        set extracted [match::extract $cell build/gds/$cell.gds build/match/$cell]
        puts [match::compare $cell netlist/$cell.spice $extracted]
    } message]} {
        puts stderr "match: $message"
        exit 1
    }
}
