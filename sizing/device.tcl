namespace eval size {
    variable thermal_voltage [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    variable eps_ox [expr {3.9 * 8.8541878128e-12}]
}

# hand model, EKV interpolation

proc size::inversion {id ispec_square ratio} {
    return [expr {$id / ($ispec_square * $ratio)}]
}

proc size::gm_id {ic n} {
    variable thermal_voltage
    return [expr {2.0 / ($n * $thermal_voltage * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
}

proc size::inversion_from_gm_id {gm_id n} {
    variable thermal_voltage
    set x [expr {$gm_id * $n * $thermal_voltage}]
    if {$x <= 0.0 || $x >= 1.0} {
        fail "gm/Id of $gm_id is out of reach for slope factor $n"
    }
    return [expr {(pow(2.0 / $x - 1.0, 2) - 1.0) / 4.0}]
}

proc size::vdsat {ic n} {
    variable thermal_voltage
    return [expr {2.0 * $thermal_voltage * sqrt($ic) + 2.0 * $thermal_voltage / $n}]
}

# linear interpolation in a table of {x y} rows sorted by x
proc size::interpolate {table x what} {
    set previous ""
    foreach row $table {
        lassign $row x1 y1
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {$x1 <= $x0} {
                fail "$what table is not sorted"
            }
            if {$x >= $x0 && $x <= $x1} {
                return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
            }
        }
        set previous $row
    }
    fail "$what of $x is outside the characterised range"
}

# The kit's charge model sees stronger inversion than its current model, so
# the intrinsic Cgs is taken per Cox W L at equal current per square from the
# characterisation rather than from the EKV closed form, which gave half.
proc size::device_point {model id w l} {
    variable eps_ox
    set n [dict get $model n]
    set ic [inversion $id [dict get $model ispec] [expr {$w / $l}]]
    set cox [expr {$eps_ox / [dict get $model toxe]}]
    set fraction [interpolate [dict get $model gate] [expr {$id * $l / $w}] "current per square"]
    set cgs [expr {$fraction * $cox * $w * $l * 1e-12 + [dict get $model cgso] * $w * 1e-6}]
    return [dict create ic $ic gm [expr {$id * [gm_id $ic $n]}] vdsat [vdsat $ic $n] \
        cgs $cgs cgd [expr {[dict get $model cgso] * $w * 1e-6}]]
}

# characterisation curves to slope factor and specific current per square
proc size::fit_ekv {vg id w l} {
    variable thermal_voltage
    set count [llength $vg]
    if {$count < 5 || $count != [llength $id]} {
        fail "characterisation curve for l $l is too short or ragged"
    }
    set best 0.0
    set slopes {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set low [lindex $id [expr {$k - 1}]]
        set high [lindex $id [expr {$k + 1}]]
        if {$low <= 0.0 || $high <= 0.0} {
            lappend slopes 0.0
            continue
        }
        set slope [expr {log($high / $low) / ([lindex $vg [expr {$k + 1}]] - [lindex $vg [expr {$k - 1}]])}]
        lappend slopes $slope
        if {$slope > $best} {
            set best $slope
        }
    }
    if {$best <= 0.0} {
        fail "characterisation curve for l $l has no subthreshold slope"
    }
    set n [expr {1.0 / ($thermal_voltage * $best)}]
    set estimates {}
    for {set k 1} {$k < $count - 1} {incr k} {
        set x [expr {[lindex $slopes [expr {$k - 1}]] * $n * $thermal_voltage}]
        if {$x < 0.35 || $x > 0.65} continue
        set ic [expr {(pow(2.0 / $x - 1.0, 2) - 1.0) / 4.0}]
        lappend estimates [expr {[lindex $id $k] / ($ic * $w / $l)}]
    }
    if {[llength $estimates] == 0} {
        fail "characterisation curve for l $l does not reach moderate inversion"
    }
    set estimates [lsort -real $estimates]
    return [dict create n $n ispec [lindex $estimates [expr {[llength $estimates] / 2}]]]
}

# mismatch

proc size::geometry_factor {coefficients w l} {
    lassign $coefficients a1 b1 c1 a2 b2 c2 a3 b3 c3
    return [expr {($a1*$b1/$l + $c1) * ($a2*$b2/$w + $c2) * ($a3*$b3/($w*$l) + $c3)}]
}

# simulation

proc size::deck_header {process temperature} {
    variable pdk_root
    return [join [list "* sizing characterisation" \
        ".lib $pdk_root/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".temp $temperature"] \n]
}

# gate sweeps of nfet_01v8 at each length, drain current and gate charge
# per length in sweep.txt
proc size::sweep_deck {lengths reference_w source drain} {
    set lines [list [deck_header tt 27]]
    set k 0
    set saves {}
    foreach l $lengths {
        incr k
        lappend lines "x$k d$k g s 0 sky130_fd_pr__nfet_01v8 w=$reference_w l=$l"
        lappend lines "vd$k d$k 0 $drain"
        lappend saves "@m.x$k.msky130_fd_pr__nfet_01v8\[cgs\]"
    }
    lappend lines "vs s 0 $source" "vg g 0 0.9" ".control" "set num_threads=1" \
        "save all [join $saves { }]" "dc vg $source [expr {$source + 1.2}] 0.005"
    set columns {}
    for {set j 1} {$j <= $k} {incr j} {
        lappend lines "let id$j = -i(vd$j)" "let cg$j = -@m.x$j.msky130_fd_pr__nfet_01v8\[cgs\]"
        lappend columns id$j cg$j
    }
    lappend lines "wrdata sweep.txt [join $columns { }]" ".endc" ".end"
    return [join $lines \n]
}

# slope factor, specific current per square and gate charge per length
proc size::ekv_fits {path lengths reference_w facts} {
    variable eps_ox
    set rows [read_columns $path]
    set models [dict create]
    set index 0
    set cox [expr {$eps_ox / [dict get $facts toxe]}]
    foreach l $lengths {
        set vg {}
        set id {}
        set gate {}
        foreach row $rows {
            if {[llength $row] != 4 * [llength $lengths]} {
                fail "characterisation output has [llength $row] columns: $row"
            }
            set current [lindex $row [expr {4 * $index + 1}]]
            lappend vg [lindex $row [expr {4 * $index}]]
            lappend id $current
            if {$current > 0.0} {
                lappend gate [list [expr {$current * $l / $reference_w}] \
                    [expr {[lindex $row [expr {4 * $index + 3}]] / ($cox * $reference_w * $l * 1e-12)}]]
            }
        }
        set fit [fit_ekv $vg $id $reference_w $l]
        set slope {}
        for {set k 1} {$k < [llength $id] - 1} {incr k} {
            set current [lindex $id $k]
            if {$current <= 0.0} continue
            set gm [expr {([lindex $id [expr {$k + 1}]] - [lindex $id [expr {$k - 1}]]) / \
                ([lindex $vg [expr {$k + 1}]] - [lindex $vg [expr {$k - 1}]])}]
            lappend slope [list [expr {$current * $l / $reference_w}] [expr {$gm * $l / $reference_w}]]
        }
        dict set fit slope $slope
        dict set fit toxe [dict get $facts toxe]
        dict set fit cgso [dict get $facts cgso]
        dict set fit gate $gate
        dict set models $l $fit
        incr index
    }
    return $models
}

proc size::start_run {name deck} {
    variable rundir
    set dir [file join $rundir $name]
    file mkdir $dir
    set handle [open [file join $dir run.sp] w]
    puts $handle $deck
    close $handle
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the path"
    }
    set pipe [open "|sh -c {cd [list $dir] && exec ngspice -b run.sp 2>&1}" r]
    return [list $name $dir $pipe]
}

# lines matching tolerated (a measure that a search expects to miss) are
# not failures
proc size::finish_run {run {tolerated ""}} {
    lassign $run name dir pipe
    set output [read $pipe]
    if {[catch {close $pipe} message]} {
        fail "ngspice run $name failed: $message"
    }
    set handle [open [file join $dir run.log] w]
    puts -nonewline $handle $output
    close $handle
    foreach line [regexp -all -inline -line {^.*(?:Error|error:).*$} $output] {
        if {$tolerated eq "" || ![regexp $tolerated $line]} {
            fail "ngspice run $name: $line"
        }
    }
    return $output
}

proc size::read_columns {path} {
    if {![file readable $path]} {
        fail "simulation output $path is missing"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        foreach value $line {
            if {![string is double -strict $value]} {
                close $handle
                fail "$path: unparsed line: $line"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} {
        fail "$path holds no data"
    }
    return $rows
}

proc size::printed {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
        fail "simulation printed no value for $name"
    }
    return $value
}
