proc read_text {path {what ""}} {
    if {![file readable $path]} {
        return -code error -errorcode TEXT [string trim "$what $path cannot be read"]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
