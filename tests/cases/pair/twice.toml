# pair bench that prints its offset twice
include = "signoff/primitives.limits.toml"
name = "pair_twice"

[library]
cells = ["diff_pair_cc"]
layout = ""
schematic = "schematic/{cell}.spice"

[[bench]]
name = "pair"
deck = "tests/cases/pair/twice_pair.sp"
