package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches loop.tcl]
set cases [file join $here cases loop]
set fixtures [file join $here fixtures loop]
testConstraint ngspice [expr {[auto_execok ngspice] ne "" && [auto_execok stdbuf] ne ""}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_test_[pid]]
configure -tmpdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return $message
}

proc resistors {text} {
    llength [regexp -all -inline -line {^R\S*} $text]
}

proc nodes {text} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            R* - C* { lappend found {*}[lrange $words 1 2] }
            X* { lappend found {*}[lrange [lsearch -all -inline -not -glob $words *=*] 1 end-1] }
        }
    }
    lsort -unique $found
}

# pieces: two of vss, three of vdd and of vrefp, two of topp, p1 and hold
set small [join {
    ".subckt cdac topp vrefp vdd vss"
    "X0 vrefp__label1xt0 hold__label2xt0 p1__label3xt0 vss__label4xt0 sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.15"
    "X1 topp__label5xt0 p1__label3xt1 sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5"
    "X2 vdd__label6xt0 hold__label2xt1 vdd__label6xt1 vdd__label6xt1 sky130_fd_pr__pfet_01v8 w=4 l=0.15"
    "Rw0 vss vss__label4xt0 2.5"
    "Rw1 vdd vdd__label6xt0 1.5"
    "Rw2 vdd__label6xt0 vdd__label6xt1 3.0"
    "Rw3 vrefp vrefp__label1xn0 4.0"
    "Rw4 vrefp__label1xn0 vrefp__label1xt0 5.0"
    "Rw5 topp topp__label5xt0 6.0"
    "Rw6 p1__label3xt0 p1__label3xt1 7.0"
    "Rw7 hold__label2xt0 hold__label2xt1 8.0"
    "Cw0 topp__label5xt0 vss__label4xt0 1e-15"
    "Cw1 vrefp__label1xn0 vdd 2e-16"
    ".ends cdac"
} \n]

# merge of the pieces
test merge-1 {supplies merged: 5 of 8 resistors left, 11 of 14 nodes} -body {
    set text [loop::merge $small {vdd vss}]
    list [resistors $text] [llength [nodes $text]]
} -result {5 11}

test merge-2 {references merged too: 3 resistors left, the vrefp pieces one node} -body {
    set text [loop::merge $small {vdd vss vrefp vrefn}]
    list [resistors $text] [llength [nodes $text]] [regexp -line {^X0 vrefp hold__label2xt0 p1__label3xt0 vss } $text] \
        [regexp -line {^Cw1 vrefp vdd 2e-16$} $text]
} -result {3 9 1 1}

test merge-3 {every net merged: no resistor, one node per net, values and parameters kept} -body {
    set text [loop::merge $small all]
    list [resistors $text] [nodes $text] [regexp -line {^X0 .* ad=1 pd=5 as=1 ps=5 w=5 l=0.15$} $text] \
        [lindex [split $text \n] 0] [lindex [split $text \n] end]
} -result {0 {hold p1 topp vdd vrefp vss} 1 {.subckt cdac topp vrefp vdd vss} {.ends cdac}}

test merge-4 {a net that is not merged keeps its resistors and pieces} -body {
    set text [loop::merge $small {vss}]
    list [resistors $text] [regexp -line {^Rw4 vrefp__label1xn0 vrefp__label1xt0 5.0$} $text]
} -result {7 1}

test merge-5 {a resistor joining two nets, in either order} -body {
    list [failure {loop::merge "Rw5 topp__label5xn1 topn__label6xn2 12.0" {vss}}] \
        [failure {loop::merge "Rw5 topn topp__label5xn1 12.0" all}]
} -result {{line 1: resistor joins topp and topn} {line 1: resistor joins topn and topp}}

test merge-6 {a garbled resistor, capacitor or instance} -body {
    list [failure {loop::merge "Rw0 vss vss__label4xt0" {vss}}] \
        [failure {loop::merge "Cw0 a b 1e-15 2" {vss}}] \
        [failure {loop::merge "X0 sky130_fd_pr__cap_mim_m3_1 w=1" {vss}}]
} -result {{line 1: unparsed resistor: Rw0 vss vss__label4xt0} {line 1: unparsed capacitor: Cw0 a b 1e-15 2} {line 1: unparsed instance: X0 sky130_fd_pr__cap_mim_m3_1 w=1}}

# frames of the bench
test blocks-1 {the default frames write the conversion bench's own blocks} -body {
    set text [bench::read_text [file join $root benches conversion.sp] bench]
    expr {[loop::replace_blocks $text [loop::blocks [loop::codes $loop::default_frames]]] eq $text}
} -result 1

