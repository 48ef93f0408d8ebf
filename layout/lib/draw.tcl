# Small drawing helpers shared by the generators: coordinates in microns.
namespace eval draw {}

proc draw::rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

proc draw::erase_rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $type
}

# Label a port on a drawn shape of the top cell.
proc draw::port {name type x1 y1 x2 y2 {direction inout}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $type
    # A bare port here would call draw::port itself, and Magic refuses ::port
    magic::port make
    magic::port $name class $direction
}

# Generator options as key value pairs. A misspelt key is an error, because
# a silently ignored "isolated 1" would draw a ring with no buried layer.
proc draw::options {generator given defaults {required {}}} {
    if {[llength $given] % 2} {
        error "$generator: options come in key value pairs: $given"
    }
    dict for {key value} $given {
        if {![dict exists $defaults $key] && $key ni $required} {
            error "$generator: unknown option $key"
        }
    }
    foreach key $required {
        if {![dict exists $given $key]} {
            error "$generator: option $key is needed"
        }
    }
    return [dict merge $defaults $given]
}

# Start drawing cell NAME and return what draw::end_cell needs to go back to the caller's edit cell.
proc draw::begin_cell {name} {
    set previous [cellname list window]
    pushbox
    load $name -silent
    return $previous
}

proc draw::end_cell {previous} {
    # (UNNAMED) cannot be loaded by name, a bare load returns to it
    if {$previous eq "(UNNAMED)"} {
        load
    } else {
        load $previous -silent
    }
    popbox
}

# Loads CELL for editing. Without a display the box keeps the old cell's coordinates, so it is reset.
proc draw::enter {cell} {
    load $cell
    box 0 0 0 0
}

# Extent of TYPES inside a window of CELL as {x1 y1 x2 y2} in microns. Ask for allm1 rather than
# metal1, because a contact tile is a type of its own.
proc draw::span {cell types x1 y1 x2 y2} {
    set edit [cellname list window]
    draw::enter $cell
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $types
    set saved [units]
    units microns
    set extent [select bbox]
    units {*}$saved
    select clear
    draw::enter $edit
    lassign $extent x1 y1 x2 y2
    # an empty selection reports one grid square at the origin
    if {$x2 - $x1 < 0.01} {
        error "no $types in $cell"
    }
    return $extent
}

# Bounding box of CELL in microns
proc draw::extent {cell} {
    set edit [cellname list window]
    draw::enter $cell
    select top cell
    set saved [units]
    units microns
    set extent [box values]
    units {*}$saved
    select clear
    draw::enter $edit
    return $extent
}

# Tap rings work in integer nanometres on the 5 nm grid; round picks
# nearest, down or up (down and up keep a box's edges outside the box)
proc draw::nm {microns {round nearest}} {
    set steps [expr {$microns * 200.0}]
    switch -- $round {
        nearest {set steps [expr {round($steps)}]}
        down {set steps [expr {floor($steps + 1e-6)}]}
        up {set steps [expr {ceil($steps - 1e-6)}]}
        default {error "draw::nm: round is nearest, down or up, not $round"}
    }
    return [expr {5 * int($steps)}]
}

proc draw::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

# Centre line of a ring of band width WIDTH (nm) around the inner box BOX (um),
# widened just enough that each side spans a whole number of contact pitches.
proc draw::ring_frame {box width pitch} {
    if {[llength $box] != 4} {
        error "ring box {$box} is not {x1 y1 x2 y2}"
    }
    lassign $box x1 y1 x2 y2
    set x1 [draw::nm $x1 down]
    set y1 [draw::nm $y1 down]
    set x2 [draw::nm $x2 up]
    set y2 [draw::nm $y2 up]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty ring box {$box}"
    }
    set frame {}
    foreach {low high} [list $x1 $x2 $y1 $y2] {
        set span [expr {$high - $low + $width}]
        set count [expr {($span + $pitch - 1) / $pitch}]
        set extra [expr {$count * $pitch - $span}]
        set below [expr {($extra / 2 / 5) * 5}]
        lappend frame [expr {$low - $below - $width / 2}] \
            [expr {$high + $extra - $below + $width / 2}] $count
    }
    lassign $frame cx1 cx2 nx cy1 cy2 ny
    return [list $cx1 $cy1 $cx2 $cy2 $nx $ny]
}

# Paint TYPE as a closed band of width WIDTH (nm) on the frame's centre line
proc draw::ring_band {type frame width} {
    lassign $frame cx1 cy1 cx2 cy2
    set half [expr {$width / 2}]
    set outer [list [expr {$cx1 - $half}] [expr {$cy1 - $half}] \
                   [expr {$cx2 + $half}] [expr {$cy2 + $half}]]
    set inner [list [expr {$cx1 + $width - $half}] [expr {$cy1 + $width - $half}] \
                   [expr {$cx2 - $width + $half}] [expr {$cy2 - $width + $half}]]
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    foreach {x1 y1 x2 y2} [list \
            $ox1 $oy1 $ox2 $iy1  $ox1 $iy2 $ox2 $oy2 \
            $ox1 $oy1 $ix1 $oy2  $ix2 $oy1 $ox2 $oy2] {
        draw::rect $type [draw::um $x1] [draw::um $y1] [draw::um $x2] [draw::um $y2]
    }
    return $outer
}

# One contact square of TYPE (cut plus its enclosure) at every pitch step of the frame,
# corners included. Each square is its own tile, so Magic cuts exactly one contact in it
# and the row keeps the same pitch round the corners.
proc draw::ring_contacts {type frame pitch size} {
    lassign $frame cx1 cy1 cx2 cy2 nx ny
    set centres {}
    for {set step 0} {$step < $nx} {incr step} {
        set x [expr {$cx1 + $step * $pitch}]
        lappend centres $x $cy1 [expr {$cx2 - $step * $pitch}] $cy2
    }
    for {set step 0} {$step < $ny} {incr step} {
        set y [expr {$cy2 - $step * $pitch}]
        lappend centres $cx1 $y $cx2 [expr {$cy1 + $step * $pitch}]
    }
    set half [expr {$size / 2}]
    foreach {x y} $centres {
        draw::rect $type [draw::um [expr {$x - $half}]] [draw::um [expr {$y - $half}]] \
            [draw::um [expr {$x + $half}]] [draw::um [expr {$y + $half}]]
    }
    return [expr {[llength $centres] / 2}]
}

# One kit device of GENERATOR (sg13g2::GENERATOR) as a cell of its own, placed nowhere; returns
# the cell's name.
proc draw::kit_cell {generator args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator kit_cell_first {*}$args
    set cell [instance list celldef kit_cell_first]
    select cell kit_cell_first
    delete
    select clear
    return $cell
}

# Places CELL with its origin on X Y (microns) as the instance NAME.
proc draw::place {cell x y name} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    select clear
}
