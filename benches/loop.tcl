#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] run.tcl]
source [file join [file dirname [file normalize [info script]]] capacitance.tcl]

namespace eval loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits_path [file join $root signoff sar_backend.limits.toml]
    variable bench_path [file join $root benches conversion.sp]
    variable default_frames {63 15 63 16 63 31 0 0 32 0 47 0 48 threshold}
    variable carry_codes {15 16 31 32 47 48}
    variable frame_ns 20
    variable forms {c rc rc_refs_merged}
    variable usage "usage: tclsh benches/loop.tcl ?-corner tt|ss|ff|all? ?-form c|rc|rc_refs_merged|all?\
        ?-frames CODES? ?-vrefp V? ?-window NS? ?-res nominal|high|low? ?-cap nominal|high|low?\
        ?-jobs N? ?-cdac PATH? ?-comparator PATH? ?-read FOLDER?"

    # nets whose pieces are joined and whose resistors are dropped, per form
    variable merged_nets {
        c all
        rc {vdd vss}
        rc_refs_merged {vdd vss vrefp vrefn}
    }

    # failures at this revision with the corner's own res and cap, the
    # sizing's vrefp and the bench's window: key, then the reason
    variable misses {}
    foreach {form reason} {
        c "cap high: the far-end frame's memory (5.8 mV at code 16) and a gain 2.8 % high (design review L2, B1)"
        rc "the reference wiring's settling (design review L1) and the far-end frame's memory (13.2 mV at code 16)"
        rc_refs_merged "the far-end frame's memory, 10.5 mV at code 16 with the signal wiring (design review L2, B1)"
    } {
        set cases {{16 after 63} {47 after 0}}
        if {$form ne "c"} {
            lappend cases {31 after 63} {32 after 0}
        }
        foreach case $cases {
            lappend misses "ss $form code $case" $reason
        }
    }
    foreach case {{16 after 63} {47 after 0}} {
        lappend misses "tt rc code $case" \
            "the reference wiring's settling (design review L1): the residue read before the second decision is 8.1 mV on the right side and the bit is wrong; right in the forms without the reference resistance"
    }
    lappend misses "ss c gain_error_pct" "about +2.8 %, vrefp set from the hand Cp with cap high (design review L2)" \
        "ss rc gain_error_pct" "about -2.1 %, the 16 C0 step unsettled through the reference wiring (design review L1, D2)" \
        "ss rc_refs_merged gain_error_pct" "about +2.2 %, vrefp set from the hand Cp with cap high and the signal wiring (design review L2)"
}

proc loop::fail {message} {
    return -code error -errorcode LOOP $message
}

# the corners and rows of the locked limits
proc loop::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            if {![regexp {^"([^"]*)"$} $item -> string]} {
                fail "$where: unparsed list item $item"
            }
            lappend list $string
        }
        return $list
    }
    if {[regexp {^\{.*\}$} $text] || $text in {true false}} {
        return $text
    }
    if {[string is double -strict $text]} {
        return $text
    }
    fail "$where: unparsed value $text"
}