test blocks-2 {one frame pair: a step at 20 ns, code 16 a carry frame, no gain frames} -body {
    set blocks [loop::blocks [loop::codes {63 16}]]
    list [dict get $blocks input] [dict get $blocks control]
} -result [list "vdifferential differential 0 pwl(\n+ 0 {31.5*lsb} 20n {31.5*lsb} 20.1n {-15.5*lsb})" [join {
    "let frames = 2" "let stop = 40n" "let codes = vector(frames)" "let codes\[0\] = 63" "let codes\[1\] = 16"
    "let carry = vector(frames)*0" "let carry\[1\] = 1" "let gain_high = -1" "let gain_low = -1"
} \n]]

test blocks-3 {a repeated code adds no step, the threshold is 0 V} -body {
    dict get [loop::blocks [loop::codes {threshold 0 0 5 5}]] input
} -result "vdifferential differential 0 pwl(\n+ 0 0 20n 0 20.1n {-31.5*lsb}\n+ 60n {-31.5*lsb} 60.1n {-26.5*lsb})"

test codes-1 {codes past 63, negative, not a number, or a single frame} -body {
    list [failure {loop::codes {63 64}}] [failure {loop::codes {-1 16}}] [failure {loop::codes {63 x}}] \
        [failure {loop::codes {16}}] [loop::codes {63 threshold}]
} -result {{frame 64 is not a code from 0 to 63 or threshold} {frame -1 is not a code from 0 to 63 or threshold} {frame x is not a code from 0 to 63 or threshold} {at least two frames are needed, the energy leaves out the first} {63 -1}}

test gain-1 {gain frames: 63 first and the first 0 after a 0, else none} -body {
    list [loop::gain_frames {63 15 0 0 0}] [loop::gain_frames {15 63 0 0}] [loop::gain_frames {63 0 16 0}] \
        [loop::gain_frames {63 0 0}]
} -result {{0 3} {-1 -1} {-1 -1} {0 2}}

