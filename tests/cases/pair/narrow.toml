# pair bench whose sweep misses most offsets
include = "signoff/primitives.limits.toml"
name = "pair_narrow"

[library]
cells = ["diff_pair_cc"]
layout = ""
schematic = "schematic/{cell}.spice"

[[bench]]
name = "pair"
deck = "tests/cases/pair/narrow_pair.sp"
