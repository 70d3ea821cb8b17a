package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches run.tcl]
set cases [file join $here cases sar]
set scratch [file join $root build sar]
file mkdir $scratch

set vdd 1.8
set lsb 0.01875
set defaults {hold 0.15e-9 logic 0.24e-9 window 0.75e-9 time_limit 2e-9}
set others {hold 0.3e-9 logic 0.4e-9 window 0.5e-9 time_limit 1.5e-9}
set signals {sample outp outn clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0
    bit5 bit4 bit3 bit2 bit1 bit0 done1 done2 done3 done4 done5 done6}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc centre {code} {
    return [expr {($code - 31.5) * $::lsb}]
}

# decks

proc pwl {name node points} {
    return "$name $node 0 pwl([join $points])"
}

# the ideal loop around sar_logic, with the parameters given to the instance
proc deck {title comparator parameters sources control} {
    set lines [list "* $title" ".param vdd=$::vdd"]
    foreach path [list [file join $::root benches sar_logic.spice] \
            [file join $::cases ideal_dac.spice] [file join $::cases ideal_comparator.spice]] {
        lappend lines ".include $path"
    }
    set instance ""
    dict for {name value} $parameters {
        append instance " $name=$value"
    }
    lappend lines \
        "vsupply vdd 0 {vdd}" \
        "vrp vrefp 0 0.6" \
        "vrn vrefn 0 0" \
        "bp vinp 0 v={vdd/2 + v(diff)/2}" \
        "bn vinn 0 v={vdd/2 - v(diff)/2}" \
        "xsar sample outp outn clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0" \
        "+ bit5 bit4 bit3 bit2 bit1 bit0 done1 done2 done3 done4 done5 done6 vdd 0 sar_logic$instance" \
        "xdac sample vinp vinn topp topn ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0" \
        "+ vrefp vrefn ideal_dac" \
        "xcomparator topp topn clkc outp outn $comparator" \
        {*}$sources \
        ".control" "set num_threads=1" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

# one code per 20 ns frame, sampling in the first 8 ns
proc code_deck {frames} {
    set first [lindex $frames 0]
    set points [list 0 [centre $first]]
    set control [list "tran 5p [expr {20 * [llength $frames]}]n"]
    set start 0
    foreach code $frames {
        if {$start > 0} {
            lappend points [expr {$start + 1}]n [lindex $points end] [expr {$start + 1.1}]n [centre $code]
        }
        lappend control "meas tran code_$code find v(code) at=[expr {$start + 19.9}]n"
        incr start 20
    }
    set sources [list \
        "vsample sample 0 pulse({vdd} 0 8n 20p 20p 11.98n 20n)" \
        [pwl vdiff diff $points] \
        "bcode code 0 v={32*(v(bit5) > vdd/2) + 16*(v(bit4) > vdd/2) + 8*(v(bit3) > vdd/2)\
            + 4*(v(bit2) > vdd/2) + 2*(v(bit1) > vdd/2) + (v(bit0) > vdd/2)}"]
    return [deck "codes $first to [lindex $frames end]" "ideal_comparator delay=0.5n" {} $sources $control]
}

# waveforms of every port, stepped finely for the timing
proc wave_deck {title comparator parameters sample diff stop} {
    set sources [list [pwl vsample sample $sample] [pwl vdiff diff $diff]]
    set control [list "tran 1p $stop 0 1p" "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt [join $::signals]"]
    return [deck $title $comparator $parameters $sources $control]
}

# runs, at most four ngspice at once, each in a folder of its own

set queue {}
set running 0

proc start {name text} {
    lappend ::queue $name $text
    launch
}

proc launch {} {
    while {$::running < 4 && [llength $::queue]} {
        set ::queue [lassign $::queue name text]
        set folder [file join $::scratch $name-[clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]]
        file mkdir $folder
        set ::folders($name) $folder
        if {[auto_execok ngspice] eq ""} {
            set ::outcomes($name) [list 1 "ngspice is not on the path"]
            continue
        }
        bench::write_text [file join $folder deck.sp] $text
        bench::write_text [file join $folder .spiceinit] [join $bench::init \n]\n
        set ::env(SPICE_USERINIT_DIR) $folder
        set here [pwd]
        cd $folder
        set failed [catch {open |[list timeout --kill-after=10 120 ngspice -b deck.sp 2>@1] r} pipe]
        cd $here
        if {$failed} {
            set ::outcomes($name) [list 1 $pipe]
            continue
        }
        fconfigure $pipe -blocking 0
        set ::logs($name) ""
        fileevent $pipe readable [list collect $name $pipe]
        incr ::running
    }
}

proc collect {name pipe} {
    append ::logs($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set log $::logs($name)
    bench::write_text [file join $::folders($name) run.log] $log
    set problems [bench::problems $log]
    if {[llength $problems]} {
        set ::outcomes($name) [list 1 "ngspice: [join [lrange $problems 0 2] {; }]"]
    } elseif {$status} {
        set ::outcomes($name) [list 1 "ngspice failed ($message)"]
    } else {
        set ::outcomes($name) [list 0 $log]
    }
    incr ::running -1
    set ::collected $name
    launch
}

# the log of a run, or its failure
proc finish {name} {
    while {![info exists ::outcomes($name)]} {
        vwait ::collected
    }
    lassign $::outcomes($name) status text
    if {$status} {
        error "run $name failed: $text, see $::folders($name)"
    }
    return $text
}

# readers

# the code of each frame, from code_N = value lines
proc codes {text frames} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*code_(\d+)\s*=\s*(.*?)\s*$} $line -> frame value]} continue
        if {$frame ni $frames || [dict exists $found $frame] || ![regexp $bench::number $value]
                || abs($value - round($value)) > 1e-6 || $value < 0 || $value > 63} {
            error "unparsed code line: [string trim $line]"
        }
        dict set found $frame [expr {int(round($value))}]
    }
    set missing [lmap frame $frames {expr {[dict exists $found $frame] ? [continue] : $frame}}]
    if {[llength $missing]} {
        error "no code printed for frame [join $missing {, }]"
    }
    return [lmap frame $frames {dict get $found $frame}]
}