proc loop::read_limits {path} {
    set text [bench::read_text $path limits]
    set top [dict create]
    set corners [dict create]
    set rows {}
    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {^([^"#]*(?:"[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} continue
        set where "$path line $number"
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            if {$table ne ""} {
                lappend rows $table
            }
            set table [dict create kind $kind]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$where: unparsed line: $line"
        }
        set value [toml_value $value $where]
        if {$table eq ""} {
            dict set top $key $value
        } else {
            dict set table $key $value
        }
    }
    if {$table ne ""} {
        lappend rows $table
    }
    if {![dict exists $top kit] || [dict get $top kit] ne "sky130"} {
        fail "$path: kit is [expr {[dict exists $top kit] ? [dict get $top kit] : "not set"}], not sky130"
    }

    set specs [dict create]
    foreach table $rows {
        switch -- [dict get $table kind] {
            corner {
                foreach key {name process vdd temp} {
                    if {![dict exists $table $key]} {
                        fail "$path: a corner without $key"
                    }
                }
                set corner [dict create process [dict get $table process] vdd [dict get $table vdd] \
                    temp [dict get $table temp] res nominal cap nominal]
                foreach key {res cap} {
                    if {[dict exists $table $key]} {
                        dict set corner $key [dict get $table $key]
                    }
                }
                dict set corners [dict get $table name] $corner
            }
            spec {
                if {![dict exists $table figure]} {
                    fail "$path: a spec row without a figure"
                }
                dict set specs [dict get $table figure] $table
            }
        }
    }
    if {[dict size $corners] == 0} {
        fail "$path: no corner"
    }
    return [dict create corners $corners specs $specs]
}

# the model files of a corner, in the order that signoff includes them
proc loop::header {corner name pdk} {
    set combined [file join $pdk sky130A libs.tech combined]
    set process [dict get $corner process]
    if {![regexp {^(tt|ss|ff|sf|fs)$} $process]} {
        fail "corner $name: process $process is not one of the kit's"
    }
    set files {}
    set rescap {}
    foreach key {res cap} {
        set value [dict get $corner $key]
        if {$value ni {nominal high low}} {
            fail "corner $name: $key $value is not nominal, high or low"
        }
        lappend files [file join continuous parameters_${key}_[dict get {nominal nom high high low low} $value].spice]
        lappend rescap ${key}_[dict get {nominal typical high high low low} $value]
    }
    if {([dict get $corner res] eq "nominal") != ([dict get $corner cap] eq "nominal")} {
        fail "corner $name: the kit pairs res and cap nominal only with each other"
    }
    set files [linsert $files 0 [file join continuous parameters_fet_$process.spice]]
    foreach model {global fet bjt diodes resistors capacitors} {
        lappend files [file join continuous models_$model.spice]
    }
    lappend files [file join corners $process.spice] [file join corners $process specialized_cells.spice]
    lappend files [file join rescap [join $rescap __].spice] [file join rescap [join $rescap __]__lin.spice]

    set lines [list "* loop at $name, [dict get $corner vdd] V, [dict get $corner temp] C,\
        res [dict get $corner res], cap [dict get $corner cap]"]
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    foreach file $files {
        set path [file join $combined $file]
        if {![file isfile $path]} {
            fail "model file $path cannot be read"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# joins the pieces of the named nets, or of all nets, and drops their
# resistors; a resistor between two nets is an extraction fault
proc loop::merge {text nets} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $words 0] 0]]
        switch -- $kind {
            r {
                if {[llength $words] != 4} {
                    fail "line $number: unparsed resistor: $line"
                }
                lassign $words name one two value
                set first [capacitance::net $one]
                set second [capacitance::net $two]
                if {$first ne $second} {
                    fail "line $number: resistor joins $first and $second"
                }
                if {$nets eq "all" || $first in $nets} {
                    continue
                }
            }
            c {
                if {[llength $words] != 4} {
                    fail "line $number: unparsed capacitor: $line"
                }
                lassign $words name one two value
                set line [join [list $name [joined $one $nets] [joined $two $nets] $value]]
            }
            x {
                set nodes {}
                set rest {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0 || [llength $rest]} {
                        lappend rest $word
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] < 2} {
                    fail "line $number: unparsed instance: $line"
                }
                set model [lindex $nodes end]
                set nodes [lmap node [lrange $nodes 0 end-1] {joined $node $nets}]
                set line [join [concat [lindex $words 0] $nodes [list $model] $rest]]
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc loop::joined {node nets} {
    set net [capacitance::net $node]
    if {$nets eq "all" || $net in $nets} {
        return $net
    }
    return $node
}

# the input and the code list of conversion.sp for a list of frames
proc loop::codes {words} {
    set codes {}
    foreach word $words {
        if {$word eq "threshold"} {
            lappend codes -1
        } elseif {[regexp {^[0-9]+$} $word] && $word <= 63} {
            lappend codes [scan $word %d]
        } else {
            fail "frame $word is not a code from 0 to 63 or threshold"
        }
    }
    if {[llength $codes] < 2} {
        fail "at least two frames are needed, the energy leaves out the first"
    }
    return $codes
}

proc loop::level {code} {
    if {$code < 0} {
        return 0
    }
    return [format "{%g*lsb}" [expr {$code - 31.5}]]
}

proc loop::blocks {codes} {
    variable carry_codes
    variable frame_ns
    set steps {}
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set before [level [lindex $codes $index-1]]
        set after [level [lindex $codes $index]]
        if {$before ne $after} {
            set time [expr {$index * $frame_ns}]
            lappend steps "${time}n $before [format %g [expr {$time + 0.1}]]n $after"
        }
    }
    set lines [list "vdifferential differential 0 pwl("]
    set line "+ 0 [level [lindex $codes 0]]"
    if {[llength $steps]} {
        append line " [lindex $steps 0]"
    }
    lappend lines $line
    for {set index 1} {$index < [llength $steps]} {incr index 2} {
        lappend lines "+ [join [lrange $steps $index $index+1]]"
    }
    lset lines end "[lindex $lines end])"
    set input [join $lines \n]

    set frames [llength $codes]
    set lines [list "let frames = $frames" "let stop = [expr {$frames * $frame_ns}]n" "let codes = vector(frames)"]
    set index 0
    foreach code $codes {
        lappend lines "let codes\[$index\] = $code"
        incr index
    }
    lappend lines "let carry = vector(frames)*0"
    set index 0
    foreach code $codes {
        if {$code in $carry_codes} {
            lappend lines "let carry\[$index\] = 1"
        }
        incr index
    }
    lassign [gain_frames $codes] high low
    lappend lines "let gain_high = $high" "let gain_low = $low"
    return [dict create input $input control [join $lines \n]]
}

# a code 63 frame from the operating point and the first code 0 frame after a
# code 0 frame, or -1 for each
proc loop::gain_frames {codes} {
    if {[lindex $codes 0] != 63} {
        return {-1 -1}
    }
    for {set index 1} {$index < [llength $codes]} {incr index} {
        if {[lindex $codes $index] == 0 && [lindex $codes $index-1] == 0} {
            return [list 0 $index]
        }
    }
    return {-1 -1}
}

# the text between each "frames begin" line and its "frames end" line
proc loop::replace_blocks {text blocks} {
    set lines [split $text \n]
    set result {}
    set inside 0
    set order {input control}
    set count 0
    foreach line $lines {
        if {[regexp {^\*\s*frames begin\M} $line]} {
            if {$inside || $count >= [llength $order]} {
                fail "the bench's frame blocks are not two begin and end pairs"
            }
            lappend result $line {*}[split [dict get $blocks [lindex $order $count]] \n]
            set inside 1
            continue
        }
        if {[regexp {^\*\s*frames end\M} $line]} {
            if {!$inside} {
                fail "the bench's frame blocks are not two begin and end pairs"
            }
            set inside 0
            incr count
            lappend result $line
            continue
        }
        if {!$inside} {
            lappend result $line
        }
    }
    if {$inside || $count != [llength $order]} {
        fail "the bench's frame blocks are not two begin and end pairs"
    }
    return [join $result \n]
}

proc loop::set_parameter {text name value} {
    if {![regsub -line "^(\\.param\\M.*\\m$name=)(\\S+)" $text "\\1$value" text]} {
        fail "the bench sets no .param $name"
    }
    return $text
}

# the loop's deck: corner, model of the sar logic, cells, then the bench
proc loop::deck {bench header codes vrefp window} {
    variable root
    set lines [split $bench \n]
    set body [join [lrange $lines 1 end] \n]
    set body [replace_blocks $body [blocks $codes]]
    if {$vrefp ne ""} {
        set body [set_parameter $body vrefp $vrefp]
    }
    if {$window ne ""} {
        set body [set_parameter $body window ${window}n]
    }
    set deck [list [lindex $lines 0] {*}$header]
    foreach name {benches/sar_logic.spice} {
        lappend deck ".include [file join $root $name]"
    }
    lappend deck ".include cdac.spice" ".include comparator.spice" ".include sar_backend.spice" $body
    return [join $deck \n]
}

# the frame lines and the figures of a run's output
proc loop::read_table {text codes names} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set six "($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+($number)"
    set frames [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^frame\s} $line]} continue
        if {[regexp "^frame (\\d+) input (-?\\d+) code (\\d+) length ($number) ns$" $line -> index input code length]} {
            if {[dict exists $frames $index input]} {
                fail "frame $index has two input lines"
            }
            dict set frames $index input $input
            dict set frames $index code $code
            dict set frames $index length $length
        } elseif {[llength [set found [regexp -inline "^frame (\\d+) (decisions|residues) $six (ns|mV)$" $line]]]} {
            lassign $found - index key
            if {[lindex $found end] ne [dict get {decisions ns residues mV} $key]} {
                fail "unparsed frame line: $line"
            }
            if {[dict exists $frames $index $key]} {
                fail "frame $index has two $key lines"
            }
            dict set frames $index $key [lrange $found 3 end-1]
        } else {
            fail "unparsed frame line: $line"
        }
    }
    set table {}
    set index 0
    foreach code $codes {
        if {![dict exists $frames $index]} {
            fail "frame $index is not in the output"
        }
        set frame [dict get $frames $index]
        foreach key {input code length decisions residues} {
            if {![dict exists $frame $key]} {
                fail "frame $index has no $key line"
            }
        }
        if {[dict get $frame input] != $code} {
            fail "frame $index ran input [dict get $frame input], not $code"
        }
        lappend table $frame
        incr index
    }
    if {[dict size $frames] != [llength $codes]} {
        fail "[dict size $frames] frames in the output, [llength $codes] were run"
    }
    return [dict create frames $table figures [bench::values $text $names]]
}

