proc read_text {path {what ""}} {
    if {![file readable $path]} {
        return -code error -errorcode TEXT [string trim "$what $path cannot be read"]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the sizes array of a file of set commands, read in a safe interpreter
proc sizes_from_text {text} {
    set interp [interp create -safe]
    set status [catch {$interp eval $text} message]
    if {!$status} {
        set values [$interp eval {array get sizes}]
    }
    interp delete $interp
    if {$status} {
        return -code error -errorcode TEXT $message
    }
    return [dict create {*}$values]
}
