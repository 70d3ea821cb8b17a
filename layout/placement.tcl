namespace eval placement {
    variable groups {16a 8 16b 8 8a 4 8b 4 4a 2 4b 2 2a 1 2b 1 1 1 term 1}
    variable sides {p n}
}

proc placement::fail {message} {
    return -code error -errorcode PLACEMENT $message
}

# sites are keyed "column row" from the lower left corner
proc placement::read {path} {
    variable groups
    if {![file readable $path]} {
        fail "placement $path cannot be read"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend lines [regexp -all -inline {\S+} $line]
    }
    if {[llength $lines] == 0} {
        fail "$path holds no sites"
    }
    set columns [llength [lindex $lines 0]]
    set rows [llength $lines]
    set names [dict keys $groups]
    set sites [dict create]
    set row [expr {$rows - 1}]
    foreach words $lines {
        if {[llength $words] != $columns} {
            fail "$path: row [expr {$rows - $row}] has [llength $words] sites, the first has $columns"
        }
        set column 0
        foreach word $words {
            if {$word ne "d" && !([regexp {^([pn])(.+)$} $word -> side group] && $group in $names)} {
                fail "$path: unknown site $word in row [expr {$rows - $row}]"
            }
            dict set sites [list $column $row] $word
            incr column
        }
        incr row -1
    }
    return [dict create columns $columns rows $rows sites $sites]
}

proc placement::members {map name} {
    set found {}
    dict for {site word} [dict get $map sites] {
        if {$word eq $name} {
            lappend found $site
        }
    }
    return [lsort -index 1 -integer [lsort -index 0 -integer $found]]
}

proc placement::centre {map} {
    return [list [expr {([dict get $map columns] - 1) / 2.0}] [expr {([dict get $map rows] - 1) / 2.0}]]
}

proc placement::centroid {sites} {
    if {[llength $sites] == 0} {
        fail "centroid of no sites"
    }
    set x 0.0
    set y 0.0
    foreach site $sites {
        set x [expr {$x + [lindex $site 0]}]
        set y [expr {$y + [lindex $site 1]}]
    }
    return [list [expr {$x / [llength $sites]}] [expr {$y / [llength $sites]}]]
}

# offset of a centroid from the array centre, in unit pitches
proc placement::offset {map sites} {
    lassign [centroid $sites] x y
    lassign [centre $map] cx cy
    return [list [expr {$x - $cx}] [expr {$y - $cy}]]
}

proc placement::group_names {} {
    variable groups
    variable sides
    set names {}
    foreach side $sides {
        foreach group [dict keys $groups] {
            lappend names $side$group
        }
    }
    return $names
}

proc placement::units {name} {
    variable groups
    return [dict get $groups [string range $name 1 end]]
}

proc placement::count_problems {map} {
    set problems {}
    foreach name [group_names] {
        set found [llength [members $map $name]]
        if {$found != [units $name]} {
            lappend problems "$name has $found units, not [units $name]"
        }
    }
    return $problems
}

proc placement::ring_problems {map} {
    set columns [dict get $map columns]
    set rows [dict get $map rows]
    set problems {}
    dict for {site word} [dict get $map sites] {
        lassign $site column row
        set edge [expr {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1}]
        if {$edge && $word ne "d"} {
            lappend problems "ring site $column $row holds $word, not a dummy"
        } elseif {!$edge && $word eq "d"} {
            lappend problems "core site $column $row holds a dummy"
        }
    }
    return $problems
}

# per axis, within half a pitch of the array centre
proc placement::centroid_problems {map names} {
    set problems {}
    foreach name $names {
        set sites [members $map $name]
        if {[llength $sites] == 0} {
            lappend problems "$name has no units"
            continue
        }
        lassign [offset $map $sites] dx dy
        if {abs($dx) > 0.5 + 1e-9 || abs($dy) > 0.5 + 1e-9} {
            lappend problems [format "%s centroid is %+.3f, %+.3f pitches from the centre" $name $dx $dy]
        }
    }
    return $problems
}

proc placement::side_sites {map side} {
    set found {}
    dict for {site word} [dict get $map sites] {
        if {$word ne "d" && [string index $word 0] eq $side} {
            lappend found $site
        }
    }
    return $found
}

# a linear gradient moves both sides alike when their centroids coincide
proc placement::interleave_problems {map} {
    set problems {}
    foreach side {p n} {
        set sites [side_sites $map $side]
        if {[llength $sites] == 0} {
            lappend problems "side $side has no units"
            continue
        }
        lassign [offset $map $sites] dx dy
        if {abs($dx) > 1e-9 || abs($dy) > 1e-9} {
            lappend problems [format "side %s centroid is %+.3f, %+.3f pitches from the centre" $side $dx $dy]
        }
    }
    return $problems
}

# The routing relies on each core column holding one side, and on the n side
# being the p side turned by 180 degrees about the centre.
proc placement::symmetry_problems {map} {
    set columns [dict get $map columns]
    set rows [dict get $map rows]
    set sites [dict get $map sites]
    set problems {}
    dict for {site word} $sites {
        lassign $site column row
        set image [dict get $sites [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]]]
        set wanted $word
        if {$word ne "d"} {
            set wanted [string map {p n n p} [string index $word 0]][string range $word 1 end]
        }
        if {$image ne $wanted} {
            lappend problems "site $column $row holds $word, its turned image holds $image"
        }
    }
    for {set column 1} {$column < $columns - 1} {incr column} {
        set seen {}
        for {set row 1} {$row < $rows - 1} {incr row} {
            set word [dict get $sites [list $column $row]]
            if {$word ne "d" && [string index $word 0] ni $seen} {
                lappend seen [string index $word 0]
            }
        }
        if {[llength $seen] != 1} {
            lappend problems "core column $column holds sides {$seen}"
        }
    }
    return $problems
}

proc placement::problems {map} {
    return [concat [count_problems $map] [ring_problems $map] [interleave_problems $map] \
        [symmetry_problems $map] [centroid_problems $map [group_names]]]
}