# failures of a run against the rows of the limits, each with its key
proc loop::judge {corner codes table specs} {
    set failures {}
    set figures [dict get $table figures]
    foreach figure {carry_errors conv_ns gain_error_pct} {
        if {![dict exists $specs conversion.$figure]} {
            fail "the limits have no row on conversion.$figure"
        }
    }

    # wrong carry frames from the frame lines, which must agree with the
    # bench's own count
    set wrong {}
    set index 0
    foreach code $codes frame [dict get $table frames] {
        if {$code in $loop::carry_codes && [dict get $frame code] != $code} {
            set before [expr {$index == 0 ? "start" : [label [lindex $codes $index-1]]}]
            lappend wrong "code $code after $before" "frame $index converts code $code to [dict get $frame code]"
        }
        incr index
    }
    set counted [dict get $figures carry_errors]
    if {$counted != [llength $wrong] / 2} {
        fail "the bench counts $counted carry errors and its frame lines [expr {[llength $wrong] / 2}]"
    }
    set carry [dict get $specs conversion.carry_errors]
    if {![dict exists $carry corners] || $corner in [dict get $carry corners]} {
        lappend failures {*}$wrong
    }
    foreach figure {conv_ns gain_error_pct} {
        if {$figure eq "gain_error_pct" && [lindex [gain_frames $codes] 0] < 0} continue
        set row [dict get $specs conversion.$figure]
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} continue
        set value [dict get $figures $figure]
        if {[dict exists $row max] && $value > [dict get $row max]} {
            lappend failures $figure "$figure [format %.3f $value] is above [dict get $row max]"
        }
        if {[dict exists $row min] && $value < [dict get $row min]} {
            lappend failures $figure "$figure [format %.3f $value] is below [dict get $row min]"
        }
    }
    return $failures
}

