# Dict files: a Tcl dict with '#' comments, as the spec and counts files are written

namespace eval dictfile {}

proc dictfile::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body ""
    foreach line [split $text \n] {
        regsub {#.*$} $line "" line
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "$path: not a Tcl dict"
    }
    return [dict create {*}$body]
}

proc dictfile::require {path body keys} {
    foreach key $keys {
        if {![dict exists $body $key]} {
            error "$path: no $key"
        }
    }
}
