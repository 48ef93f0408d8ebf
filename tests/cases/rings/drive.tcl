# Calls a ring generator inside Magic as a caller cell would: RING_CALL holds the
# generator call, RING_HOST the caller's cell ("" keeps Magic's unnamed cell).
# Exits 1 when the call fails or the caller's edit cell and box are not kept.
set root [pwd]
foreach file [lsort [glob -nocomplain [file join $root layout lib *.tcl]]] {
    source $file
}
foreach file [lsort [glob -nocomplain [file join $root layout primitives *.tcl]]] {
    source $file
}
snap internal

set host $env(RING_HOST)
if {$host ne ""} {
    load $host
}
set before [cellname list window]
box 1um 2um 3um 4um
set box_before [box values]

set failed [catch {eval $env(RING_CALL)} message]
set after [cellname list window]
puts "edit cell before $before after $after"
if {$failed} {
    puts "generator error: $message"
}
if {$after ne $before || [box values] ne $box_before} {
    puts "caller's edit cell or box not kept"
    set failed 1
}
if {!$failed} {
    set ring [lindex $env(RING_CALL) 1]
    box 0 0 0 0
    getcell $ring
    select top cell
    puts "placed $ring in $after, bounding box [box values]"
}
exit $failed