proc loop::label {code} {
    expr {$code < 0 ? "threshold" : $code}
}

# failures that count and the lines of listed misses, for one run
proc loop::sorted {run failures misses} {
    set counted {}
    set listed {}
    set seen {}
    foreach {key text} $failures {
        set name "$run $key"
        lappend seen $name
        if {[dict exists $misses $name]} {
            lappend listed "known miss: $name: $text ([dict get $misses $name])"
        } else {
            lappend counted "$name: $text"
        }
    }
    return [list $counted $listed $seen]
}

proc loop::format_run {title codes table} {
    set lines [list $title [format "%5s %9s %4s  %-41s  %-47s %7s" frame in out "decisions (ns)" "residues (mV)" conv]]
    set index 0
    foreach code $codes frame [dict get $table frames] {
        set mark [expr {$code in $loop::carry_codes ? ($code == [dict get $frame code] ? "" : "  wrong") : ""}]
        lappend lines [format "%5d %9s %4d  %-41s  %-47s %7.3f%s" $index [label $code] [dict get $frame code] \
            [join [lmap value [dict get $frame decisions] {format %6.3f $value}]] \
            [join [lmap value [dict get $frame residues] {format %7.2f $value}]] \
            [dict get $frame length] $mark]
        incr index
    }
    foreach {name value} [dict get $table figures] {
        lappend lines [format "%-16s %s" $name $value]
    }
    return [join $lines \n]
}