test replace-1 {a bench without both frame blocks} -body {
    set blocks [loop::blocks [loop::codes {63 16}]]
    list [failure {loop::replace_blocks "* bench\nv1 a 0 1" $blocks}] \
        [failure {loop::replace_blocks "* frames begin\nx\n* frames end" $blocks}] \
        [failure {loop::replace_blocks "* frames begin\n* frames begin\n* frames end\n* frames end" $blocks}]
} -result [lrepeat 3 {the bench's frame blocks are not two begin and end pairs}]

test parameter-1 {vrefp and the window set, a bench without the parameter fails} -body {
    set text ".param vrefp=0.641 vrefn=0\n.param hold=0.15n logic=0.24n window=0.75n time_limit=2n"
    list [loop::set_parameter [loop::set_parameter $text vrefp 0.635] window 1.0n] \
        [failure {loop::set_parameter "* bench" vrefp 0.6}]
} -result [list ".param vrefp=0.635 vrefn=0\n.param hold=0.15n logic=0.24n window=1.0n time_limit=2n" \
    {the bench sets no .param vrefp}]

# corners against the decks that signoff writes
proc kit_lines {lines} {
    lmap line $lines {regsub {\S*/libs\.tech/combined/} [string trim $line] {}}
}

foreach corner {tt ss ff} {
    test header-$corner "the $corner deck includes what signoff's $corner deck includes, in order" -body {
        set limits [loop::read_limits [file join $root signoff sar_backend.limits.toml]]
        set ours [loop::header [dict get $limits corners $corner] $corner [bench::pdk_root]]
        set theirs [split [string trim [bench::read_text [file join $fixtures signoff_${corner}_header.sp] fixture]] \n]
        expr {[kit_lines [lrange $ours 1 end]] eq [kit_lines [lrange $theirs 1 end]]}
    } -result 1
}

test header-1 {ss with res and cap nominal, a lone nominal, an unknown process or cap, a missing kit} -body {
    set corner {process ss vdd 1.62 temp 125 res nominal cap nominal}
    set lines [kit_lines [loop::header $corner ss [bench::pdk_root]]]
    list [lsearch -inline $lines *parameters_cap*] [lsearch -inline $lines *rescap/*__lin.spice] \
        [lsearch -inline $lines *parameters_fet*] \
        [failure {loop::header [dict replace $corner res low] ss [bench::pdk_root]}] \
        [failure {loop::header [dict replace $corner process xx] ss [bench::pdk_root]}] \
        [failure {loop::header [dict replace $corner cap huge] ss [bench::pdk_root]}] \
        [string match "model file * cannot be read" [failure {loop::header $corner ss /nonexistent}]]
} -result {{.include continuous/parameters_cap_nom.spice} {.include rescap/res_typical__cap_typical__lin.spice} {.include continuous/parameters_fet_ss.spice} {corner ss: the kit pairs res and cap nominal only with each other} {corner ss: process xx is not one of the kit's} {corner ss: cap huge is not nominal, high or low} 1}

# the locked limits
test limits-1 {corners and rows of the locked limits} -body {
    set limits [loop::read_limits [file join $root signoff sar_backend.limits.toml]]
    list [dict keys [dict get $limits corners]] [dict get $limits corners ss] \
        [dict get $limits specs conversion.carry_errors corners] [dict get $limits specs conversion.conv_ns max]
} -result {{tt ss ff} {process ss vdd 1.62 temp 125 res high cap high} {tt ss} 12.0}

test limits-2 {another kit, a garbled line, no corner, a missing file} -body {
    set path [makeFile {} limits.toml]
    set results {}
    foreach text {
        "kind = \"analog\"\nkit = \"nokit\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27"
        "kit = \"sky130\"\n\[\[corner\]\]\nname = \"tt\"\nprocess tt"
        "kit = \"sky130\"\n\[\[spec\]\]\nfigure = \"conversion.conv_ns\"\nmax = 12.0"
        "kit = \"sky130\"\n\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8\ntemp = 27"
    } {
        bench::write_text $path $text
        lappend results [regsub {^\S+limits.toml} [failure {loop::read_limits $path}] limits]
    }
    lappend results [string match "limits * cannot be read" [failure {loop::read_limits $path.none}]]
} -result {{limits: kit is nokit, not sky130} {limits line 4: unparsed line: process tt} {limits: no corner} {limits: a corner without process} 1}

# the frame table of a run
set written [bench::read_text [file join $cases ss_c_63_16.txt] case]
set names [bench::figures [bench::read_text [file join $root benches conversion.sp] bench]]

test table-1 {the written case: codes, decision times, residues and figures} -body {
    set table [loop::read_table $written {63 16} $names]
    set frame [lindex [dict get $table frames] 1]
    list [llength [dict get $table frames]] [dict get $frame code] [dict get $frame length] \
        [lindex [dict get $frame decisions] 5] [lindex [dict get $frame residues] 1] \
        [dict get [dict get $table figures] carry_margin_mv]
} -result {2 17 11.2696 11.2696 23.1561 -9.560000000e-01}

test table-2 {a residue line missing, a frame missing, an extra frame, a wrong input} -body {
    list [failure {loop::read_table [regsub -line {^frame 1 residues.*$} $written {}] {63 16} $names}] \
        [failure {loop::read_table $written {63 16 63} $names}] \
        [failure {loop::read_table $written {63} $names}] \
        [failure {loop::read_table $written {63 15} $names}]
} -result {{frame 1 has no residues line} {frame 2 is not in the output} {2 frames in the output, 1 were run} {frame 1 ran input 16, not 15}}

test table-3 {garbled frame lines and figures} -body {
    list [failure {loop::read_table [string map {"-18.287 0.956 mV" "-18.287 mV"} $written] {63 16} $names}] \
        [failure {loop::read_table [string map {"11.2696 ns" "11.2696 ps"} $written] {63 16} $names}] \
        [failure {loop::read_table [regsub -line {^(frame 0 decisions.*) ns$} $written {\1 mV}] {63 16} $names}] \
        [failure {loop::read_table "$written\nframe 1 residues 1 2 3 4 5 6 mV" {63 16} $names}] \
        [failure {loop::read_table [regsub -line {^conv_ns = .*$} $written {conv_ns = nan}] {63 16} $names}] \
        [failure {loop::read_table [regsub -line {^energy_pj = .*$} $written {}] {63 16} $names}]
} -result {{unparsed frame line: frame 1 residues -288.62 23.1561 -138.476 -55.2677 -18.287 mV} {unparsed frame line: frame 1 input 16 code 17 length 11.2696 ps} {unparsed frame line: frame 0 decisions 0.956512 2.85131 4.76607 6.74084 8.79559 11.1103 mV} {frame 1 has two residues lines} {unparsed figure line: conv_ns = nan} {no value printed for energy_pj}}

# judgement against the rows
set specs [dict get [loop::read_limits [file join $root signoff sar_backend.limits.toml]] specs]

proc judged {corner codes converted figures} {
    set frames [lmap code $converted {dict create code $code}]
    if {![dict exists $figures carry_errors]} {
        set wrong 0
        foreach code $codes got $converted {
            incr wrong [expr {$code in $loop::carry_codes && $got != $code}]
        }
        dict set figures carry_errors $wrong
    }
    loop::judge $corner $codes [dict create frames $frames figures $figures] $::specs
}

set good {conv_ns 11.0 gain_error_pct 0.5}

test judge-1 {a wrong carry code at ss and at tt, not judged at ff} -body {
    list [judged ss {63 16} {63 17} $good] [judged tt {0 47} {0 46} $good] [judged ff {63 16} {63 17} $good] \
        [judged ss {16 63} {17 62} $good]
} -result {{{code 16 after 63} {frame 1 converts code 16 to 17}} {{code 47 after 0} {frame 1 converts code 47 to 46}} {} {{code 16 after start} {frame 0 converts code 16 to 17}}}

test judge-2 {conv_ns just past 12 ns, and just inside} -body {
    list [judged ff {63 16} {63 16} {conv_ns 12.001 gain_error_pct 0}] [judged ff {63 16} {63 16} {conv_ns 11.999 gain_error_pct 0}]
} -result {{conv_ns {conv_ns 12.001 is above 12.0}} {}}

test judge-3 {gain error just past either limit, and not judged without gain frames} -body {
    list [judged tt {63 0 0} {63 0 0} {conv_ns 11 gain_error_pct 2.001}] \
        [judged tt {63 0 0} {63 0 0} {conv_ns 11 gain_error_pct -2.001}] \
        [judged tt {63 0 0} {63 0 0} {conv_ns 11 gain_error_pct 1.999}] \
        [judged tt {63 16} {63 16} {conv_ns 11 gain_error_pct 1000}]
} -result {{gain_error_pct {gain_error_pct 2.001 is above 2.0}} {gain_error_pct {gain_error_pct -2.001 is below -2.0}} {} {}}

test judge-4 {the bench's carry count against its frame lines, either way round} -body {
    list [failure {judged ss {63 16} {63 16} {carry_errors 1.0 conv_ns 11 gain_error_pct 0}}] \
        [failure {judged ff {63 16} {63 17} {carry_errors 0.0 conv_ns 11 gain_error_pct 0}}] \
        [judged tt {63 16} {63 16} {carry_errors 0.0 conv_ns 11 gain_error_pct 0}]
} -result {{the bench counts 1.0 carry errors and its frame lines 0} {the bench counts 0.0 carry errors and its frame lines 1} {}}

test sorted-1 {a listed miss is printed, an unlisted failure counts} -body {
    lassign [loop::sorted "ss rc" {{code 16 after 63} wrong conv_ns slow} {{ss rc code 16 after 63} "the wiring"}] counted listed seen
    list $counted $listed $seen
} -result {{{ss rc conv_ns: slow}} {{known miss: ss rc code 16 after 63: wrong (the wiring)}} {{ss rc code 16 after 63} {ss rc conv_ns}}}

proc concluded {failures misses_apply summary} {
    set loop::misses {{ss rc code 16 after 63} "the wiring" {ss rc code 47 after 0} "the gate"}
    set result [dict create run "ss rc" codes {63 16} misses_apply $misses_apply failures $failures summary $summary]
    lassign [loop::conclude [list folder $result]] text count
    list $count [lmap line [split $text \n] {expr {[string match "ss rc*" $line] ? $line : [continue]}}]
}

test conclude-1 {a listed miss that passes counts, a miss whose case did not run does not} -body {
    list [concluded {{code 16 after 63} wrong} 1 "ss rc 1"] [concluded {} 1 "ss rc 0"]
} -result {{0 {{ss rc 1}}} {1 {{ss rc 0} {ss rc code 16 after 63 passes but is listed as a known miss, take it off the list}}}}

test conclude-2 {other settings than the corner's own: a failure counts, the list is not read} -body {
    list [concluded {{code 16 after 63} wrong} 0 "ss rc 1"] [concluded {} 0 "ss rc 0"] [concluded {run {ngspice failed}} 1 ""]
} -result {{1 {{ss rc 1} {ss rc code 16 after 63: wrong}}} {0 {{ss rc 0}}} {1 {{ss rc run: ngspice failed}}}}

test covered-1 {a miss is judged only where its frame pair ran} -body {
    list [loop::covered {ss rc code 16 after 63} {63 16}] [loop::covered {ss rc code 16 after 63} {0 16}] \
        [loop::covered {ss rc code 16 after start} {16 63}] [loop::covered {ss rc gain_error_pct} {63 16}] \
        [loop::covered {ss rc conv_ns} {63 16}]
} -result {1 0 1 0 1}

# options and netlists
test options-1 {an unknown option, form or corner value, a bad vrefp or job count} -body {
    list [string match "unknown option -speed*" [failure {loop::options {-speed 2}}]] \
        [failure {loop::options {-form rlc}}] [failure {loop::options {-vrefp -0.6}}] \
        [failure {loop::options {-jobs 0}}] [failure {loop::options {-cap typical}}] \
        [dict get [loop::options {-form rc -frames {63 16}}] codes]
} -result {1 {form rlc is not one of c rc rc_refs_merged} {vrefp -0.6 is not a positive number} {jobs 0 is not a whole number from 1} {cap typical is not nominal, high or low} {63 16}}

test deck-1 {a frame pair with its own vrefp and window, the corner and the cells} -body {
    set bench [bench::read_text [file join $root benches conversion.sp] bench]
    set deck [split [loop::deck $bench {{* corner} {.temp 125}} {63 16} 0.635 1.0] \n]
    list [lindex $deck 0] [lrange $deck 1 2] [lsearch -all -inline -regexp $deck {^\.include (cdac|comparator|sar_backend)}] \
        [llength [lsearch -all -regexp $deck {^\.param vrefp=0\.635 }]] [llength [lsearch -all -regexp $deck {\mwindow=1\.0n\M}]] \
        [llength [lsearch -all $deck {let frames = 2}]] [llength [lsearch -all $deck {let frames = 14}]]
} -result {{* sar back end conversion, carry-code frames after far-end frames} {{* corner} {.temp 125}} {{.include cdac.spice} {.include comparator.spice} {.include sar_backend.spice}} 1 1 1 0}

# a frame pair through ngspice, on the ideal block of the conversion tests
proc noted {folder status message seconds} {
    set ::ran [list $folder $status $message]
}

test run-1 {a frame pair on the ideal block: codes right, the frame table read back, the gain left at 1000 %} -constraints ngspice -body {
    set folder [makeDirectory pair]
    set limits [loop::read_limits [file join $root signoff sar_backend.limits.toml]]
    set bench [bench::read_text [file join $root benches conversion.sp] bench]
    set header [loop::header [dict get $limits corners tt] tt [bench::pdk_root]]
    bench::write_text [file join $folder deck.sp] [loop::deck $bench $header {63 16} "" ""]\n
    set block [bench::read_text [file join $here cases conversion ideal_block.spice] block]
    bench::write_text [file join $folder sar_backend.spice] [regsub {\mcp=0\M} $block {cp=21.87f}]
    foreach cell {cdac comparator} {
        bench::write_text [file join $folder $cell.spice] "* the ideal block holds no $cell\n"
    }
    bench::write_text [file join $folder .spiceinit] [join $bench::init \n]\n
    bench::write_text [file join $folder loop.run] \
        [list corner tt form c codes {63 16} res nominal cap nominal vrefp "" window "" misses_apply 1]\n
    loop::launch [list $folder] 1 noted
    set loop::names [bench::figures $bench]
    set loop::specs [dict get $limits specs]
    set result [loop::evaluate $folder {*}[lrange $::ran 1 2] 1]
    set frames [dict get [loop::read_table [bench::read_text [file join $folder run.log] log] {63 16} $loop::names] frames]
    set residues [dict get [lindex $frames 1] residues]
    list [lmap frame $frames {dict get $frame code}] [dict get $result failures] [lindex [dict get $result summary] end-1] \
        [lmap value $residues {expr {$value > 0}}] [expr {abs([lindex $residues 0] + 15.5 * 18.75) < 1.0}]
} -result {{63 16} {} - {0 1 0 0 0 0} 1}

test netlist-1 {a missing or garbled cdac netlist, a comparator netlist without its subckt} -constraints ngspice -body {
    set garbled [makeFile ".subckt cdac a b\nRw0 a a__1\n.ends" cdac.spice]
    set comparator [makeFile ".subckt comparator inp inn clkc outp outn ibias vdd vss\n.ends" comparator.spice]
    set other [makeFile ".subckt pair_cc a b\n.ends" pair_cc.spice]
    set before [glob -nocomplain [file join $root build loop *]]
    set results [list [string match "extracted cdac * cannot be read" \
        [failure {loop::main [list -cdac /nonexistent/cdac.spice -comparator $comparator -corner tt -form c]}]] \
        [failure {loop::main [list -cdac $garbled -comparator $comparator -corner tt -form c]}] \
        [failure {loop::main [list -cdac $garbled -comparator $other -corner tt -form c]}]]
    lappend results [expr {[glob -nocomplain [file join $root build loop *]] eq $before}]
} -result {1 {line 2: unparsed resistor: Rw0 a a__1} {the comparator netlist holds no subckt comparator} 1}

cleanupTests
