package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $root layout comparator.tcl]

set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set scratch [file join $root build tests comparator_layout]
file delete -force $scratch
file mkdir $scratch

set geometry [comparator::geometry]
set plan [comparator::plan]
set symmetric_rows {load switch}
set latch [dict get $geometry latch]
set crossing [comparator::latch_crossing [dict get $latch frame]]

proc um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc mirrored {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

proc mirror_island {island} {
    set count [llength [dict get $island gates]]
    dict set island columns [lmap net [lreverse [dict get $island columns]] {comparator::partner $net}]
    dict set island gates [lmap net [lreverse [dict get $island gates]] {comparator::partner $net}]
    dict set island dummies [lsort -integer [lmap index [dict get $island dummies] {expr {$count - 1 - $index}}]]
    dict set island x [expr {-[dict get $island x] - [comparator::island_width $island]}]
    return $island
}

# the built comparator with layers erased in boxes (nm)
proc damaged {name cuts} {
    set out [file join $::scratch $name.gds]
    set lines [list "gds read [file join $::root build gds comparator.gds]" "load comparator"]
    foreach {box layers} $cuts {
        lappend lines "box values [join [lmap value $box {um $value}] { }]" "erase $layers"
    }
    lappend lines "gds write $out" "quit -noprompt"
    set script [file join $::scratch $name.tcl]
    set handle [open $script w]
    puts $handle [join $lines \n]
    close $handle
    exec {*}$::magic $script < /dev/null > [file join $::scratch $name.log] 2>@1
    return $out
}

# the check's own lines and whether it passed
proc check {gds} {
    set ::env(CHECK_LAYOUT) comparator=$gds
    set status [catch {exec {*}$::magic [file join $::root layout check_layout.tcl] < /dev/null 2>@1} output]
    unset ::env(CHECK_LAYOUT)
    set lines [lsearch -all -inline -regexp [split $output \n] {^(check-layout|comparator):}]
    return [list [expr {$status ? "fail" : "pass"}] {*}$lines]
}

proc planned {where} {
    foreach dummy [dict get $::plan dummies] {
        if {[dict get $dummy where] eq $where} {
            return $dummy
        }
    }
    error "no dummy at $where"
}

# metal2 lines of the latch block with a net of a mirrored pair
proc pair_lines {shapes} {
    set lines {}
    foreach shape $shapes {
        lassign $shape net layer
        if {$layer eq "metal2" && [comparator::partner $net] ne $net} {
            lappend lines $shape
        }
    }
    return $lines
}

# symmetry of the preamplifier rows

test symmetry-1 {each island of a symmetric row mirrors onto its partner or onto itself} {
    set odd {}
    foreach name $symmetric_rows {
        set islands [dict get $geometry rows $name islands]
        foreach island $islands {
            if {[mirror_island $island] ni $islands} {
                lappend odd "$name [dict get $island x]"
            }
        }
    }
    set odd
} {}

# Partners whose lines overlap, as on the interleaved equaliser, take
# adjacent levels; every other pair shares its level.
proc mirror_lines {} {
    set odd {}
    set stacked {}
    foreach name $::symmetric_rows {
        set tracks [dict get $::geometry rows $name tracks]
        foreach track $tracks {
            set found 0
            foreach other $tracks {
                if {[dict get $other net] eq [comparator::partner [dict get $track net]]
                        && [dict get $other side] eq [dict get $track side]
                        && [dict get $other lo] == -[dict get $track hi]
                        && [dict get $other hi] == -[dict get $track lo]} {
                    set levels [expr {abs([dict get $other level] - [dict get $track level])}]
                    set overlap [expr {[dict get $other lo] < [dict get $track hi] && [dict get $track lo] < [dict get $other hi]}]
                    if {$levels == 0 || ($levels == 1 && $overlap && [dict get $other net] ne [dict get $track net])} {
                        set found 1
                    }
                    if {$levels == 1 && $found} {
                        lappend stacked "$name [dict get $track net]"
                    }
                }
            }
            if {!$found} {
                lappend odd "$name [dict get $track net] [dict get $track side]"
            }
        }
    }
    return [list $odd [lsort $stacked]]
}

test symmetry-2 {each line of a symmetric row has a mirror image on the partner net} {
    lindex [mirror_lines] 0
} {}

test symmetry-4 {only the equaliser's da and db lines take adjacent levels} {
    lindex [mirror_lines] 1
} {{switch da} {switch db}}

test symmetry-3 {the risers of a pair lie at mirrored x} {
    set xs [dict create]
    foreach riser [dict get $geometry risers] {
        dict lappend xs [dict get $riser net] [dict get $riser x]
    }
    set pairs {}
    foreach {a b} $comparator::partners {
        if {![dict exists $xs $a] && ![dict exists $xs $b]} continue
        if {![dict exists $xs $a] || ![dict exists $xs $b] || [dict get $xs $a] != -[dict get $xs $b]} {
            lappend pairs "$a odd"
        } else {
            lappend pairs $a
        }
    }
    set pairs
} {da outp}

# symmetry of the latch

test latch-1 {every latch shape but the crossing has a mirror image on the partner net} {
    set shapes [dict get $latch shapes]
    set odd {}
    foreach shape $shapes {
        if {$shape in $crossing} continue
        if {[comparator::mirrored $shape] ni $shapes} {
            lappend odd $shape
        }
    }
    set odd
} {}

test latch-2 {the A and B lines of each pair are mirror images, the crossing one track apart} {
    set lines [pair_lines [dict get $latch shapes]]
    set pitch $comparator::track_pitch
    set found {}
    foreach line $lines {
        lassign [comparator::mirrored $line] net layer x1 y1 x2 y2
        if {[list $net $layer $x1 $y1 $x2 $y2] in $lines} {
            lappend found same
        } elseif {[list $net $layer $x1 [expr {$y1 - $pitch}] $x2 [expr {$y2 - $pitch}]] in $lines} {
            lappend found "[lindex $line 0] one track above"
        } elseif {[list $net $layer $x1 [expr {$y1 + $pitch}] $x2 [expr {$y2 + $pitch}]] in $lines} {
            lappend found "[lindex $line 0] one track below"
        } else {
            lappend found "[lindex $line 0] odd"
        }
    }
    lsort -unique $found
} {{la one track above} {lb one track below} same}

test latch-3 {the lines of each pair have equal lengths} {
    set lengths [dict create]
    foreach line [pair_lines [dict get $latch shapes]] {
        lassign $line net layer x1 y1 x2 y2
        dict lappend lengths $net [expr {$x2 - $x1}]
    }
    set odd {}
    dict for {net values} $lengths {
        if {[lsort -integer $values] ne [lsort -integer [dict get $lengths [comparator::partner $net]]]} {
            lappend odd $net
        }
    }
    set odd
} {}

test latch-4 {only la and lb cross the axis} {
    set crossing_nets {}
    foreach shape [dict get $latch shapes] {
        lassign $shape net layer x1 y1 x2 y2
        if {$x1 < 0 && $x2 > 0 && [comparator::partner $net] ne $net} {
            lappend crossing_nets $net
        }
    }
    lsort -unique $crossing_nets
} {la lb}

# plan

test plan-1 {every planned dummy has a mirror image} {
    set odd {}
    set rects [lmap dummy [dict get $plan dummies] {dict get $dummy rect}]
    foreach dummy [dict get $plan dummies] {
        if {[mirrored [dict get $dummy rect]] ni $rects} {
            lappend odd [dict get $dummy where]
        }
    }
    set odd
} {}

test plan-2 {both ends of every finger row of the cell hold a dummy} {
    set missing {}
    foreach name {tail load latch} {
        foreach side {left right} {
            if {[catch {planned "$name row $side end"}]} {
                lappend missing "$name $side"
            }
        }
    }
    set missing
} {}

test plan-3 {the latch pair's dummies are lvt} {
    list [dict get [planned "latch row left end"] layer] [dict get [planned "latch row right end"] layer]
} {pmoslvt pmoslvt}

test plan-4 {rings of the cell and of its instances} {
    lmap ring [dict get $plan rings] {dict get $ring layers}
} {{psubdiff psubdiffcont} {nsubdiff nsubdiffcont} {psubdiff psubdiffcont} {psubdiff psubdiffcont} {nsubdiff nsubdiffcont}}

test risers-1 {a riser over another net's riser is refused} -body {
    set riser [lindex [dict get $geometry risers] 0]
    dict set riser net probe
    set crowded $geometry
    dict lappend crowded risers $riser
    comparator::check_risers $crowded
} -returnCodes error -match glob -result {risers of s and probe meet near x * um}

# built layout

test built-1 {the built comparator passes} {
    check [file join $root build gds comparator.gds]
} {pass {comparator: 20 dummies and 5 rings as planned} {check-layout: 1 of 1 cells pass}}

test built-2 {latch dummy removed} {
    check [damaged latch_dummy [list [dict get [planned "latch row left end"] rect] pmoslvt,poly]]
} {fail {comparator: dummy missing at latch row left end (nothing drawn)} {check-layout: 0 of 1 cells pass}}

test built-3 {gap in the substrate ring} -body {
    set ring [lindex [dict get $plan rings] 0]
    lassign [dict get $ring outer] x1 y1
    lassign [dict get $ring inner] inner_x1 - - inner_y2
    set middle [expr {($y1 + $inner_y2) / 2 / 5 * 5}]
    check [damaged ring_gap [list [list [expr {$x1 - 100}] [expr {$middle - 250}] \
        [expr {$inner_x1 + 100}] [expr {$middle + 250}]] psubdiff,psubdiffcont]]
} -match glob -result {fail {comparator: guard ring open near * um} {check-layout: 0 of 1 cells pass}}

cleanupTests