proc loop::options {arguments} {
    variable forms
    variable usage
    variable default_frames
    set options [dict create corner all form all frames $default_frames vrefp "" window "" res "" cap "" jobs 3 read "" \
        cdac [file join $loop::root build extracted cdac.spice] \
        comparator [file join $loop::root build extracted comparator.spice]]
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $key]} {
            fail "unknown option $option; $usage"
        }
        dict set options $key $value
    }
    if {[dict get $options form] eq "all"} {
        dict set options form $forms
    }
    foreach form [dict get $options form] {
        if {$form ni $forms} {
            fail "form $form is not one of $forms"
        }
    }
    foreach key {vrefp window} {
        set value [dict get $options $key]
        if {$value ne "" && (![string is double -strict $value] || $value <= 0.0)} {
            fail "$key $value is not a positive number"
        }
    }
    foreach key {res cap} {
        if {[dict get $options $key] ni {"" nominal high low}} {
            fail "$key [dict get $options $key] is not nominal, high or low"
        }
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        fail "jobs [dict get $options jobs] is not a whole number from 1"
    }
    dict set options codes [codes [dict get $options frames]]
    return $options
}

# runs waiting, and pipes of the runs under way; each finished run goes to
# the done command with its folder, exit status, message and seconds
proc loop::launch {queue jobs done} {
    variable running [dict create]
    variable waiting $queue
    variable finished 0
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            set folder [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set here [pwd]
            set ::env(SPICE_USERINIT_DIR) $folder
            cd $folder
            set pipe [open [list | stdbuf -oL ngspice -b deck.sp 2>@1] r]
            cd $here
            set log [open [file join $folder run.log] w]
            bench::write_text [file join $folder started] [clock seconds]\n
            fconfigure $pipe -blocking 0
            dict set running $pipe [list $folder $log [clock seconds] $done]
            fileevent $pipe readable [list loop::collect $pipe]
        }
        vwait loop::finished
    }
}

proc loop::collect {pipe} {
    variable running
    variable finished
    lassign [dict get $running $pipe] folder log start done
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $log
    dict unset running $pipe
    {*}$done $folder $status $message [expr {[clock seconds] - $start}]
    incr finished
}

