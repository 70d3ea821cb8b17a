source [file join [file dirname [info script]] guard_ring.tcl]
source [file join [file dirname [info script]] pair_cc.tcl]
source [file join [file dirname [info script]] mirror_p.tcl]

namespace eval comparator {
    # fixed geometry in nm
    variable diffusion 420
    variable contact 170
    variable endcap 150
    variable strap 260
    variable pad 330
    variable pad_gap 250
    variable short_length 150
    variable line_width 300
    variable line_pitch 600
    variable line_end 200
    variable line_space 300
    variable partner_space 150
    variable line_margin 300
    variable diffusion_gap 450
    variable island_gap 600
    variable riser_width 400
    variable riser_pitch 800
    variable instance_gap 600
    variable ring_gap 500
    variable ring_width 600
    variable well_enclosure 180
    variable well_gap 800

    # the latch block packs its islands closer
    variable latch_column 290
    # centre distance of two via1 that do not meet
    variable via_reach 430
    variable latch_space 270
    variable pad_clearance 400
    variable track_width 260
    variable track_pitch 500
    variable track_clearance 300

    # Taps take a single contact every tap_step, which keeps the resistance
    # extraction of vdd and vss small.
    variable tap_step 2500

    # poly contact to diffusion, 0.19 um, and a grid step; the bars over the
    # pfets keep their contacts 0.445 um away, and the poly spacing from the
    # ends of the cross pair's dummy fingers
    variable contact_space 195
    variable bar_gap 370

    # A side nets and their B side partners
    variable partners {xa xb la lb da db ba bb outp outn}
    variable ports {inp inn clkc outp outn ibias vdd vss}
}

proc comparator::read_sizes {} {
    variable short_length
    set names {tail.wf tail.l tail.fingers bias.fingers load.wf load.l load.fingers
        equal.wf equal.l equal.fingers clock.wp clock.wn delay.wp delay.wn delay.l nor.wp nor.wn
        ltail.wf ltail.l ltail.fingers latch.wf latch.l latch.fingers
        cross.w cross.l regen.w regen.l reset.w buffer.wp buffer.wn drive.wp drive.wn}
    set sizes [dict create]
    foreach name $names value [guard_ring::sizes $names] {
        if {[string match *.fingers $name]} {
            if {![string is integer -strict $value] || $value < 1} {
                error "sizes($name) must be a positive integer, not $value"
            }
            dict set sizes $name $value
            continue
        }
        set length [guard_ring::nm $value]
        if {[string match *.l $name] && $length < $short_length} {
            error "sizes($name) is $value um, under the 0.15 um minimum"
        }
        if {![string match *.l $name] && $length < 420} {
            error "sizes($name) is $value um, under the 0.42 um minimum width"
        }
        dict set sizes $name $length
    }
    foreach {name step} {tail.fingers 2 latch.fingers 2 load.fingers 4} {
        if {[dict get $sizes $name] % $step != 0} {
            error "sizes($name) is [dict get $sizes $name], the row needs a multiple of $step"
        }
    }
    if {[dict get $sizes latch.l] < 350} {
        error "sizes(latch.l) is under the 0.35 um minimum of the lvt pfet"
    }

    # Each side of the latch block draws the cross pair, the regeneration
    # pair and its half of the tail as two fingers, and half the clock
    # inverter. The NOR's pull-up is two fingers as well.
    foreach name {cross.w regen.w ltail.wf clock.wp clock.wn nor.wp} {
        set width [dict get $sizes $name]
        if {$width % 10 != 0 || $width < 840} {
            error "sizes($name) is [expr {$width / 1000.0}] um, which makes no two fingers of at least 0.42 um"
        }
    }
    if {[dict get $sizes ltail.fingers] != 2 || [dict get $sizes ltail.l] != $short_length} {
        error "the latch tail must be two fingers of 0.15 um, as they run on into the reset switches"
    }
    if {[dict get $sizes cross.l] != [dict get $sizes regen.l]} {
        error "sizes(cross.l) and sizes(regen.l) differ, but the cross pairs share their gate fingers"
    }
    return $sizes
}

# islands

# Finger g lies between columns g and g + 1, and the columns hold the nets of
# the diffusion from left to right.
proc comparator::island {kind width length columns gates {dummies {}}} {
    if {[llength $columns] != [llength $gates] + 1} {
        error "island with [llength $gates] fingers needs [expr {[llength $gates] + 1}] columns: $columns"
    }
    return [dict create kind $kind width $width length $length columns $columns gates $gates \
        dummies $dummies x 0]
}

# two-finger units, a dummy at each end
proc comparator::unit_island {kind width length outer source dummy_gate unit_gates drains} {
    set columns [list $outer $source]
    set gates [list $dummy_gate]
    foreach drain $drains gate $unit_gates {
        lappend columns $drain $source
        lappend gates $gate $gate
    }
    lappend columns $outer
    lappend gates $dummy_gate
    return [island $kind $width $length $columns $gates [list 0 [expr {[llength $gates] - 1}]]]
}

proc comparator::pitch {island} {
    variable diffusion
    return [expr {[dict get $island length] + $diffusion}]
}

proc comparator::island_width {island} {
    variable diffusion
    return [expr {[llength [dict get $island gates]] * [pitch $island] + $diffusion}]
}

proc comparator::column_x {island column} {
    variable diffusion
    return [expr {[dict get $island x] + $diffusion / 2 + $column * [pitch $island]}]
}

proc comparator::channel {island gate} {
    variable diffusion
    set left [expr {[dict get $island x] + $diffusion + $gate * [pitch $island]}]
    return [list $left [expr {$left + [dict get $island length]}]]
}

proc comparator::gate_x {island gate} {
    lassign [channel $island $gate] left
    return [expr {$left + [dict get $island length] / 10 * 5}]
}

proc comparator::partner {net} {
    variable partners
    set index [lsearch -exact $partners $net]
    if {$index < 0} {
        return $net
    }
    return [lindex $partners [expr {$index ^ 1}]]
}

proc comparator::centred {island} {
    dict set island x [expr {-([island_width $island] / 10 * 5)}]
    return $island
}

proc comparator::extent {islands} {
    set left {}
    set right {}
    foreach island $islands {
        lappend left [dict get $island x]
        lappend right [expr {[dict get $island x] + [island_width $island]}]
    }
    return [list [tcl::mathfunc::min {*}$left] [tcl::mathfunc::max {*}$right]]
}

# pins, tracks and rows

proc comparator::pins {row} {
    set pins {}
    foreach island [dict get $row islands] {
        foreach net [dict get $island columns] column [lsearch -all [dict get $island columns] *] {
            lappend pins [list $net below [column_x $island $column]]
        }
        foreach net [dict get $island gates] gate [lsearch -all [dict get $island gates] *] {
            lappend pins [list $net above [gate_x $island $gate]]
        }
    }
    return $pins
}

# Nets of a single pin, such as the node inside the nor's series pfets, get
# no contact.
proc comparator::single_nets {rows joined} {
    set count [dict create]
    foreach row $rows {
        foreach pin [pins $row] {
            dict incr count [lindex $pin 0]
        }
    }
    set single {}
    dict for {net pins} $count {
        if {$pins == 1 && $net ni $joined} {
            lappend single $net
        }
    }
    return $single
}

# risers that a row's lines reach
proc comparator::reached {row risers net} {
    if {![dict exists $risers $net]} {
        return {}
    }
    set xs [dict get $risers $net]
    if {[dict get $row reach] eq "right"} {
        set xs [lmap x $xs {expr {$x > 0 ? $x : [continue]}}]
    }
    return $xs
}

