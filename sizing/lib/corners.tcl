# Corners of the sizing script: the locked ones and the cross corners of make crossings
namespace eval corners {
    variable locked {
        {name typical process tt temp 27}
        {name slow_hot process ss temp 125 res wcs cap wcs}
        {name fast_cold process ff temp -40 res bcs cap bcs}
    }
    # temperature crossed with the process, the passives crossed with the process, and the two
    # skewed processes at both temperatures
    variable crossings {
        {name ss_cold process ss temp -40 res wcs cap wcs}
        {name ff_hot process ff temp 125 res bcs cap bcs}
        {name sf_cold process sf temp -40}
        {name sf_hot process sf temp 125}
        {name fs_cold process fs temp -40}
        {name fs_hot process fs temp 125}
        {name ss_hot_bcs process ss temp 125 res bcs cap bcs}
        {name ff_cold_wcs process ff temp -40 res wcs cap wcs}
    }
}

# the corner called NAME, locked or crossing
proc corners::named {name} {
    variable locked
    variable crossings
    set corner [lsearch -inline -exact -index 1 [concat $locked $crossings] $name]
    if {$corner eq ""} {
        return -code error "corners: no corner $name, only [join [lmap entry [concat $locked $crossings] {dict get $entry name}] {, }]"
    }
    return $corner
}
