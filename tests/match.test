package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout match_deviceless.tcl]
set cases [file join $here cases match]

proc case {name} {
    return [file join $::cases $name.spice]
}

test match-1 {equal ports and no devices} {
    match::compare guard_ring [case schematic] [case extracted]
} {guard_ring: ports {vss} match, no devices on either side}

test match-2 {a device in the layout} -body {
    match::compare guard_ring [case schematic] [case extracted_device]
} -returnCodes error -match glob -result {guard_ring: the layout holds 1 devices: X0 *}

test match-3 {a device in the schematic} -body {
    match::compare guard_ring [case extracted_device] [case extracted]
} -returnCodes error -result {guard_ring: the schematic holds 1 devices}

test match-4 {ports differ} -body {
    match::compare guard_ring [case schematic] [case extracted_ports]
} -returnCodes error -result {guard_ring: ports differ: schematic {vss}, layout {vdd}}

test match-5 {ports differ, other order} -body {
    match::compare guard_ring [case extracted_ports] [case schematic]
} -returnCodes error -result {guard_ring: ports differ: schematic {vdd}, layout {vss}}

test match-6 {subcircuit without its end} -body {
    match::compare guard_ring [case schematic] [case extracted_open]
} -returnCodes error -match glob -result {*subcircuit guard_ring has no .ends}

test match-7 {subcircuit missing} -body {
    match::compare guard_ring [case schematic] [case extracted_other]
} -returnCodes error -match glob -result {*no subcircuit guard_ring}

test match-8 {missing file} -body {
    match::compare guard_ring [case schematic] [case nonexistent]
} -returnCodes error -match glob -result {*nonexistent.spice cannot be read}

test match-9 {the built guard ring against its netlist} -body {
    set dir [file join $root build match guard_ring]
    set extracted [match::extract guard_ring [file join $root build gds guard_ring.gds] $dir]
    match::compare guard_ring [file join $root netlist guard_ring.spice] $extracted
} -result {guard_ring: ports {vss} match, no devices on either side}

test match-10 {missing layout} -body {
    match::extract guard_ring [file join $root build gds nonexistent.gds] [makeDirectory missing]
} -returnCodes error -match glob -result {*nonexistent.gds cannot be read}

cleanupTests