# In a symmetric row a shared net's line is symmetric about the axis, and the
# lines of a mirrored pair span the union of their own and mirrored extents,
# so that both sides carry the same wire; the pair shares a level, as close
# as the metal spacing allows. Levels count from the diffusion.
proc comparator::tracks {row risers single} {
    variable line_end
    variable line_space
    variable partner_space
    set spans [dict create]
    foreach pin [pins $row] {
        lassign $pin net side x
        if {$net in $single} continue
        dict lappend spans [list $side $net] $x
    }
    dict for {key xs} $spans {
        lassign $key side net
        lappend xs {*}[reached $row $risers $net]
        dict set spans $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    if {[dict get $row symmetric]} {
        dict for {key span} $spans {
            lassign $key side net
            lassign $span lo hi
            set other [list $side [partner $net]]
            if {$other eq $key} {
                set reach [expr {max(-$lo, $hi)}]
                dict set spans $key [list [expr {-$reach}] $reach]
            } elseif {[dict exists $spans $other]} {
                lassign [dict get $spans $other] other_lo other_hi
                dict set spans $key [list [expr {min($lo, -$other_hi)}] [expr {max($hi, -$other_lo)}]]
            }
        }
    }

    set tracks {}
    foreach side {below above} {
        set order {}
        dict for {key span} $spans {
            lassign $key track_side net
            if {$track_side ne $side} continue
            lassign $span lo hi
            lappend order [list [expr {$lo - $hi}] $lo $net $hi]
        }
        set levels {}
        set placed [dict create]
        foreach entry [lsort -index 0 -integer [lsort -index 1 -integer [lsort -index 2 $order]]] {
            lassign $entry - lo net hi
            set left [expr {$lo - $line_end}]
            set right [expr {$hi + $line_end}]
            set other [partner $net]
            set level [expr {[dict exists $placed $other] ? [dict get $placed $other] : 0}]

            # Partners whose lines overlap, as on the interleaved equaliser,
            # cannot share a level and take the next free ones.
            set shared [dict exists $placed $other]
            if {$shared && $other ne $net} {
                foreach taken [lindex $levels $level] {
                    lassign $taken a b taken_net
                    if {$taken_net eq $other && $left < $b && $a < $right} {
                        set shared 0
                        set level 0
                    }
                }
            }
            while {$level < [llength $levels]} {
                set free 1
                foreach taken [lindex $levels $level] {
                    lassign $taken a b taken_net
                    set space [expr {$taken_net eq $other && $other ne $net ? $partner_space : $line_space}]
                    if {$left < $b + $space && $a < $right + $space} {
                        set free 0
                        break
                    }
                }
                if {$free} break
                if {$shared} {
                    error "row [dict get $row name]: the $side line of $net cannot take the level of $other"
                }
                incr level
            }
            if {$level == [llength $levels]} {
                lappend levels {}
            }
            lset levels $level [concat [lindex $levels $level] [list [list $left $right $net]]]
            dict set placed $net $level
            lappend tracks [dict create net $net side $side level $level lo $lo hi $hi]
        }
    }
    return $tracks
}

proc comparator::level_count {tracks side} {
    set count 0
    foreach track $tracks {
        if {[dict get $track side] eq $side} {
            set count [expr {max($count, [dict get $track level] + 1)}]
        }
    }
    return $count
}

# heights within a row band
proc comparator::row_frame {row tracks} {
    variable line_width
    variable line_pitch
    variable line_margin
    variable diffusion_gap
    variable pad
    variable pad_gap

    set below [level_count $tracks below]
    set above [level_count $tracks above]
    set diffusion_bottom $line_margin
    if {$below > 0} {
        set diffusion_bottom [expr {$line_margin + ($below - 1) * $line_pitch + $line_width / 2 + $diffusion_gap}]
    }
    set widest [tcl::mathfunc::max {*}[lmap island [dict get $row islands] {dict get $island width}]]
    set pad_bottom [expr {$diffusion_bottom + $widest + $pad_gap}]
    set first_above [expr {$pad_bottom + $pad + $diffusion_gap + $line_width / 2}]
    set height [expr {$above > 0 ? $first_above + ($above - 1) * $line_pitch + $line_margin : $pad_bottom + $pad + $line_margin}]
    return [dict create diffusion_bottom $diffusion_bottom pad_bottom $pad_bottom \
        below $below first_above $first_above height $height]
}

proc comparator::line_y {row track} {
    variable line_pitch
    variable line_margin
    set level [dict get $track level]
    set y [dict get $row y]
    if {[dict get $track side] eq "below"} {
        return [expr {$y + $line_margin + ([dict get $row below] - 1 - $level) * $line_pitch}]
    }
    return [expr {$y + [dict get $row first_above] + $level * $line_pitch}]
}

# the floorplan

# The loads put the A units left of the axis and the B units right of it, so
# that the da and db lines are mirror images.
proc comparator::rows {sizes} {
    variable short_length
    variable island_gap
    dict with sizes {}
    set short $short_length

    set units [expr {${tail.fingers} / 2}]
    set tail [centred [unit_island nfet ${tail.wf} ${tail.l} vss vss vss [lrepeat $units nb] [lrepeat $units s]]]
    set columns {}
    for {set column 0} {$column <= ${bias.fingers}} {incr column} {
        lappend columns [lindex {vss nb} [expr {$column % 2}]]
    }
    set bias [island nfet ${tail.wf} ${tail.l} $columns [lrepeat ${bias.fingers} nb]]
    dict set bias x [expr {[lindex [extent [list $tail]] 1] + $island_gap}]

    set half [expr {${load.fingers} / 2}]
    set loads [concat [lrepeat $half da] [lrepeat $half db]]
    set load [centred [unit_island nfet ${load.wf} ${load.l} vdd vdd vss [lrepeat [llength $loads] vdd] $loads]]
    # The equaliser's fingers alternate da and db from a da column at the
    # left end to a db column at the right end, so an odd count gives both
    # nets the same diffusion and a mirror image with da and db swapped.
    if {${equal.fingers} % 2 != 1} {
        error "sizes(equal.fingers) is ${equal.fingers}, the equaliser row needs an odd count"
    }
    set columns {}
    for {set column 0} {$column <= ${equal.fingers}} {incr column} {
        lappend columns [lindex {da db} [expr {$column % 2}]]
    }
    set equal [centred [island nfet ${equal.wf} ${equal.l} $columns [lrepeat ${equal.fingers} eq]]]

    set logic_p [list \
        [island pfet ${delay.wp} ${delay.l} {d1 vdd d2} {clkc d1}] \
        [island pfet ${delay.wp} ${delay.l} {vdd d3} {d2}] \
        [island pfet [expr {${nor.wp} / 2}] $short {vdd e1 eq e1 vdd} {clkc d3 d3 clkc}]]
    set logic_n [list \
        [island nfet ${delay.wn} ${delay.l} {d1 vss d2} {clkc d1}] \
        [island nfet ${delay.wn} ${delay.l} {vss d3} {d2}] \
        [island nfet ${nor.wn} $short {eq vss eq} {clkc d3}]]

    return [dict create \
        tail [list $tail $bias] \
        load [list $load] \
        switch [list $equal] \
        logic_p $logic_p logic_n $logic_n]
}

# logic stages side by side
proc comparator::place_logic {logic_p logic_n x} {
    variable island_gap
    set placed_p {}
    set placed_n {}
    foreach p $logic_p n $logic_n {
        dict set p x $x
        dict set n x $x
        lappend placed_p $p
        lappend placed_n $n
        set x [expr {$x + max([island_width $p], [island_width $n]) + $island_gap}]
    }
    return [list $placed_p $placed_n [expr {$x - $island_gap}]]
}

proc comparator::half_width {islands names} {
    set half 0
    foreach name $names {
        lassign [extent [dict get $islands $name]] left right
        set half [expr {max($half, -$left, $right)}]
    }
    return $half
}

proc comparator::round_up {value grid} {
    return [expr {($value + $grid - 1) / $grid * $grid}]
}

proc comparator::nearest {values target} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) < abs($best - $target)} {
            set best $value
        }
    }
    return $best
}

# the latch block

