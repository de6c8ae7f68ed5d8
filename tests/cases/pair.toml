include = "signoff/obs8.limits.toml"
name = "pair"

[vars]
build = "pair"

[library]
cells = ["kt_pair_n", "kt_pair_p"]
layout = "build/$build/cells/{cell}.gds"
schematic = "build/$build/spice/{cell}.spice"