# the report of one finished run, from its folder
proc loop::evaluate {folder status message seconds} {
    variable names
    variable specs
    set run [bench::read_text [file join $folder loop.run] settings]
    foreach key {corner form codes res cap vrefp window misses_apply} {
        if {![dict exists $run $key]} {
            fail "[file join $folder loop.run] has no $key"
        }
    }
    set label "[dict get $run corner] [dict get $run form]"
    set codes [dict get $run codes]
    set result [dict create run $label codes $codes misses_apply [dict get $run misses_apply] failures {} summary "" report ""]
    set text [bench::read_text [file join $folder run.log] log]
    set problems [bench::problems $text]
    if {$status || [llength $problems]} {
        dict set result failures [list run "ngspice failed: [join [concat [expr {$status ? $message : {}}] \
            [lrange $problems 0 2]] {; }]"]
        return $result
    }
    if {[catch {read_table $text $codes $names} table]} {
        dict set result failures [list run $table]
        return $result
    }
    set vrefp [expr {[dict get $run vrefp] eq "" ? "the sizing's vrefp" : "vrefp [dict get $run vrefp] V"}]
    set window [expr {[dict get $run window] eq "" ? "" : ", window [dict get $run window] ns"}]
    set title "$label, res [dict get $run res], cap [dict get $run cap], $vrefp$window, $seconds s"
    set report [format_run $title $codes $table]
    bench::write_text [file join $folder loop.txt] $report\n
    set figures [dict get $table figures]
    dict set result report $report
    dict set result failures [judge [dict get $run corner] $codes $table $specs]
    set gain -
    if {[lindex [gain_frames $codes] 0] >= 0} {
        set gain [format %+.2f [dict get $figures gain_error_pct]]
    }
    dict set result summary [format "%-6s %-15s %6s %9.3f %8.3f %9s %9.2f" {*}$label \
        [format %.0f [dict get $figures carry_errors]] [dict get $figures carry_margin_mv] \
        [dict get $figures conv_ns] $gain [dict get $figures energy_pj]]
    return $result
}

proc loop::finished_run {folder status message seconds} {
    variable results
    if {[catch {evaluate $folder $status $message $seconds} result]} {
        set result [dict create run [file tail $folder] codes {} misses_apply 0 failures [list run $result] \
            summary "" report ""]
    }
    if {[dict get $result report] ne ""} {
        puts \n[dict get $result report]
    }
    lappend results $folder $result
}

# the summary, the listed misses and the failures that count; misses hold
# only for runs with the corner's own res and cap, vrefp and window
proc loop::conclude {results} {
    variable misses
    set counted {}
    set listed {}
    set summary {}
    foreach {folder result} $results {
        set run [dict get $result run]
        set known [expr {[dict get $result misses_apply] ? $misses : {}}]
        lassign [sorted $run [dict get $result failures] $known] more found seen
        lappend counted {*}$more
        lappend listed {*}$found
        if {[dict get $result summary] eq ""} continue
        lappend summary [dict get $result summary]
        dict for {name reason} $known {
            if {[lrange $name 0 1] eq $run && $name ni $seen && [covered $name [dict get $result codes]]} {
                lappend counted "$name passes but is listed as a known miss, take it off the list"
            }
        }
    }

    set lines [list "" [format "%-6s %-15s %6s %9s %8s %9s %9s" corner form errors margin_mv conv_ns gain_pct energy_pj]]
    lappend lines {*}[lsort $summary]
    if {[llength $listed]} {
        lappend lines "" {*}$listed
    }
    if {[llength $counted]} {
        lappend lines "" {*}$counted
    }
    return [list [join $lines \n] [llength $counted]]
}