# Shapes are {net layer x1 y1 x2 y2} in nm.
proc comparator::shape {net layer x1 y1 x2 y2} {
    return [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc comparator::mirrored {shape} {
    lassign $shape net layer x1 y1 x2 y2
    return [list [partner $net] $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# A diffusion contact column under local interconnect. Metal1 comes down only
# at the exits, each an end of the column (top or bottom) and the level that
# its strap runs to, so that no strap runs along a neighbouring column.
proc comparator::contact_column {net kind x bottom top exits} {
    variable contact
    variable strap
    set half [expr {$contact / 2}]
    set cut [dict get {n ndc p pdc} $kind]
    set shapes [list \
        [shape $net $cut [expr {$x - $half}] [expr {$bottom + 100}] [expr {$x + $half}] [expr {$top - 100}]] \
        [shape $net locali [expr {$x - $half}] [expr {$bottom + 20}] [expr {$x + $half}] [expr {$top - 20}]]]
    foreach {end reach} $exits {
        if {$end eq "top"} {
            lappend shapes [shape $net mcon [expr {$x - $half}] [expr {$top - 100 - $contact}] \
                    [expr {$x + $half}] [expr {$top - 100}]] \
                [shape $net metal1 [expr {$x - $strap / 2}] [expr {$top - 160 - $contact}] \
                    [expr {$x + $strap / 2}] [expr {max($reach, $top - 40)}]]
        } else {
            lappend shapes [shape $net mcon [expr {$x - $half}] [expr {$bottom + 100}] \
                    [expr {$x + $half}] [expr {$bottom + 100 + $contact}]] \
                [shape $net metal1 [expr {$x - $strap / 2}] [expr {min($reach, $bottom + 40)}] \
                    [expr {$x + $strap / 2}] [expr {$bottom + 160 + $contact}]]
        }
    }
    return $shapes
}

# poly pad with its contact, and metal1 over it unless metal is 0
proc comparator::gate_contact {net x y {metal 1}} {
    variable contact
    variable pad
    variable strap
    set half [expr {$contact / 2}]
    set half_pad [expr {$pad / 2}]
    set shapes [list \
        [shape $net poly [expr {$x - $half_pad}] [expr {$y - $half_pad}] [expr {$x + $half_pad}] [expr {$y + $half_pad}]] \
        [shape $net pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [shape $net locali [expr {$x - $half_pad}] [expr {$y - 105}] [expr {$x + $half_pad}] [expr {$y + 105}]]]
    if {$metal} {
        lappend shapes [shape $net mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
            [shape $net metal1 [expr {$x - $strap / 2}] [expr {$y - 160}] [expr {$x + $strap / 2}] [expr {$y + 160}]]
    }
    return $shapes
}

proc comparator::via {net layer x y} {
    set half [dict get {via1 130 via2 140 via3 160} $layer]
    return [shape $net $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# points from a to b at most tap_step apart, symmetric about the middle
proc comparator::spread {a b} {
    variable tap_step
    set count [expr {max(2, ($b - $a) / $tap_step + 1)}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {round(($a + ($b - $a) * $index / ($count - 1.0)) / 5) * 5}]
    }
    return $points
}

# a single tap contact up to metal1
proc comparator::tap_contact {net cut x y} {
    variable contact
    set half [expr {$contact / 2}]
    return [list [shape $net $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [shape $net locali [expr {$x - $half - 80}] [expr {$y - $half - 40}] [expr {$x + $half + 80}] \
            [expr {$y + $half + 40}]] \
        [shape $net mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

proc comparator::line {net x1 x2 y} {
    variable line_end
    variable line_width
    return [shape $net metal2 [expr {min($x1, $x2) - $line_end}] [expr {$y - $line_width / 2}] \
        [expr {max($x1, $x2) + $line_end}] [expr {$y + $line_width / 2}]]
}

# a narrow metal2 track of the latch block
proc comparator::track {net x1 x2 y} {
    variable track_width
    return [shape $net metal2 [expr {min($x1, $x2) - 200}] [expr {$y - $track_width / 2}] \
        [expr {max($x1, $x2) + 200}] [expr {$y + $track_width / 2}]]
}

# via2 onto a riser, on a metal2 pad wide enough to hold it
proc comparator::landing {net x y} {
    return [list [shape $net metal2 [expr {$x - 200}] [expr {$y - 150}] [expr {$x + 200}] [expr {$y + 150}]] \
        [via $net via2 $x $y]]
}

# Columns and levels of the latch block in nm, with the axis at x = 0 and the
# bottom of the input row at y = 0, for the A side where x < 0. The input row
# runs across the axis; above it the upper row holds the pfets of the cross
# pair, the tail and the buffers, and the lower row the nfets, on the same
# gate fingers where the nets allow. The cross pairs and their dummies span
# the axis, and the tail and the reset switches lie beyond them; each
# upper-row column reaches its track with its own via unless it lies over an
# input column of its net.
proc comparator::latch_frame {sizes} {
    variable latch_column
    variable via_reach
    variable latch_space
    variable short_length
    variable track_pitch
    variable track_clearance
    variable contact
    variable contact_space
    variable pad_gap
    variable bar_gap
    variable pad
    variable endcap
    variable ring_gap
    variable ring_width
    variable well_enclosure

    set input [expr {[dict get $sizes latch.l] + $latch_column}]
    set cross [expr {[dict get $sizes cross.l] + $latch_column}]
    set short [expr {$short_length + $latch_column}]
    set step [expr {$latch_column + $latch_space}]
    set fingers [dict get $sizes latch.fingers]

    # input row from the axis outwards, ending on the dummy's vdd column
    set columns {}
    for {set index 0} {$index <= $fingers + 1} {incr index} {
        set net [expr {$index == $fingers + 1 ? "vdd" : ($index % 2 ? "xa" : "lt")}]
        lappend columns [list $net [expr {-$index * $input}]]
    }
    set gates {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend gates [expr {-($index + 1) * $input + $latch_column / 2 + [dict get $sizes latch.l] / 10 * 5}]
    }

    # The cross pairs of both sides lie on one diffusion across the axis,
    # inner xa, la and outer xa from the axis out, between off dummies whose
    # supply columns are the axis and a fourth column outside.
    set cross_x [list [expr {-$cross}] [expr {-2 * $cross}] [expr {-3 * $cross}]]
    set dummy_x [list 0 [expr {-4 * $cross}]]
    if {$input < $cross || $input > 3 * $cross} {
        error "the latch input pitch of $input nm puts no xa column under the cross pair"
    }

    # The tail's lt column takes its own via onto the lt track, or the input
    # row's where the two meet; it moves out of a via's reach of an lt column.
    set middle [expr {[lindex $dummy_x 1] - $step - $short}]
    set lt_columns [lmap column $columns {
        expr {[lindex $column 0] eq "lt" && [lindex $column 1] < 0 ? [lindex $column 1] : [continue]}
    }]
    for {set pass 0} {$pass < [llength $lt_columns] + 1} {incr pass} {
        set moved 0
        foreach x $lt_columns {
            if {$x != $middle && abs($x - $middle) < $via_reach} {
                set middle [expr {$x < $middle ? $x : $x - $via_reach}]
                set moved 1
            }
        }
        if {!$moved} break
    }
    set tail_x [list [expr {$middle + $short}] $middle [expr {$middle - $short}]]
    set source [expr {$middle - $short - $step}]
    set buffer_x [list $source [expr {$source - $short}]]
    set source [expr {$source - $short - $step}]
    set drive_x [list $source [expr {$source - $short}]]
    set source [expr {$source - $short - $step}]
    set clock_x [list $source [expr {$source - $short}]]

    set widths [dict create input [dict get $sizes latch.wf] cross [expr {[dict get $sizes cross.w] / 2}] \
        regen [expr {[dict get $sizes regen.w] / 2}] tail [expr {[dict get $sizes ltail.wf] / 2}] \
        reset [dict get $sizes reset.w] buffer_p [dict get $sizes buffer.wp] buffer_n [dict get $sizes buffer.wn] \
        drive_p [dict get $sizes drive.wp] drive_n [dict get $sizes drive.wn] \
        clock_p [expr {[dict get $sizes clock.wp] / 2}] clock_n [expr {[dict get $sizes clock.wn] / 2}]]
    set upper 0
    set lower 0
    dict for {name width} $widths {
        if {$name in {cross tail buffer_p drive_p clock_p}} {
            set upper [expr {max($upper, $width)}]
        } elseif {$name ne "input"} {
            set lower [expr {max($lower, $width)}]
        }
    }

    # Tracks under the upper row, and between the rows on the gate contacts'
    # level and above it, with the clkb tracks that flank the crossing over
    # the head of the upper row and the foot of the lower row. The xa track
    # lies next to lt rather than vdd, as lt rises with xa.
    set xa [expr {[dict get $widths input] + $track_clearance}]
    set lt [expr {$xa + $track_pitch}]
    set vdd [expr {$lt + $track_pitch}]
    set upper_top [expr {$vdd + $track_clearance + $upper}]
    set bar [expr {$upper_top + $bar_gap + $pad / 2}]
    set la_cross [expr {$bar + $track_pitch}]
    set lower_bottom [expr {$la_cross + $track_clearance / 2}]
    set lower_top [expr {$lower_bottom + $lower}]
    set la_outer [expr {$lower_top + $track_clearance}]
    set da [expr {-$pad_gap - $pad / 2}]
    set strip_top [expr {$da - $pad / 2 - $pad_gap}]
    set input_edge [expr {($fingers + 1) * $input + $latch_column / 2}]
    set edge [expr {max($input_edge, $latch_column / 2 - [lindex $clock_x 1])}]

    return [dict create columns $columns gates $gates \
        cross_x $cross_x dummy_x $dummy_x tail_x $tail_x buffer_x $buffer_x drive_x $drive_x clock_x $clock_x widths $widths \
        input_length [dict get $sizes latch.l] cross_length [dict get $sizes cross.l] \
        lt $lt xa $xa vdd $vdd upper_top $upper_top bar $bar clkb_low [expr {$bar - $track_pitch}] \
        lb_cross $bar la_cross $la_cross clkb_high [expr {$la_cross + $track_pitch}] \
        xa_jog $upper_top \
        lower_bottom $lower_bottom lower_top $lower_top la_outer $la_outer clkc [expr {$la_outer + $track_pitch}] \
        top [expr {max($lower_top + $endcap + $ring_gap, $la_outer + $track_pitch + $track_clearance)}] \
        da $da strip_top $strip_top strip_bottom [expr {$strip_top - $ring_width}] \
        input_edge $input_edge edge $edge well [expr {$edge + $well_enclosure}]]
}

# The A side shapes of the latch block, which the B side mirrors. The lines
# that join the block to the risers at da_x, clkc_x and supply_x are included.
proc comparator::latch_side {frame da_x clkc_x supply_x} {
    variable latch_column
    variable short_length
    variable endcap
    variable pad
    variable pad_gap
    variable pad_clearance
    variable contact
    variable contact_space
    variable ring_width
    variable well_enclosure
    dict with frame {}
    set half_column [expr {$latch_column / 2}]
    set half_contact [expr {$contact / 2}]
    set side {}

    # input row, gates on the da bar below it
    set input_top [dict get $widths input]
    lappend side [shape "" pdiff -$input_edge 0 $input_edge $input_top]
    foreach column $columns {
        lassign $column net x
        set exits [dict get [dict create lt [list top [expr {$lt + 160}]] xa [list top [expr {$xa + 160}]] vdd {}] $net]
        lappend side {*}[contact_column $net p $x 0 $input_top $exits]
    }
    set vdd_column [lindex $columns end 1]
    lappend side [shape vdd locali [expr {$vdd_column - $half_contact}] $strip_bottom \
        [expr {$vdd_column + $half_contact}] 20]
    set da_xs [lrange $gates 0 end-1]
    foreach x $gates {
        set net [expr {$x in $da_xs ? "da" : "vdd"}]
        set left [expr {$x - $input_length / 10 * 5}]
        set right [expr {$left + $input_length}]
        lappend side [shape $net poly $left [expr {-$pad_gap}] $right [expr {$input_top + $endcap}]] \
            [shape $net pmoslvt $left 0 $right $input_top]
    }
    set left [expr {[lindex $da_xs end] - $input_length / 10 * 5}]
    set right [expr {[lindex $da_xs 0] + $input_length / 10 * 5}]
    lappend side [shape da poly $left [expr {$da - $pad / 2}] $right [expr {-$pad_gap}]]
    foreach x $da_xs {
        lappend side {*}[gate_contact da $x $da] [via da via1 $x $da]
    }
    lappend side [line da [expr {min([lindex $da_xs end], $da_x)}] [lindex $da_xs 0] $da] [via da via2 $da_x $da]
    set x [lindex $gates end]
    set left [expr {$x - $input_length / 10 * 5}]
    lappend side [shape vdd poly $left [expr {$da - $pad / 2}] [expr {$left + $input_length}] [expr {-$pad_gap}]] \
        {*}[gate_contact vdd $x $da 0] \
        [shape vdd locali [expr {$x - $half_contact}] $strip_bottom [expr {$x + $half_contact}] $da] \
        [shape vdd locali [expr {$vdd_column - $half_contact}] [expr {$da - 105}] $x [expr {$da + 105}]]

    # tracks under the upper row
    set lt_xs {}
    set xa_xs {}
    foreach column $columns {
        lassign $column net x
        if {$net eq "lt"} {
            lappend lt_xs $x
        } elseif {$net eq "xa"} {
            lappend xa_xs $x
        }
    }
    set lt_reach [expr {min([lindex $lt_xs end], [lindex $tail_x 1])}]
    lappend side [track lt $lt_reach [expr {-$lt_reach}] $lt] \
        [track xa [tcl::mathfunc::min {*}$xa_xs] [tcl::mathfunc::max {*}$xa_xs] $xa] \
        [track vdd -$supply_x $supply_x $vdd] {*}[landing vdd -$supply_x $vdd]
    foreach x [lsort -unique -integer [concat $lt_xs [lindex $tail_x 1]]] {
        lappend side [via lt via1 $x $lt]
    }
    foreach x $xa_xs {
        lappend side [via xa via1 $x $xa]
    }
    foreach x [concat $dummy_x [list [lindex $tail_x 0] [lindex $tail_x 2] [lindex $buffer_x 0] [lindex $drive_x 0] \
            [lindex $clock_x 0]]] {
        lappend side [via vdd via1 $x $vdd]
    }

    # Cross pair over the regeneration pair, on the same lb fingers, between
    # off dummies whose gates are tied to the supply column beside them by a
    # poly contact under that column's strap: vdd under the pfets, vss over
    # the nfets. The xa columns join along the bottom, and xa goes down to its
    # track over the input row's first xa column.
    set ring [expr {$top + $ring_width / 2}]
    lassign $cross_x inner drain outer
    lassign $dummy_x axis far
    set down [lindex $columns 1 1]
    set bottom [expr {$upper_top - [dict get $widths cross]}]
    set lower_cross [expr {$lower_bottom + [dict get $widths regen]}]
    lappend side [shape "" pdiff [expr {$far - $half_column}] $bottom [expr {$axis + $half_column}] $upper_top] \
        {*}[contact_column vdd p $axis $bottom $upper_top [list bottom [expr {$vdd - 160}]]] \
        {*}[contact_column xa p $inner $bottom $upper_top [list bottom $bottom]] \
        {*}[contact_column la p $drain $bottom $upper_top [list top $lower_bottom]] \
        {*}[contact_column xa p $outer $bottom $upper_top [list bottom $bottom top [expr {$xa_jog + 130}]]] \
        {*}[contact_column vdd p $far $bottom $upper_top [list bottom [expr {$vdd - 160}]]] \
        [shape xa metal1 [expr {$outer - 130}] $bottom [expr {$inner + 130}] [expr {$bottom + 330}]] \
        [shape xa metal1 [expr {$down - 130}] [expr {$xa - 160}] [expr {$down + 130}] [expr {$bottom + 330}]] \
        [shape "" ndiff [expr {$far - $half_column}] $lower_bottom [expr {$axis + $half_column}] $lower_cross] \
        {*}[contact_column vss n $axis $lower_bottom $lower_cross [list top $ring]] \
        {*}[contact_column vss n $inner $lower_bottom $lower_cross [list top $ring]] \
        {*}[contact_column la n $drain $lower_bottom $lower_cross [list bottom $lower_bottom top [expr {$la_outer + 160}]]] \
        {*}[contact_column vss n $outer $lower_bottom $lower_cross [list top $ring]] \
        {*}[contact_column vss n $far $lower_bottom $lower_cross [list top $ring]]
    foreach x [list $outer $drain] {
        set left [expr {$x + $half_column}]
        lappend side [shape lb poly $left [expr {$bottom - $endcap}] [expr {$left + $cross_length}] \
            [expr {$lower_cross + $endcap}]]
    }
    # a poly contact keeps 0.235 um from p diffusion (licon.9 with psdm.5a)
    set p_pad [expr {$bottom - 240 - $contact / 2}]
    set n_pad [expr {$lower_cross + $endcap + $pad / 2}]
    foreach x [list $inner $far] tie [list $axis $far] {
        set left [expr {$x + $half_column}]
        lappend side [shape vdd poly $left [expr {$p_pad - $pad / 2}] [expr {$left + $cross_length}] \
                [expr {$upper_top + $endcap}]] \
            {*}[gate_contact vdd $tie $p_pad] \
            [shape vss poly $left [expr {$lower_bottom - $endcap}] [expr {$left + $cross_length}] \
                [expr {$n_pad + $pad / 2}]] \
            {*}[gate_contact vss $tie $n_pad]
    }
    lappend side [shape lb poly [expr {$outer + $half_column}] [expr {$bar - $pad / 2}] \
            [expr {$inner + $pad / 2}] [expr {$bar + $pad / 2}]] \
        {*}[gate_contact lb $inner $bar] \
        [shape lb metal1 [expr {$inner - 130}] [expr {$bar - 160}] [expr {$inner + 130}] [expr {$la_cross + 160}]]

    # tail over the resets, on the same clkb fingers
    lassign $tail_x inner middle outer
    set bottom [expr {$upper_top - [dict get $widths tail]}]
    set lower_reset [expr {$lower_bottom + [dict get $widths reset]}]
    lappend side [shape "" pdiff [expr {$outer - $half_column}] $bottom [expr {$inner + $half_column}] $upper_top] \
        {*}[contact_column vdd p $inner $bottom $upper_top [list bottom [expr {$vdd - 160}]]] \
        {*}[contact_column lt p $middle $bottom $upper_top [list bottom [expr {$lt - 160}]]] \
        {*}[contact_column vdd p $outer $bottom $upper_top [list bottom [expr {$vdd - 160}]]] \
        [shape "" ndiff [expr {$outer - $half_column}] $lower_bottom [expr {$inner + $half_column}] $lower_reset] \
        {*}[contact_column xa n $inner $lower_bottom $lower_reset [list bottom [expr {$xa_jog - 130}]]] \
        {*}[contact_column vss n $middle $lower_bottom $lower_reset [list top $ring]] \
        {*}[contact_column la n $outer $lower_bottom $lower_reset [list top [expr {$la_outer + 160}]]] \
        [shape xa metal1 [expr {$inner - 130}] [expr {$xa_jog - 130}] [expr {[lindex $cross_x 2] + 130}] \
            [expr {$xa_jog + 130}]]
    foreach x [list $outer $middle] {
        set left [expr {$x + $half_column}]
        lappend side [shape clkb poly $left [expr {$bottom - $endcap}] [expr {$left + $short_length}] \
            [expr {$lower_reset + $endcap}]]
    }

    # The clkb tracks under and over the crossing give la and lb each clkb
    # on one side; the lower one also joins the clock inverter halves.
    set clock_drain [lindex $clock_x 1]
    lappend side [shape clkb poly [expr {$outer + $half_column}] [expr {$bar - $pad / 2}] \
            [expr {$inner - $half_column}] [expr {$bar + $pad / 2}]] \
        {*}[gate_contact clkb $middle $bar] \
        [shape clkb metal1 [expr {$middle - 130}] [expr {$clkb_low - 160}] [expr {$middle + 130}] [expr {$clkb_high + 160}]] \
        [via clkb via1 $middle $clkb_low] [via clkb via1 $clock_drain $clkb_low] \
        [shape clkb metal1 [expr {$clock_drain - 130}] [expr {$clkb_low - 160}] [expr {$clock_drain + 130}] \
            [expr {$clkb_low + 160}]] \
        [track clkb $clock_drain [expr {-$clock_drain}] $clkb_low] \
        [via clkb via1 $middle $clkb_high] [track clkb $middle [expr {-$middle}] $clkb_high]

    # buffers, la to ba to outp, and half the clock inverter
    foreach x [list $buffer_x $drive_x $clock_x] gate {la ba clkc} drain_net {ba outp clkb} \
            p {buffer_p drive_p clock_p} n {buffer_n drive_n clock_n} {
        lassign $x source drain
        set bottom [expr {$upper_top - [dict get $widths $p]}]
        set lower_end [expr {$lower_bottom + [dict get $widths $n]}]
        set left [expr {$drain + $half_column}]
        lappend side [shape "" pdiff [expr {$drain - $half_column}] $bottom [expr {$source + $half_column}] $upper_top] \
            {*}[contact_column vdd p $source $bottom $upper_top [list bottom [expr {$vdd - 160}]]] \
            {*}[contact_column $drain_net p $drain $bottom $upper_top [list top $lower_bottom]] \
            [shape "" ndiff [expr {$drain - $half_column}] $lower_bottom [expr {$source + $half_column}] $lower_end] \
            {*}[contact_column vss n $source $lower_bottom $lower_end [list top $ring]] \
            {*}[contact_column $drain_net n $drain $lower_bottom $lower_end [list bottom $lower_bottom]] \
            [shape $gate poly $left [expr {$bottom - $endcap}] [expr {$left + $short_length}] [expr {$lower_end + $endcap}]]
    }

    # Each gate contact keeps its metal1 clear of a strap: the ba contact in
    # the gap sits towards the source, the la and clkc contacts over the
    # short nfets towards the drain, which takes no strap there.
    lassign $buffer_x - buffer_drain
    lassign $drive_x - drive_drain
    set ba_pad [expr {$drive_drain + $pad_clearance}]
    lappend side {*}[gate_contact ba $ba_pad $lb_cross] \
        [shape ba metal1 $ba_pad [expr {$lb_cross - 130}] $buffer_drain [expr {$lb_cross + 130}]] \
        [via outp via1 $drive_drain $la_cross] {*}[landing outp $drive_drain $la_cross]
    foreach x [list $buffer_x $clock_x] net {la clkc} n {buffer_n clock_n} reach [list $la_outer $clkc] {
        lassign $x source drain
        set pad_x [expr {$source - $pad_clearance}]
        set level [expr {$lower_bottom + [dict get $widths $n] + $contact / 2 + $contact_space}]
        lappend side {*}[gate_contact $net $pad_x $level] [via $net via1 $pad_x $reach] \
            [shape $net metal1 [expr {$pad_x - 130}] $level [expr {$pad_x + 130}] [expr {$reach + 160}]] \
            [shape $net poly [expr {$drain + $half_column}] $lower_bottom \
                [expr {$drain + $half_column + $short_length}] [expr {$level + $pad / 2}]]
    }

    # clkc on metal4, far from the latch nodes
    set clkc_pad [expr {[lindex $clock_x 0] - $pad_clearance}]
    lappend side {*}[landing clkc $clkc_pad $clkc] \
        [shape clkc metal3 [expr {$clkc_pad - 250}] [expr {$clkc - 250}] [expr {$clkc_pad + 250}] [expr {$clkc + 250}]] \
        [via clkc via3 $clkc_pad $clkc] \
        [shape clkc metal4 [expr {-$clkc_x - 200}] [expr {$clkc - 200}] [expr {$clkc_x + 200}] [expr {$clkc + 200}]]

    # la over the lower row to the reset and the buffer
    lassign $cross_x - cross_drain
    set la_pad [expr {[lindex $buffer_x 0] - $pad_clearance}]
    lappend side [track la $la_pad $cross_drain $la_outer] [via la via1 $cross_drain $la_outer] \
        [via la via1 [lindex $tail_x 2] $la_outer]

    # n tap strip and well
    set inset [expr {$ring_width / 2}]
    foreach x [spread [expr {-$edge + $inset}] [expr {$edge - $inset}]] {
        lappend side {*}[tap_contact vdd nsubdiffcont $x [expr {$strip_bottom + $inset}]]
    }
    lappend side [shape vdd nsubdiff -$edge $strip_bottom $edge $strip_top] \
        [shape vdd locali -$edge $strip_bottom $edge $strip_top] \
        [shape vdd metal1 -$edge $strip_bottom $edge $strip_top] \
        [shape "" nwell -$well [expr {$strip_bottom - $well_enclosure}] $well [expr {$upper_top + $well_enclosure}]]
    return $side
}

# The la and lb tracks from each drain to the gates of the other side. A net
# that crosses the axis meets its own mirror image there, so la runs one
# track above lb.
proc comparator::latch_crossing {frame} {
    dict with frame {}
    lassign $cross_x inner drain
    return [list \
        [track la $drain [expr {-$inner}] $la_cross] [via la via1 $drain $la_cross] \
        [via la via1 [expr {-$inner}] $la_cross] \
        [track lb $inner [expr {-$drain}] $lb_cross] [via lb via1 $inner $lb_cross] \
        [via lb via1 [expr {-$drain}] $lb_cross]]
}

proc comparator::latch_shapes {frame da_x clkc_x supply_x} {
    set side [latch_side $frame $da_x $clkc_x $supply_x]
    return [concat [lsort -unique [concat $side [lmap shape $side {mirrored $shape}]]] [latch_crossing $frame]]
}

# Everything the drawing and the plan share, in nm, with the axis at x = 0 and
# the inner bottom edge of the substrate ring at y = 0.
proc comparator::geometry {} {
    variable riser_pitch
    variable instance_gap
    variable ring_gap
    variable ring_width
    variable well_enclosure
    variable well_gap

    set sizes [read_sizes]
    set islands [rows $sizes]
    set latch [latch_frame $sizes]

    # instances
    set pair_plan [pair_cc::plan]
    set pair_outer [dict get [lindex [dict get $pair_plan rings] 0] outer]
    set pair_ports [pair_ports]
    set drain_x [dict get $pair_ports db]
    set mirror [mirror_p::geometry {*}[mirror_p::read_sizes]]
    set mirror_outer [dict get $mirror outer]
    set mirror_channels [lmap channel [dict get $mirror channels] {
        expr {([lindex $channel 0] + [lindex $channel 1]) / 10 * 5}
    }]

    # risers; the logic's own lie beyond the preamplifier ring
    set preamp_half [expr {[half_width $islands {load switch}] + $ring_gap}]
    set outp_x [lindex [dict get $latch drive_x] 1]
    set risers [dict merge [dict create s 0] $pair_ports [dict create outp $outp_x outn [expr {-$outp_x}]]]
    set x [round_up [expr {max([dict get $latch well], $preamp_half + $ring_width)}] 100]
    foreach net {d1 d2 d3 eq clkc} {
        incr x $riser_pitch
        dict set risers $net $x
    }

    # clock logic beside the pair
    set well_reach [expr {$ring_gap + $ring_width + $well_enclosure}]
    set logic_left [round_up [expr {[lindex $pair_outer 2] + $instance_gap + $well_reach}] 100]
    lassign [place_logic [dict get $islands logic_p] [dict get $islands logic_n] $logic_left] \
        logic_p logic_n logic_right
    dict set islands logic_p $logic_p
    dict set islands logic_n $logic_n

    set bias [lindex [dict get $islands tail] 1]
    set bias_x [expr {[dict get $bias x] + [island_width $bias] / 2}]
    dict set risers nb [nearest $mirror_channels $bias_x]
    dict set risers ibias [nearest $mirror_channels [expr {-$bias_x}]]

    set content [expr {max($x, $logic_right + $well_reach) + $riser_pitch}]
    foreach name {tail load} {
        set content [expr {max($content, [lindex [extent [dict get $islands $name]] 1] + $riser_pitch)}]
    }
    set mirror_side [expr {[lindex $mirror_outer 2] - $ring_width / 2}]
    set supply [round_up [expr {max($content, $mirror_side)}] 100]
    set supply_ground [expr {$supply + 1000}]
    dict set risers vdd [list [expr {-$supply}] $supply]
    dict set risers vss [list [expr {-$supply_ground}] $supply_ground]
    set half [expr {$supply_ground + 1000}]

    # rows
    set single [single_nets [lmap {name row_islands} $islands {dict create islands $row_islands}] \
        {s nb ibias da db inp inn vdd vss}]
    set rows [dict create]
    dict for {name row_islands} $islands {
        set row [dict create name $name islands $row_islands \
            reach [expr {$name in {logic_n logic_p} ? "right" : "both"}] \
            symmetric [expr {$name ni {tail logic_n logic_p}}]]
        set tracks [tracks $row $risers $single]
        dict set rows $name [dict merge $row [row_frame $row $tracks] [dict create tracks $tracks]]
    }

    # bands from the bottom
    set y 0
    set mirror_y [expr {$y + $instance_gap + $well_enclosure - [lindex $mirror_outer 1]}]
    set y [expr {$mirror_y + [lindex $mirror_outer 3] + $well_enclosure + $instance_gap}]
    dict set rows tail y $y
    incr y [dict get $rows tail height]

    set pair_y [expr {$y + $instance_gap - [lindex $pair_outer 1]}]
    dict set rows logic_n y $y
    set logic_y [expr {$y + [dict get $rows logic_n height] + $well_gap + $well_reach}]
    dict set rows logic_p y $logic_y
    set logic_top [expr {$logic_y + [dict get $rows logic_p height]}]
    set y [expr {max($pair_y + [lindex $pair_outer 3] + $instance_gap, $logic_top + $well_reach + $well_gap)}]

    # The preamplifier rows get a substrate ring of their own, as the wide
    # switch would otherwise end more than 15 um from a tap (LU.2).
    set y [expr {$y + $ring_width + $ring_gap}]
    set preamp_bottom [expr {$y - $ring_gap}]
    foreach name {load switch} {
        dict set rows $name y $y
        incr y [dict get $rows $name height]
    }
    set preamp_top [expr {$y + $ring_gap}]
    set latch_y [expr {$preamp_top + $ring_width + $well_gap + $well_enclosure - [dict get $latch strip_bottom]}]
    set top [expr {$latch_y + [dict get $latch top]}]

    set rings [list \
        [dict create kind p net vss inner [list [expr {-$half}] 0 $half $top]] \
        [dict create kind n net vdd inner [list [expr {$logic_left - $ring_gap}] [expr {$logic_y - $ring_gap}] \
            [expr {$logic_right + $ring_gap}] [expr {$logic_top + $ring_gap}]]] \
        [dict create kind p net vss inner [list [expr {-$preamp_half}] $preamp_bottom $preamp_half $preamp_top]]]

    # riser ends besides the lines
    set bottom_edge [expr {-$ring_width + 250}]
    set top_edge [expr {$top + $ring_width - 250}]
    set mirror_link [expr {$mirror_y + [dict get $mirror width] / 2}]
    set strip_y [expr {$latch_y + ([dict get $latch strip_top] + [dict get $latch strip_bottom]) / 2}]
    set latch_da [expr {$latch_y + [dict get $latch da]}]
    set latch_clkc [expr {$latch_y + [dict get $latch clkc]}]
    set latch_out [list [expr {$latch_y + [dict get $latch la_cross]}] $top_edge]
    set ends [dict create s $pair_y da [list $pair_y $latch_da] db [list $pair_y $latch_da] \
        inp [list $pair_y $bottom_edge] inn [list $pair_y $bottom_edge] \
        ibias [list [expr {$mirror_y + [dict get $mirror lines ibias]}] $bottom_edge] \
        nb [expr {$mirror_y + [dict get $mirror lines out]}] \
        vdd [list $mirror_link $strip_y [expr {$latch_y + [dict get $latch vdd]}]] \
        vss [list [expr {-$ring_width / 2}] [expr {$top + $ring_width / 2}]] \
        outp $latch_out outn $latch_out clkc [list $bottom_edge $latch_clkc]]

    set spans [dict create]
    dict for {net xs} $risers {
        foreach x $xs {
            dict set spans [list $net $x] [expr {[dict exists $ends $net] ? [dict get $ends $net] : {}}]
        }
    }
    dict for {name row} $rows {
        foreach track [dict get $row tracks] {
            set net [dict get $track net]
            foreach x [reached $row $risers $net] {
                dict lappend spans [list $net $x] [line_y $row $track]
            }
        }
    }

    set riser_list {}
    dict for {key ys} $spans {
        lassign $key net x
        if {[llength $ys] < 2} {
            error "riser $net at $x joins [llength $ys] points"
        }
        lappend riser_list [dict create net $net x $x bottom [tcl::mathfunc::min {*}$ys] \
            top [tcl::mathfunc::max {*}$ys]]
    }

    set pair_side [expr {[lindex $pair_outer 2] - $ring_width / 2}]
    set strip_end [expr {[dict get $latch edge] - 300}]
    set links [list \
        [list [expr {-$supply_ground}] [expr {-$pair_side}] $pair_y] \
        [list [expr {-$supply}] [expr {-$mirror_side}] $mirror_link] \
        [list $supply $mirror_side $mirror_link] \
        [list [expr {-$supply}] [expr {-$strip_end}] $strip_y] \
        [list $supply $strip_end $strip_y]]
    foreach x [dict get $risers vss] {
        lappend links [list $x $x [expr {-$ring_width / 2}]] [list $x $x [expr {$top + $ring_width / 2}]]
    }
    set vias [list [list via2 0 $pair_y] \
        [list via2 [dict get $risers nb] [expr {$mirror_y + [dict get $mirror lines out]}]] \
        [list via2 [dict get $risers ibias] [expr {$mirror_y + [dict get $mirror lines ibias]}]] \
        [list via3 [dict get $risers clkc] $latch_clkc]]

    set geometry [dict create rows $rows risers $riser_list single $single links $links vias $vias \
        pair [dict create y $pair_y plan $pair_plan] \
        mirror [dict create y $mirror_y plan [mirror_p::plan]] \
        latch [dict create y $latch_y frame $latch \
            shapes [latch_shapes $latch [dict get $pair_ports da] [dict get $risers clkc] $supply]] \
        rings $rings]
    check_risers $geometry
    return $geometry
}

# The drain and gate risers of pair_cc, at the offsets that pair_cc::draw uses.
proc comparator::pair_ports {} {
    set edge [dict get [pair_cc::frame {*}[pair_cc::read_sizes]] edge]
    set drain [expr {$edge + 700}]
    set gate [expr {$edge + 1600}]
    return [dict create da [expr {-$drain}] db $drain inp [expr {-$gate}] inn $gate]
}

# metal3 spacing between nets
proc comparator::check_risers {geometry} {
    variable riser_width
    variable line_space
    set half [expr {$riser_width / 2}]
    set boxes {}
    foreach riser [dict get $geometry risers] {
        dict with riser {}
        lappend boxes [list $net [expr {$x - $half}] [expr {$bottom - 250}] [expr {$x + $half}] [expr {$top + 250}]]
    }
    set pair_y [dict get $geometry pair y]
    set frame [pair_cc::frame {*}[pair_cc::read_sizes]]
    set far [expr {[dict get $frame top] + $pair_cc::gate_line_gap + $pair_cc::line_pitch + 250}]
    set pair_half [expr {$pair_cc::riser_width / 2}]
    dict for {net x} [pair_ports] {
        lappend boxes [list $net [expr {$x - $pair_half}] [expr {$pair_y - $far}] \
            [expr {$x + $pair_half}] [expr {$pair_y + $far}]]
    }
    foreach one $boxes {
        lassign $one net a1 b1 a2 b2
        foreach other $boxes {
            lassign $other other_net c1 d1 c2 d2
            if {$net eq $other_net} continue
            if {$a1 < $c2 + $line_space && $c1 < $a2 + $line_space && $b1 < $d2 + $line_space && $d1 < $b2 + $line_space} {
                error "risers of $net and $other_net meet near x [expr {$a1 / 1000.0}] um"
            }
        }
    }
}

# drawing

proc comparator::square {layer x y half_width half_height} {
    guard_ring::rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc comparator::layers {kind} {
    return [dict get {nfet {ndiff ndc nmos} pfet {pdiff pdc pmos} lvt {pdiff pdc pmoslvt}} $kind]
}

proc comparator::draw_row {row risers single} {
    variable contact
    variable endcap
    variable strap
    variable pad
    variable line_width
    variable line_end

    set half_contact [expr {$contact / 2}]
    set half_strap [expr {$strap / 2}]
    set bottom [expr {[dict get $row y] + [dict get $row diffusion_bottom]}]
    set pad_bottom [expr {[dict get $row y] + [dict get $row pad_bottom]}]
    set pad_top [expr {$pad_bottom + $pad}]
    set gate_contact [expr {$pad_bottom + 80}]
    set lines [dict create]
    foreach track [dict get $row tracks] {
        dict set lines [list [dict get $track side] [dict get $track net]] [line_y $row $track]
    }

    foreach island [dict get $row islands] {
        lassign [layers [dict get $island kind]] diffusion diffusion_contact channel_type
        set width [dict get $island width]
        set length [dict get $island length]
        set top [expr {$bottom + $width}]
        guard_ring::rect $diffusion [dict get $island x] $bottom \
            [expr {[dict get $island x] + [island_width $island]}] $top

        # contact columns
        foreach net [dict get $island columns] column [lsearch -all [dict get $island columns] *] {
            if {$net in $single} continue
            set x [column_x $island $column]
            set line [dict get $lines [list below $net]]
            guard_ring::rect $diffusion_contact [expr {$x - $half_contact}] [expr {$bottom + 100}] \
                [expr {$x + $half_contact}] [expr {$top - 100}]
            guard_ring::rect mcon [expr {$x - $half_contact}] [expr {$bottom + 100}] \
                [expr {$x + $half_contact}] [expr {$top - 100}]
            guard_ring::rect locali [expr {$x - $half_contact}] [expr {$bottom + 20}] \
                [expr {$x + $half_contact}] [expr {$top - 20}]
            guard_ring::rect metal1 [expr {$x - $half_strap}] [expr {$line - 160}] \
                [expr {$x + $half_strap}] [expr {$top - 40}]
            square via1 $x $line 130 130
        }

        # fingers and gate pads
        foreach net [dict get $island gates] gate [lsearch -all [dict get $island gates] *] {
            lassign [channel $island $gate] left right
            set x [gate_x $island $gate]
            set line [dict get $lines [list above $net]]
            set half_pad [expr {max(165, $length / 10 * 5)}]
            guard_ring::rect poly $left [expr {$bottom - $endcap}] $right $pad_bottom
            guard_ring::rect poly [expr {min($left, $x - $half_pad)}] $pad_bottom \
                [expr {max($right, $x + $half_pad)}] $pad_top
            if {$channel_type eq "pmoslvt"} {
                guard_ring::rect pmoslvt $left $bottom $right $top
            }
            guard_ring::rect pc [expr {$x - $half_contact}] $gate_contact \
                [expr {$x + $half_contact}] [expr {$gate_contact + $contact}]
            guard_ring::rect mcon [expr {$x - $half_contact}] $gate_contact \
                [expr {$x + $half_contact}] [expr {$gate_contact + $contact}]
            guard_ring::rect locali [expr {$x - 165}] [expr {$pad_bottom + 60}] \
                [expr {$x + 165}] [expr {$pad_top - 60}]
            guard_ring::rect metal1 [expr {$x - $half_strap}] [expr {$gate_contact - 60}] \
                [expr {$x + $half_strap}] [expr {$line + 160}]
            square via1 $x $line 130 130
        }
    }

    # lines and riser vias
    set half_line [expr {$line_width / 2}]
    foreach track [dict get $row tracks] {
        set y [line_y $row $track]
        guard_ring::rect metal2 [expr {[dict get $track lo] - $line_end}] [expr {$y - $half_line}] \
            [expr {[dict get $track hi] + $line_end}] [expr {$y + $half_line}]
        foreach x [reached $row $risers [dict get $track net]] {
            square via2 $x $y 140 140
        }
    }
}

# A closed tap ring around an inner box, returning its outer box, all in nm.
# Tap and metal1 run all round, the contacts sit along the middle of each
# side.
proc comparator::tap_ring {inner kind} {
    variable ring_width
    variable well_enclosure
    lassign $inner x1 y1 x2 y2
    lassign [dict get {p {psd psc} n {nsubdiff nsubdiffcont}} $kind] tap cut
    set left [expr {$x1 - $ring_width}]
    set bottom [expr {$y1 - $ring_width}]
    set right [expr {$x2 + $ring_width}]
    set top [expr {$y2 + $ring_width}]
    set half [expr {$ring_width / 2}]

    set shapes {}
    foreach layer [list $tap metal1] {
        lappend shapes [shape "" $layer $left $bottom $right $y1] [shape "" $layer $left $y2 $right $top] \
            [shape "" $layer $left $y1 $x1 $y2] [shape "" $layer $x2 $y1 $right $y2]
    }
    foreach y [list [expr {$bottom + $half}] [expr {$top - $half}]] {
        foreach x [spread [expr {$left + $half}] [expr {$right - $half}]] {
            lappend shapes {*}[tap_contact "" $cut $x $y]
        }
    }
    foreach x [list [expr {$left + $half}] [expr {$right - $half}]] {
        foreach y [spread [expr {$y1 + $half}] [expr {$y2 - $half}]] {
            lappend shapes {*}[tap_contact "" $cut $x $y]
        }
    }
    if {$kind eq "n"} {
        lappend shapes [shape "" nwell [expr {$left - $well_enclosure}] [expr {$bottom - $well_enclosure}] \
            [expr {$right + $well_enclosure}] [expr {$top + $well_enclosure}]]
    }
    foreach layer [list nwell $tap $cut locali mcon metal1] {
        foreach shape $shapes {
            if {[lindex $shape 1] eq $layer} {
                guard_ring::rect $layer {*}[lrange $shape 2 end]
            }
        }
    }
    return [list $left $bottom $right $top]
}

# supply lines tie the inner rings
proc comparator::tie_rings {geometry} {
    variable ring_width
    foreach ring [lrange [dict get $geometry rings] 1 end] {
        lassign [dict get $ring inner] x1 y1 x2 y2
        set sides [list [expr {$x1 - $ring_width / 2}] [expr {$x2 + $ring_width / 2}]]
        dict for {name row} [dict get $geometry rows] {
            foreach track [dict get $row tracks] {
                if {[dict get $track net] ne [dict get $ring net]} continue
                set y [line_y $row $track]
                if {$y < $y1 || $y > $y2} continue
                foreach x $sides {
                    if {$x >= [dict get $track lo] && $x <= [dict get $track hi]} {
                        square via1 $x $y 130 130
                    }
                }
            }
        }
    }
}

proc comparator::draw_instance {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [guard_ring::um $x] [guard_ring::um $y]
}

# Layer by layer, so that the diffusion lies under the poly that makes the
# gates and the lvt marking comes last.
proc comparator::draw_latch {shapes y} {
    foreach layer {nwell pdiff ndiff nsubdiff poly pmoslvt pdc ndc nsubdiffcont pc locali mcon metal1
            via1 metal2 via2 metal3 via3 metal4} {
        foreach shape $shapes {
            lassign $shape net kind x1 y1 x2 y2
            if {$kind eq $layer} {
                guard_ring::rect $layer $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]
            }
        }
    }
}

proc comparator::draw {geometry} {
    variable ports
    variable riser_width
    variable ring_width
    variable line_width

    set risers [dict create]
    foreach riser [dict get $geometry risers] {
        dict lappend risers [dict get $riser net] [dict get $riser x]
    }
    dict for {name row} [dict get $geometry rows] {
        draw_row $row $risers [dict get $geometry single]
    }
    draw_latch [dict get $geometry latch shapes] [dict get $geometry latch y]

    set half_riser [expr {$riser_width / 2}]
    foreach riser [dict get $geometry risers] {
        dict with riser {}
        guard_ring::rect metal3 [expr {$x - $half_riser}] [expr {$bottom - 250}] \
            [expr {$x + $half_riser}] [expr {$top + 250}]
    }

    # ring and instance joins
    set half_line [expr {$line_width / 2}]
    foreach link [dict get $geometry links] {
        lassign $link from to y
        guard_ring::rect metal2 [expr {min($from, $to) - 250}] [expr {$y - $half_line}] \
            [expr {max($from, $to) + 250}] [expr {$y + $half_line}]
        square via2 $from $y 140 140
        square via1 $to $y 130 130
    }
    foreach via [dict get $geometry vias] {
        lassign $via layer x y
        set half [dict get {via2 140 via3 160} $layer]
        square $layer $x $y $half $half
    }

    draw_instance pair_cc 0 [dict get $geometry pair y]
    draw_instance mirror_p 0 [dict get $geometry mirror y]

    set drawn {}
    foreach ring [dict get $geometry rings] {
        lappend drawn [tap_ring [dict get $ring inner] [dict get $ring kind]]
    }
    lassign $drawn substrate well
    tie_rings $geometry

    # ports
    lassign $substrate left bottom right top
    foreach riser [dict get $geometry risers] {
        set net [dict get $riser net]
        set index [lsearch -exact $ports $net]
        if {$net in {vdd vss} || $index < 0} continue
        set x [dict get $riser x]
        if {[dict get $riser bottom] < 0} {
            set y1 $bottom
        } else {
            set y1 [expr {$top - 400}]
        }
        guard_ring::label_port $net [expr {$index + 1}] [expr {($x - $half_riser) / 1000.0}] \
            [expr {$y1 / 1000.0}] [expr {($x + $half_riser) / 1000.0}] [expr {($y1 + 400) / 1000.0}] metal3
    }
    foreach {net ring} [list vdd $well vss $substrate] {
        lassign $ring left bottom right top
        set middle [expr {($bottom + $top) / 10 * 5}]
        guard_ring::label_port $net [expr {[lsearch -exact $ports $net] + 1}] \
            [expr {($left + 100) / 1000.0}] [expr {($middle - 200) / 1000.0}] \
            [expr {($left + 500) / 1000.0}] [expr {($middle + 200) / 1000.0}]
    }
    return $substrate
}

# layout check plan

proc comparator::shifted {rect y} {
    lassign $rect x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $y}] $x2 [expr {$y2 + $y}]]
}

proc comparator::plan {} {
    variable ring_width
    variable latch_column
    set geometry [geometry]
    set dummies {}
    dict for {name row} [dict get $geometry rows] {
        set bottom [expr {[dict get $row y] + [dict get $row diffusion_bottom]}]
        set found {}
        foreach island [dict get $row islands] {
            set layer [lindex [layers [dict get $island kind]] 2]
            foreach gate [dict get $island dummies] {
                lassign [channel $island $gate] left right
                lappend found [list [expr {abs($left + $right)}] [expr {$left < 0 ? "left" : "right"}] \
                    [dict create layer $layer \
                        rect [list $left $bottom $right [expr {$bottom + [dict get $island width]}]]]]
            }
        }

        # outermost dummy ends the row
        set ends {}
        foreach entry [lsort -integer -decreasing -index 0 $found] {
            lassign $entry - side dummy
            set place [expr {$side in $ends ? "inner island" : "end"}]
            lappend ends $side
            lappend dummies [dict merge $dummy [dict create where "$name row $side $place"]]
        }
    }

    # the input row of the latch, whose dummy gates are the outermost
    set frame [dict get $geometry latch frame]
    set x [lindex [dict get $frame gates] end]
    set left [expr {$x - [dict get $frame input_length] / 10 * 5}]
    set right [expr {$left + [dict get $frame input_length]}]
    set bottom [dict get $geometry latch y]
    set top [expr {$bottom + [dict get $frame widths input]}]
    foreach rect [list [list $left $bottom $right $top] [list [expr {-$right}] $bottom [expr {-$left}] $top]] \
            side {left right} {
        lappend dummies [dict create layer pmoslvt rect $rect where "latch row $side end"]
    }

    # the cross pairs' dummies, on the pfets and on the nfets
    set y [dict get $geometry latch y]
    set length [dict get $frame cross_length]
    set upper_top [dict get $frame upper_top]
    set lower_bottom [dict get $frame lower_bottom]
    set half [expr {$latch_column / 2}]
    foreach x [list [lindex [dict get $frame cross_x] 0] [lindex [dict get $frame dummy_x] 1]] place {inner end} {
        set left [expr {$x + $half}]
        set right [expr {$left + $length}]
        foreach {layer low high row} [list \
                pmos [expr {$upper_top - [dict get $frame widths cross]}] $upper_top "cross pfets" \
                nmos $lower_bottom [expr {$lower_bottom + [dict get $frame widths regen]}] "cross nfets"] {
            foreach rect [list [list $left [expr {$y + $low}] $right [expr {$y + $high}]] \
                    [list [expr {-$right}] [expr {$y + $low}] [expr {-$left}] [expr {$y + $high}]]] side {left right} {
                lappend dummies [dict create layer $layer rect $rect where "latch $row $side $place"]
            }
        }
    }

    set rings {}
    foreach ring [dict get $geometry rings] {
        lassign [dict get $ring inner] x1 y1 x2 y2
        set outer [list [expr {$x1 - $ring_width}] [expr {$y1 - $ring_width}] \
            [expr {$x2 + $ring_width}] [expr {$y2 + $ring_width}]]
        set kind [dict get $ring kind]
        lappend rings [dict create layers [list ${kind}subdiff ${kind}subdiffcont] \
            outer $outer inner [dict get $ring inner]]
    }
    foreach {instance label} {pair "input pair" mirror "bias mirror"} {
        set y [dict get $geometry $instance y]
        set plan [dict get $geometry $instance plan]
        foreach dummy [dict get $plan dummies] {
            dict set dummy rect [shifted [dict get $dummy rect] $y]
            dict set dummy where "$label [dict get $dummy where]"
            lappend dummies $dummy
        }
        foreach ring [dict get $plan rings] {
            dict set ring outer [shifted [dict get $ring outer] $y]
            dict set ring inner [shifted [dict get $ring inner] $y]
            lappend rings $ring
        }
    }
    return [dict create dummies $dummies rings $rings]
}

proc comparator::build {} {
    set geometry [geometry]
    # Loaded before build/mag joins the search path, so that an older build
    # is not read back and painted over.
    load comparator
    addpath build/mag
    set ring [draw $geometry]

    guard_ring::check_drc comparator
    guard_ring::write_views comparator

    lassign $ring left bottom right top
    set width [expr {($right - $left) / 1000.0}]
    set height [expr {($top - $bottom) / 1000.0}]
    puts [format "comparator: %.3f um by %.3f um, %.0f um2" $width $height [expr {$width * $height}]]
}

if {[file normalize [info script]] eq [file normalize [lindex $::argv end]]} {
    if {[catch {comparator::build} message]} {
        puts stderr "comparator: $message"
        exit 1
    }
    quit -noprompt
}
