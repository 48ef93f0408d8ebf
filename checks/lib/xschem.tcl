# Shared parts of the checks that read xschem files.
# The sourcing script sets check_name and provides fail.

# The whole text of FILE; a failure naming it as WHAT where it cannot be read.
proc read_text {file what} {
    if {![file isfile $file] || [catch {open $file r} handle]} {
        fail "no $what $file"
    }
    set text [read $handle]
    close $handle
    return $text
}