# columns of a wrdata file with one time scale, by name
proc waves {path names} {
    set lines [split [string trim [bench::read_text $path waveforms]] \n]
    set header [lmap word [regexp -all -inline {\S+} [lindex $lines 0]] {string tolower $word}]
    if {[lindex $header 0] ne "time"} {
        error "no time column in $path"
    }
    set columns [dict create]
    foreach name [concat time $names] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "no column $name in $path"
        }
        dict set columns $name $index
    }
    # a line of numbers alone is also a tcl list
    set number [string trim $bench::number ^$]
    set pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set table [dict create]
    set count 0
    foreach line [lrange $lines 1 end] {
        if {![regexp $pattern $line] || [llength $line] != [llength $header]} {
            error "unparsed waveform line: [string trim $line]"
        }
        dict for {name index} $columns {
            dict lappend table $name [lindex $line $index]
        }
        incr count
    }
    if {$count < 2} {
        error "no waveform rows in $path"
    }
    return $table
}

# every pass of a signal through vdd/2, rising or falling
proc crossings {table name direction} {
    set level [expr {$::vdd / 2}]
    set times {}
    set side ""
    foreach time [dict get $table time] value [dict get $table $name] {
        set now [expr {$value > $level ? "high" : $value < $level ? "low" : $side}]
        if {$side ne "" && $now ne $side && ($now eq "high") == ($direction eq "rise")} {
            lappend times [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        if {$now ne ""} {
            set side $now
            set last_time $time
            set last_value $value
        }
    }
    return $times
}

proc count {table name direction {from 0} {to 1}} {
    set total 0
    foreach time [crossings $table $name $direction] {
        if {$time > $from && $time < $to} {
            incr total
        }
    }
    return $total
}

# the first pass after a time
proc edge {table name direction {after 0}} {
    foreach time [crossings $table $name $direction] {
        if {$time > $after} {
            return $time
        }
    }
    error [format "no %s of %s after %.4f ns" $direction $name [expr {$after * 1e9}]]
}

proc level {table name at} {
    foreach time [dict get $table time] value [dict get $table $name] {
        if {$time >= $at} {
            return [expr {$value > $::vdd / 2}]
        }
    }
    error [format "%s has no value at %.4f ns" $name [expr {$at * 1e9}]]
}

proc code_at {table at} {
    set code 0
    foreach bit {bit5 bit4 bit3 bit2 bit1 bit0} {
        set code [expr {2 * $code + [level $table $bit $at]}]
    }
    return $code
}

proc check {label value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        return [list [format "%s %.4f ns, not within %.0f ps of %.4f ns" \
            $label [expr {$value * 1e9}] [expr {$tolerance * 1e12}] [expr {$expected * 1e9}]]]
    }
    return {}
}

# waveforms are removed once read, and deck.sp is kept to run again
proc table {name} {
    if {![info exists ::tables($name)]} {
        finish $name
        set path [file join $::folders($name) waves.txt]
        set ::tables($name) [waves $path $::signals]
        file delete $path
    }
    return $::tables($name)
}

# the runs, longest first

set frames {}
for {set code 0} {$code < 64} {incr code} {
    lappend frames $code
}
foreach part {0 1 2 3} {
    start codes_$part [code_deck [lrange $frames [expr {16 * $part}] [expr {16 * $part + 15}]]]
}

set sampling {0 {vdd} 2n {vdd} 2.02n 0}
start silent [wave_deck "comparator never deciding" silent_comparator {} $sampling [list 0 [centre 37]] 22n]
start silent_others [wave_deck "comparator never deciding, other timing" silent_comparator $others \
    $sampling [list 0 [centre 37]] 20n]
start late [wave_deck "answers after the limit" "ideal_comparator delay=2.1n" {} $sampling [list 0 [centre 0]] 24n]
# sample rises again in the fourth step, while clkc is high
start reset [wave_deck "sample in mid conversion" "ideal_comparator delay=0.5n" {} \
    {0 {vdd} 2n {vdd} 2.02n 0 6.8n 0 6.82n {vdd} 14.8n {vdd} 14.82n 0} \
    [list 0 [centre 37] 8n [centre 37] 8.1n [centre 26]] 27n]
start timing [wave_deck "timing" "ideal_comparator delay=0.5n" {} $sampling [list 0 [centre 37]] 14n]
start timing_others [wave_deck "other timing" "ideal_comparator delay=0.5n" $others \
    $sampling [list 0 [centre 26]] 14n]
start broken [deck "no such comparator" no_such_comparator {} \
    [list "vsample sample 0 0" "vdiff diff 0 0"] [list "tran 10p 1n"]]

# the delays of a run with decisions, each step against the parameters
proc timing {name parameters} {
    set table [table $name]
    dict with parameters {}
    set wrong {}
    set fall [edge $table sample fall]
    set rise [edge $table clkc rise $fall]
    lappend wrong {*}[check hold [expr {$rise - $fall}] $hold 5e-12]
    for {set step 1} {$step <= 6} {incr step} {
        set clock [edge $table clkc fall $rise]
        set answers {}
        foreach output {outp outn} side {ctlp ctln} {
            foreach time [crossings $table $output rise] {
                if {$time > $rise && $time < $clock} {
                    lappend answers [list $time $side[expr {5 - $step}]]
                }
            }
        }
        if {[llength $answers] != 1} {
            error "step $step has [llength $answers] comparator answers"
        }
        lassign [lindex $answers 0] answer control
        lappend wrong {*}[check "step $step logic to clkc" [expr {$clock - $answer}] $logic 5e-12]
        if {$step < 6} {
            lappend wrong {*}[check "step $step logic to $control" \
                [expr {[edge $table $control rise $answer] - $answer}] $logic 5e-12]
            set rise [edge $table clkc rise $clock]
            lappend wrong {*}[check "step $step window" [expr {$rise - $clock}] $window 5e-12]
        }
    }
    if {[count $table clkc rise $clock]} {
        lappend wrong "clkc rises after the sixth decision"
    }
    return $wrong
}

# the fixed decisions of a run with none made, each against the limit
proc time_out {name parameters} {
    set table [table $name]
    dict with parameters {}
    set wrong {}
    set clock 0
    for {set step 1} {$step <= 6} {incr step} {
        set rise [edge $table clkc rise $clock]
        set clock [edge $table clkc fall $rise]
        lappend wrong {*}[check "step $step time-out" [expr {$clock - $rise - $logic}] $time_limit 10e-12]
    }
    return $wrong
}

# conversion

test sar-1 {the centre of every code converts to that code} -body {
    set wrong {}
    set read 0
    foreach part {0 1 2 3} {
        set part_frames [lrange $frames [expr {16 * $part}] [expr {16 * $part + 15}]]
        foreach code $part_frames result [codes [finish codes_$part] $part_frames] {
            if {$result != $code} {
                lappend wrong "$code gave $result"
            }
            incr read
        }
    }
    list $read $wrong
} -result {64 {}}

test sar-2 {a comparator that never decides gives the fixed bits, and the conversion ends} -body {
    set table [table silent]
    dict with defaults {}
    set fall [edge $table sample fall]
    set limit [expr {$hold + 6 * $time_limit + 5 * ($logic + $window) + 20e-12}]
    set done [expr {[edge $table done6 rise $fall] - $fall}]
    list [code_at $table 21.9e-9] [expr {$done <= $limit ? "in time" : [format "%.4f ns" [expr {$done * 1e9}]]}] \
        [count $table clkc rise $fall]
} -result {63 {in time} 6}

test sar-3 {a late answer the other way leaves one control per step} -body {
    set table [table late]
    set fall [edge $table sample fall]

    # the comparator must answer outn after every time-out, within the step
    set answers 0
    set clock $fall
    for {set step 1} {$step <= 6} {incr step} {
        set rise [edge $table clkc rise $clock]
        set clock [edge $table clkc fall $rise]
        foreach time [crossings $table outn rise] {
            if {$time > $rise + [dict get $defaults time_limit] && $time < $clock} {
                incr answers
            }
        }
    }

    set rises {}
    set high {}
    foreach k {4 3 2 1 0} {
        foreach side {ctlp ctln} {
            lappend rises $side$k [count $table $side$k rise]
            lappend high $side$k [level $table $side$k 23.9e-9]
        }
    }
    set bits [lmap bit {bit5 bit4 bit3 bit2 bit1} {level $table $bit 23.9e-9}]
    list $answers $rises $high $bits
} -result {6 {ctlp4 1 ctln4 0 ctlp3 1 ctln3 0 ctlp2 1 ctln2 0 ctlp1 1 ctln1 0 ctlp0 1 ctln0 0}\
    {ctlp4 1 ctln4 0 ctlp3 1 ctln3 0 ctlp2 1 ctln2 0 ctlp1 1 ctln1 0 ctlp0 1 ctln0 0} {1 1 1 1 1}}

test sar-4 {sample in mid conversion resets it, and the next frame converts} -body {
    set table [table reset]
    set logic [dict get $defaults logic]
    set rise [edge $table sample rise]
    set fall [edge $table sample fall $rise]
    set outputs {clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0}

    # what was high at the reset must fall within the logic delay
    set busy {}
    set slow {}
    foreach name $outputs {
        if {[level $table $name $rise]} {
            lappend busy $name
            set delay [expr {[edge $table $name fall $rise] - $rise}]
            if {$delay > $logic + 20e-12} {
                lappend slow [format "%s %.4f ns" $name [expr {$delay * 1e9}]]
            }
        }
    }

    # and nothing rises again, or stays set, while sampling
    set risen [lmap name $outputs {expr {[count $table $name rise $rise $fall] ? $name : [continue]}}]
    set set_bits [lmap name {bit5 bit4 bit3 bit2 bit1 bit0 done1 done2 done3 done4 done5 done6} {
        expr {[level $table $name [expr {$rise + $logic + 20e-12}]] ? $name : [continue]}
    }]
    list $busy $slow $risen $set_bits [code_at $table 26.9e-9]
} -result {{clkc ctlp4 ctln3 ctln2} {} {} {} 26}

# timing

test sar-5 {logic delay, window, hold and time-out, at the defaults and at other values} -body {
    concat [timing timing $defaults] [timing timing_others $others] \
        [time_out silent $defaults] [time_out silent_others $others]
} -result {}

# failures

test sar-6 {garbled and missing code lines fail} -body {
    set text "code_0 = 3.700000e+01\ncode_1 = 2.600000e+01\n"
    list [codes $text {0 1}] \
        [error_of {codes "code_0 = 3.700000e+01\ncode_1 = 2.6.0" {0 1}}] \
        [error_of {codes "code_0 = 3.650000e+01\ncode_1 = 2.600000e+01" {0 1}}] \
        [error_of {codes "code_0 = 6.400000e+01\ncode_1 = 2.600000e+01" {0 1}}] \
        [error_of {codes "code_0 = 3.700000e+01\ncode_0 = 3.700000e+01" {0 1}}] \
        [error_of {codes "code_0 = 3.700000e+01\ncode_1 = failed" {0 1}}] \
        [error_of {codes "code_0 = 3.700000e+01" {0 1}}] \
        [error_of {codes "" {0 1}}]
} -result {{37 26} {unparsed code line: code_1 = 2.6.0} {unparsed code line: code_0 = 3.650000e+01}\
    {unparsed code line: code_0 = 6.400000e+01} {unparsed code line: code_0 = 3.700000e+01}\
    {unparsed code line: code_1 = failed} {no code printed for frame 1} {no code printed for frame 0, 1}}

test sar-7 {garbled and missing waveform lines fail} -setup {
    set folder [file join $scratch readers-[pid]]
    file mkdir $folder
    proc written {text} {
        set path [file join $::folder waves.txt]
        bench::write_text $path $text
        return $path
    }
} -body {
    set good "time clkc\n0 0\n1e-9 1.8\n"
    list [dict get [waves [written $good] clkc] clkc] \
        [error_of {waves [written "time clkc\n0 0\n1e-9 1.8.0\n"] clkc}] \
        [error_of {waves [written "time clkc\n0 0\n1e-9\n"] clkc}] \
        [error_of {waves [written "time clkc\n0 0\n1e-9 1.8\n"] {clkc done6}}] \
        [error_of {waves [written "time clkc\n0 0\n"] clkc}] \
        [error_of {waves [written ""] clkc}] \
        [string match "waveforms * cannot be read" [error_of {waves [file join $folder absent.txt] clkc}]]
} -cleanup {
    file delete -force $folder
    rename written {}
} -result {{0 1.8} {unparsed waveform line: 1e-9 1.8.0} {unparsed waveform line: 1e-9}\
    {no column done6 in *} {no waveform rows in *} {no time column in *} 1} -match glob

test sar-8 {an edge or level that never came fails} -body {
    set table {time {0 1e-9 2e-9} clkc {0 1.8 0}}
    list [crossings $table clkc rise] [count $table clkc fall] \
        [error_of {edge $table clkc rise 0.5e-9}] [error_of {level $table clkc 3e-9}]
} -result {5e-10 1 {no rise of clkc after 0.5000 ns} {clkc has no value at 3.0000 ns}}

test sar-9 {an ngspice error fails the run} -body {
    error_of {finish broken}
} -match glob -result {run broken failed: ngspice: *no_such_comparator*}

# no run outlives the tests
foreach name [array names folders] {
    catch {finish $name}
}

cleanupTests
