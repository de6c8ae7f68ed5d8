include = "signoff/obs8.limits.toml"
name = "pair"

[vars]
build = "pair"

[library]
cells = ["kt_pair_n", "kt_pair_p", "kt_pair_n_hv", "kt_pair_p_hv"]
layout = "build/$build/cells/{cell}.gds"
schematic = "build/$build/spice/{cell}.spice"