proc loop::main {arguments} {
    variable root
    variable limits_path
    variable bench_path
    variable merged_nets
    variable names
    variable specs
    variable results {}
    set options [options $arguments]
    foreach tool {ngspice stdbuf} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the path"
        }
    }
    set limits [read_limits $limits_path]
    set specs [dict get $limits specs]
    set corners [dict get $limits corners]
    set chosen [dict get $options corner]
    if {$chosen eq "all"} {
        set chosen [dict keys $corners]
    }
    foreach corner $chosen {
        if {![dict exists $corners $corner]} {
            fail "corner $corner is not one of [dict keys $corners]"
        }
    }
    set bench [bench::read_text $bench_path bench]
    set names [bench::figures $bench]
    set codes [dict get $options codes]
    set misses_apply [expr {[dict get $options vrefp] eq "" && [dict get $options window] eq ""
        && [dict get $options res] eq "" && [dict get $options cap] eq ""}]

    # a finished run folder is read again without simulating
    if {[dict get $options read] ne ""} {
        set parent [file normalize [dict get $options read]]
        foreach folder [lsort [glob -nocomplain -type d [file join $parent *]]] {
            if {![file isfile [file join $folder loop.run]] || ![file isfile [file join $folder run.log]]} continue
            set started [string trim [bench::read_text [file join $folder started] "start time"]]
            if {![string is integer -strict $started]} {
                fail "[file join $folder started] holds no start time"
            }
            finished_run $folder 0 "" [expr {[file mtime [file join $folder run.log]] - $started}]
        }
        if {[llength $results] == 0} {
            fail "$parent holds no finished run"
        }
        lassign [conclude $results] text count
        puts $text
        return $count
    }

    set cdac [bench::read_text [dict get $options cdac] "extracted cdac"]
    set comparator [bench::read_text [dict get $options comparator] "extracted comparator"]
    foreach {text cell} [list $cdac cdac $comparator comparator] {
        if {![regexp -line "^\\.subckt\\s+$cell\\M" $text]} {
            fail "the $cell netlist holds no subckt $cell"
        }
    }
    set block [bench::read_text [file join $root netlist sar_backend.spice] "block netlist"]

    set prepared {}
    set merged [dict create]
    foreach corner $chosen {
        set settings [dict get $corners $corner]
        foreach key {res cap} {
            if {[dict get $options $key] ne ""} {
                dict set settings $key [dict get $options $key]
            }
        }
        set header [header $settings $corner [bench::pdk_root]]
        set deck [deck $bench $header $codes [dict get $options vrefp] [dict get $options window]]
        foreach form [dict get $options form] {
            if {![dict exists $merged $form]} {
                dict set merged $form [merge $cdac [dict get $merged_nets $form]]
            }
            set run [dict create corner $corner form $form codes $codes res [dict get $settings res] \
                cap [dict get $settings cap] vrefp [dict get $options vrefp] window [dict get $options window] \
                misses_apply $misses_apply]
            lappend prepared $run $deck
        }
    }

    set parent [file join $root build loop [clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]]
    set queue {}
    foreach {run deck} $prepared {
        set folder [file join $parent [dict get $run corner]-[dict get $run form]]
        file mkdir $folder
        bench::write_text [file join $folder deck.sp] $deck\n
        bench::write_text [file join $folder cdac.spice] [dict get $merged [dict get $run form]]\n
        bench::write_text [file join $folder comparator.spice] $comparator
        bench::write_text [file join $folder sar_backend.spice] $block
        bench::write_text [file join $folder .spiceinit] [join $bench::init \n]\n
        bench::write_text [file join $folder loop.run] $run\n
        lappend queue $folder
    }
    puts "run folder [file join {*}[lrange [file split $parent] [llength [file split $root]] end]],\
        [llength $queue] runs, [dict get $options jobs] at a time"
    launch $queue [dict get $options jobs] loop::finished_run
    lassign [conclude $results] text count
    puts $text
    return $count
}

# whether the frames of a run hold the case that a miss names
proc loop::covered {name codes} {
    set words [lrange $name 2 end]
    if {[lindex $words 0] ne "code"} {
        return [expr {[lindex $words 0] ne "gain_error_pct" || [lindex [gain_frames $codes] 0] >= 0}]
    }
    lassign $words - code - before
    for {set index 0} {$index < [llength $codes]} {incr index} {
        set previous [expr {$index == 0 ? "start" : [label [lindex $codes $index-1]]}]
        if {[lindex $codes $index] == $code && $previous eq $before} {
            return 1
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $argv} failed]} {
        puts stderr "loop.tcl: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
