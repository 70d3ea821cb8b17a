namespace eval size {}

proc size::kit_dir {pdk_root kit} {
    if {$kit ne "sky130A"} {
        fail "kit $kit is not supported: the models are read from sky130A only"
    }
    set dir [file join $pdk_root $kit libs.tech combined continuous]
    if {![file isdirectory $dir]} {
        fail "model folder $dir is missing"
    }
    return $dir
}

proc size::number {text path what} {
    if {![string is double -strict $text]} {
        fail "$path: $what is not a number ($text)"
    }
    return [expr {double($text)}]
}

# a corner parameter is written {nominal+corner_factor*shift}
proc size::corner_param {text name path} {
    set pattern "\\.param\\s+${name}\\s*=\\s*\\{(\[^+\}\]+)\\+corner_factor\\*(\[^\}\]+)\\}"
    if {![regexp $pattern $text -> nominal shift]} {
        fail "$path: parameter $name is missing or not in the expected form"
    }
    return [expr {[number $nominal $path $name] + [number $shift $path $name]}]
}

proc size::global_param {text name path} {
    if {![regexp "\\+\\s*${name}\\s*=\\s*(\[^ ;\\n\]+)" $text -> value]} {
        fail "$path: parameter $name is missing"
    }
    return [number $value $path $name]
}

proc size::subckt_body {text device path} {
    set start [string first ".subckt  $device " $text]
    if {$start < 0} {
        set start [string first ".subckt $device " $text]
    }
    if {$start < 0} {
        fail "$path: subcircuit $device is missing"
    }
    set stop [string first ".ends" $text $start]
    if {$stop < 0} {
        fail "$path: subcircuit $device has no end"
    }
    return [string range $text $start $stop]
}

# the nfet threshold shift, mismatch included, is scaled by
# (a*b/l+c)*(d*e/w+f)*(g*h/(w*l)+i)
proc size::geometry_coefficients {body path} {
    set number {([-+0-9.eE]+)}
    set pattern "delvto\\s*=\\s*\\{swx_vth\\*\\(${number}\\*${number}/l\\+${number}\\)\\*\\(${number}\\*${number}/w\\+${number}\\)\\*\\(${number}\\*${number}/\\(w\\*l\\)\\+${number}\\)\\}"
    if {![regexp $pattern $body -> a1 b1 c1 a2 b2 c2 a3 b3 c3]} {
        fail "$path: the nfet_01v8 geometry factor is not in the expected form"
    }
    set coefficients {}
    foreach value [list $a1 $b1 $c1 $a2 $b2 $c2 $a3 $b3 $c3] {
        lappend coefficients [number $value $path "geometry factor"]
    }
    return $coefficients
}

proc size::kit_facts {pdk_root kit} {
    set dir [kit_dir $pdk_root $kit]
    set facts [dict create]

    set path [file join $dir models_global.spice]
    set text [read_text $path "model file"]
    foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        dict set facts mismatch.$device \
            [expr {1e3 * [global_param $text sw_mm_vth0_sky130_fd_pr__$device $path]}]
    }

    set path [file join $dir models_fet.spice]
    set text [read_text $path "model file"]
    set body [subckt_body $text sky130_fd_pr__nfet_01v8 $path]
    dict set facts geometry.nfet_01v8 [geometry_coefficients $body $path]
    if {![regexp {toxe\s*=\s*([-+0-9.eE]+)} $body -> toxe]} {
        fail "$path: toxe of nfet_01v8 is missing"
    }
    dict set facts toxe [number $toxe $path toxe]
    if {![regexp {cgso\s*=\s*\{([-+0-9.eE]+)/} $body -> cgso]} {
        fail "$path: cgso of nfet_01v8 is missing"
    }
    dict set facts cgso [number $cgso $path cgso]

    foreach corner {nom high low} {
        set path [file join $dir parameters_cap_$corner.spice]
        set text [read_text $path "model file"]
        dict set facts mim.$corner.ca [corner_param $text sw_cap_mim_ca $path]
        dict set facts mim.$corner.dw [corner_param $text sw_cap_mim_dw $path]
    }
    return $facts
}
