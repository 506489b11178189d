# Figure lines of a log

namespace eval figures {}

# Read "name = number" lines for the names asked; a name that is missing,
# repeated or not a number fails
proc figures::read {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} {
            error "figures: $name is printed more than once"
        }
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "figures: $name = '$value' is not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figures: the log has no line $name"
        }
    }
    return $found
}

# Read a whole file; who names the reader in the error when it is missing
proc figures::read_file {path {who figures}} {
    if {![file isfile $path]} {
        error "$who: $path is missing"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Read a file's figures
proc figures::from_file {path names} {
    return [figures::read [figures::read_file $path] $names]
}
