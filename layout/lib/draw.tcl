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
    port make
    port $name class $direction
}
